Hawtrak sampler: coherent tone on the bottom plates at each sampling instant
.include benches/clocks.inc
.param fclk=20e6
.param tclk=0
.param tracking=1
.param nwarm=4
.param nrec=128
.param fin={63*fclk/128}
.param vtp=1.0

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VTP vtp 0 {vtp}

* 1 Vpp differential from 500 ohm a side
VIP inps 0 SIN({vcm} 0.25 {fin} 0 0 0)
EIN inns 0 vol='2*v(vcm)-v(inps)'
RIP inps inp 500
RIN inns inn 500

* clock buffers, top-plate and flip switches of the macro
XSW p1 p1 p1e p2 ck ckb q1 q1b q2 q2b botp botn topp topn outp outn vtp vdd 0 hawtrak_switches
XDUT inp inn botp botn topp topn ckb vdd 0 hawtrak_sampler

* hold amplifier in the OTA's place, so each track starts from a held sample as in the macro:
* gain 300, 160 MHz unity gain, outputs through 100 ohm into the next stage
GAMP 0 amp cur='1m*(v(topn)-v(topp))'
RAMP amp 0 300k
CAMP amp 0 1p
BOP ops 0 V = v(vcm) + 0.5*max(-1, min(1, v(amp)))
BON ons 0 V = v(vcm) - 0.5*max(-1, min(1, v(amp)))
ROP ops outp 100
RON ons outn 100
XCLP outp vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN outn vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.csparam per={per}
.csparam nsamples={nwarm+nrec}
.tran 20p {(nwarm+nrec)*per}
.control
set num_threads=1
save v(botp) v(botn)
run
let botd = v(botp) - v(botn)

* bottom plates at the P1E falling edge (50% point at the pin)
let k = 0
while k < nsamples
  let ts = k*per + per/2 - 2.0n + 50p
  meas tran sampledk find botd at=$&ts
  echo "held_sample $&k $&sampledk"
  let k = k + 1
end
echo "sfdr_setup periods=132 warmup=4 bin=63"
.endc
.end
