Hawtrak device stress in every state: ramp, park, full scale, overloads, power-down and late clocks
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.param fclk=20e6
.param tramp=200n
.param tclk=0
.param tracking=0
.param holding=0

* running run: clocks from t = 0, full scale from the ramp, overloads, then PD high and low
.param tovl=1.8u
.param tpdr={tovl+17*per+30n}
.param tpdf={tpdr+317n}
.param trun={tpdf+1.5u}
.param pd_rise={tpdr}
.param pd_fall={tpdf}

* late runs: clocks stopped in track or in hold through the ramp, started at tlate
.param tlate=1.5u
.param tend={tlate+16*per}

VDD vdd 0 PWL(0 0 {tramp} {vdd})
VCM vcm 0 PWL(0 0 {tramp} {vcm})

* full-scale differential square, a new level 10 ns into each period
VSQ sq 0 PULSE(-0.25 0.25 10n 1n 1n {per-1n} {2*per})

* overload cases, one period each and an in-range level after each
* INP and INN offsets from VCM: P at VDD, P at VSS, N at VDD, N at VSS, both
* differential ways, both at VDD, both at VSS.
.param rp={vdd-vcm} rn={-vcm}
VOP ovp 0 PWL(0 0
+ {tovl+10n} 0 {tovl+11n} {rp}
+ {tovl+1*per+10n} {rp} {tovl+1*per+11n} 0.25
+ {tovl+2*per+10n} 0.25 {tovl+2*per+11n} {rn}
+ {tovl+3*per+10n} {rn} {tovl+3*per+11n} -0.25
+ {tovl+4*per+10n} -0.25 {tovl+4*per+11n} 0
+ {tovl+5*per+10n} 0 {tovl+5*per+11n} 0.25
+ {tovl+6*per+10n} 0.25 {tovl+6*per+11n} 0
+ {tovl+7*per+10n} 0 {tovl+7*per+11n} -0.25
+ {tovl+8*per+10n} -0.25 {tovl+8*per+11n} {rp}
+ {tovl+9*per+10n} {rp} {tovl+9*per+11n} -0.25
+ {tovl+10*per+10n} -0.25 {tovl+10*per+11n} {rn}
+ {tovl+11*per+10n} {rn} {tovl+11*per+11n} 0.25
+ {tovl+12*per+10n} 0.25 {tovl+12*per+11n} {rp}
+ {tovl+13*per+10n} {rp} {tovl+13*per+11n} -0.25
+ {tovl+14*per+10n} -0.25 {tovl+14*per+11n} {rn}
+ {tovl+15*per+10n} {rn} {tovl+15*per+11n} 0.25)
VON ovn 0 PWL(0 0
+ {tovl+10n} 0 {tovl+11n} 0
+ {tovl+1*per+10n} 0 {tovl+1*per+11n} -0.25
+ {tovl+2*per+10n} -0.25 {tovl+2*per+11n} 0
+ {tovl+3*per+10n} 0 {tovl+3*per+11n} 0.25
+ {tovl+4*per+10n} 0.25 {tovl+4*per+11n} {rp}
+ {tovl+5*per+10n} {rp} {tovl+5*per+11n} -0.25
+ {tovl+6*per+10n} -0.25 {tovl+6*per+11n} {rn}
+ {tovl+7*per+10n} {rn} {tovl+7*per+11n} 0.25
+ {tovl+8*per+10n} 0.25 {tovl+8*per+11n} {rn}
+ {tovl+9*per+10n} {rn} {tovl+9*per+11n} 0.25
+ {tovl+10*per+10n} 0.25 {tovl+10*per+11n} {rp}
+ {tovl+11*per+10n} {rp} {tovl+11*per+11n} -0.25
+ {tovl+12*per+10n} -0.25 {tovl+12*per+11n} {rp}
+ {tovl+13*per+10n} {rp} {tovl+13*per+11n} 0.25
+ {tovl+14*per+10n} 0.25 {tovl+14*per+11n} {rn}
+ {tovl+15*per+10n} {rn} {tovl+15*per+11n} -0.25)

* the overload window selects the cases, the square runs outside it
VSEL sel 0 PWL(0 0 {tovl+10n} 0 {tovl+11n} 1 {tovl+16*per+10n} 1 {tovl+16*per+11n} 0)
BIP inps 0 V = v(vcm) + v(sel)*v(ovp) + (1 - v(sel))*v(sq)
BIN inns 0 V = v(vcm) + v(sel)*v(ovn) - (1 - v(sel))*v(sq)
RIP inps inp 500
RIN inns inn 500

.csparam tlate={tlate}
.csparam tend={tend}
.csparam trun={trun}
.control
set num_threads=1
set filetype=binary
save all

echo "run 1: clocks from t = 0, overloads from 1.8 us, PD raised and lowered while clocked"
tran 200p $&trun
write stress_running.raw
destroy all

echo "run 2: clocks stopped in track through the ramp, started late"
alterparam tclk=1.5u
alterparam tracking=1
alterparam tovl=1
alterparam pd_rise=1
alterparam pd_fall=2
reset
tran 200p $&tend
write stress_late_track.raw
destroy all

echo "run 3: clocks stopped in hold through the ramp, started late"
alterparam tracking=0
alterparam holding=1
reset
tran 200p $&tend
write stress_late_hold.raw
.endc
.end
