Hawtrak bootstrap block: input and flip switches on the sampler, ideal hold amplifier
.include spice/hawtrak_sampler.spice
.include spice/hawtrak_switches.spice
.include benches/clocks.inc
.param fclk=20e6
.param tramp=200n
.param tclk=200n
.param tracking=0
.param ntone=5
.param tstep={tclk+ntone*per}

* supply, common mode and VTP ramp together
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VCM vcm 0 PWL(0 0 {tramp} {vcm})
VTP vtps 0 PWL(0 0 {tramp} 1.0)
RTP vtps vtp 200
CTP vtp 0 5p

* full-scale tone, then -0.5 V differential with a step to +0.5 V and back inside the next hold
VSTEP step 0 PWL(0 -0.25 {tstep+per+30n} -0.25 {tstep+per+31n} 0.25 {tstep+per+42n} 0.25 {tstep+per+43n} -0.25)
BIP inps 0 V = v(vcm) + (time < tramp ? 0 : time < tstep+10n ? 0.25*sin(2*pi*9.8e6*(time-tramp)) : v(step))
EIN inns 0 vol='2*v(vcm)-v(inps)'
RIP inps inp 500
RIN inns inn 500

* blocks under test
XSAMPLER inp inn botp botn topp topn ckb vdd 0 hawtrak_sampler
XSWITCHES p1 p1 p1e p2 ck ckb q1 q1b q2 q2b botp botn topp topn outp outn vtp vdd 0 hawtrak_switches

* hold amplifier: gain 300, 160 MHz unity gain, outputs through 100 ohm into the next stage
GAMP 0 amp cur='1m*(v(topn)-v(topp))'
RAMP amp 0 300k
CAMP amp 0 1p
BOP ops 0 V = v(vcm) + 0.5*max(-1, min(1, v(amp)))
BON ons 0 V = v(vcm) - 0.5*max(-1, min(1, v(amp)))
ROP ops outp 100
RON ons outn 100
XCLP outp vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN outn vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.tran 10p {tstep+2*per}
.control
set num_threads=1
set filetype=ascii
save all
run
write stress.raw
.endc
.end
