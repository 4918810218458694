Hawtrak device stress: supply ramp, then full-scale 9.8 MHz input
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.param fclk=20e6
.param tramp=200n
.param tclk=200n
.param tracking=0
.param nper=6

* supply, common mode and inputs ramp together, then a full-scale tone
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VCM vcm 0 PWL(0 0 {tramp} {vcm})
BIP inps 0 V = v(vcm) + (time > tramp ? 0.25*sin(2*pi*9.8e6*(time-tramp)) : 0)
EIN inns 0 vol='2*v(vcm)-v(inps)'
RIP inps inp 500
RIN inns inn 500

.tran 20p {tclk+nper*per}
.control
set num_threads=1
set filetype=ascii
save all
run
write stress.raw
.endc
.end
