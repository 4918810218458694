Hawtrak recovery: first held sample after an overload
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.param fclk=20e6
.param tramp=200n
.param tclk=200n
.param tracking=0
.param nwarm=100
.param t0={tclk+nwarm/fclk}

* step the inputs 3 ns into track, clear of the clock edges
.func ts(k) {t0+k*per+3n}

VDD vdd 0 PWL(0 0 {tramp} {vdd})
VCM vcm 0 PWL(0 0 {tramp} {vcm})

* apply one input condition a period from t0
* The differential overloads come first at zero, then INP at VDD and INN at VSS alone
* at -0.25 V, then INN at VDD and INP at VSS alone at +0.25 V. The second period of
* each level is its reference.
* A single-sided overload lasts two periods. After one, VTP is still low from the
* overload's start, which leaves the top-plate switches more drive at the return to
* range than a longer overload does.
VIP inps 0 PWL(0 0 {tramp} {vcm}
+ {ts(1)} {vcm} {ts(1)+1n} {vdd} {ts(2)} {vdd} {ts(2)+1n} {vcm}
+ {ts(4)} {vcm} {ts(4)+1n} 0 {ts(5)} 0 {ts(5)+1n} {vcm}
+ {ts(6)} {vcm} {ts(6)+1n} {vcm-0.125}
+ {ts(8)} {vcm-0.125} {ts(8)+1n} {vdd} {ts(10)} {vdd} {ts(10)+1n} {vcm-0.125}
+ {ts(12)} {vcm-0.125} {ts(12)+1n} {vcm} {ts(14)} {vcm} {ts(14)+1n} {vcm-0.125}
+ {ts(15)} {vcm-0.125} {ts(15)+1n} {vcm+0.125}
+ {ts(18)} {vcm+0.125} {ts(18)+1n} {vcm} {ts(20)} {vcm} {ts(20)+1n} {vcm+0.125}
+ {ts(22)} {vcm+0.125} {ts(22)+1n} 0 {ts(24)} 0 {ts(24)+1n} {vcm+0.125})
VIN inns 0 PWL(0 0 {tramp} {vcm}
+ {ts(1)} {vcm} {ts(1)+1n} 0 {ts(2)} 0 {ts(2)+1n} {vcm}
+ {ts(4)} {vcm} {ts(4)+1n} {vdd} {ts(5)} {vdd} {ts(5)+1n} {vcm}
+ {ts(6)} {vcm} {ts(6)+1n} {vcm+0.125}
+ {ts(8)} {vcm+0.125} {ts(8)+1n} {vcm} {ts(10)} {vcm} {ts(10)+1n} {vcm+0.125}
+ {ts(12)} {vcm+0.125} {ts(12)+1n} 0 {ts(14)} 0 {ts(14)+1n} {vcm+0.125}
+ {ts(15)} {vcm+0.125} {ts(15)+1n} {vcm-0.125}
+ {ts(18)} {vcm-0.125} {ts(18)+1n} {vdd} {ts(20)} {vdd} {ts(20)+1n} {vcm-0.125}
+ {ts(22)} {vcm-0.125} {ts(22)+1n} {vcm} {ts(24)} {vcm} {ts(24)+1n} {vcm-0.125})
RIP inps inp 500
RIN inns inn 500

.csparam t0={t0}
.csparam per={per}
.tran 1n {t0+25*per} {t0}
.control
set num_threads=1
save v(outp) v(outn)
run
let outd = v(outp) - v(outn)

* read every period's held value at the P2 falling edge
let held = vector(25)
let k = 0
while k < 25
  let ts = t0 + (k+1)*per - 1.0n
  meas tran heldk find outd at=$&ts
  let held[k] = heldk
  let k = k + 1
end

* compare each first sample after an overload with its reference
compose after values 2 5 10 14 20 24
compose reference values 0 0 7 7 17 17
let errors = vector(6)
let i = 0
foreach case inp_vdd_inn_vss inp_vss_inn_vdd inp_vdd_inn_vcm inp_vcm_inn_vss inp_vcm_inn_vdd inp_vss_inn_vcm
  let ka = after[i]
  let kr = reference[i]
  let heldafter = held[ka]
  let heldref = held[kr]
  let errors[i] = 1000*(held[ka] - held[kr])
  let errmv = errors[i]
  echo "overload $case: held $&heldafter against $&heldref, error $&errmv mV"
  let i = i + 1
end

let recovery_error_mv = vecmax(abs(errors))
echo "recovery_error_mv = $&recovery_error_mv"

* print the CPU seconds of the transient
rusage time
.endc
.end
