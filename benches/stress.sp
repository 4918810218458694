Hawtrak device stress: supply ramp, full-scale 9.8 MHz input, then a full-scale step in hold
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.param fclk=20e6
.param tramp=200n
.param tclk=200n
.param tracking=0
.param nwarm=16
.param ntone=5
.param tstep={tclk+(nwarm+ntone)*per}

* supply, common mode and inputs ramp together, then a full-scale tone
* The tone runs through nwarm periods while the bias and the common-mode loops start up.
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VCM vcm 0 PWL(0 0 {tramp} {vcm})

* after the tone, -0.5 V differential, stepped to +0.5 V and back inside one hold
VSTEP step 0 PWL(0 -0.25 {tstep+per+30n} -0.25 {tstep+per+31n} 0.25 {tstep+per+42n} 0.25 {tstep+per+43n} -0.25)
BIP inps 0 V = v(vcm) + (time < tramp ? 0 : time < tstep+10n ? 0.25*sin(2*pi*9.8e6*(time-tramp)) : v(step))
EIN inns 0 vol='2*v(vcm)-v(inps)'
RIP inps inp 500
RIN inns inn 500

.tran 20p {tstep+2*per}
.control
set num_threads=1
set filetype=ascii
save all
run
write stress.raw
.endc
.end
