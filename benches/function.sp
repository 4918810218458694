Hawtrak function: full-scale staircase after a supply ramp
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.param fclk=20e6
.param tramp=200n
.param tclk=200n
.param tracking=0
* first level 5 us after the ramp, the powerup row's bound on the held offset's settling
.param nwarm=100
.param t0={tclk+nwarm/fclk}

* supply, common mode and inputs ramp together from 0
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VCM vcm 0 PWL(0 0 {tramp} {vcm})

* one level a period: 0, then -0.5 V to +0.5 V differential in 0.125 V steps
VIP inps 0 PWL(0 0 {tramp} {vcm}
+ {t0+1*per} {vcm} {t0+1*per+1n} {vcm-0.25}
+ {t0+2*per} {vcm-0.25} {t0+2*per+1n} {vcm-0.1875}
+ {t0+3*per} {vcm-0.1875} {t0+3*per+1n} {vcm-0.125}
+ {t0+4*per} {vcm-0.125} {t0+4*per+1n} {vcm-0.0625}
+ {t0+5*per} {vcm-0.0625} {t0+5*per+1n} {vcm+0.0625}
+ {t0+6*per} {vcm+0.0625} {t0+6*per+1n} {vcm+0.125}
+ {t0+7*per} {vcm+0.125} {t0+7*per+1n} {vcm+0.1875}
+ {t0+8*per} {vcm+0.1875} {t0+8*per+1n} {vcm+0.25})
EIN inns 0 vol='2*v(vcm)-v(inps)'
RIP inps inp 500
RIN inns inn 500

.csparam t0={t0}
.csparam per={per}
.tran 1n {t0+9*per}
.control
set num_threads=1
save v(outp) v(outn) v(vcm)
run
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn))/2 - v(vcm)
let level = vector(9)
let level[0] = 0
let k = 1
while k < 9
  let level[k] = 0.125*k - 0.625
  if k > 4
    let level[k] = 0.125*k - 0.5
  end
  let k = k + 1
end

* held values at the start of each P2 falling edge
let held = vector(9)
let cm = vector(9)
let k = 0
while k < 9
  let ts = t0 + (k+1)*per - 1.0n
  meas tran heldk find outd at=$&ts
  meas tran cmk find outc at=$&ts
  let held[k] = heldk
  let cm[k] = cmk
  let levk = level[k]
  echo "level $&levk held $&heldk common-mode offset $&cmk"
  let k = k + 1
end

* error after removing the zero-input offset; sign against the input
let err = abs(held - held[0] - level)
let held_error_mv = 1000*vecmax(err)
let out_cm_mv = 1000*vecmax(abs(cm))
let sign_errors = 0
let k = 1
while k < 9
  if (held[k] - held[0])*level[k] < 0
    let sign_errors = sign_errors + 1
  end
  let k = k + 1
end
let offset_mv = 1000*held[0]
echo "held_error_mv = $&held_error_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "sign_errors = $&sign_errors"
echo "offset_mv = $&offset_mv"
.endc
.end
