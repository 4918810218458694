Hawtrak bootstrap block: input and flip switches on the sampler, ideal hold amplifier, input levels rail to rail
.include spice/hawtrak_sampler.spice
.include spice/hawtrak_switches.spice
.include benches/clocks.inc
.param fclk=20e6
.param tramp=200n
.param tclk=200n
.param tracking=0
.param ntone=3
.param tstep={tclk+ntone*per}
.param tinput={tstep+per+44n}
.param toutput={tstep+2*per+10n}
.param nlevel=5
.param nperiod={ntone+2+2*nlevel}
.param tstop={tclk+nperiod*per+10n}
.param vlow=30m
.param vhigh={vdd-30m}
.csparam per={per}
.csparam tclk={tclk}
.csparam nperiod={nperiod}
.csparam ntone={ntone}

* supply, common mode and VTP ramp together
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VCM vcm 0 PWL(0 0 {tramp} {vcm})
VTP vtps 0 PWL(0 0 {tramp} 1.0)
RTP vtps vtp 200
CTP vtp 0 5p

* full-scale tone, then -0.5 V differential with a step to +0.5 V and back inside the next hold
VSTEP step 0 PWL(0 -0.25 {tstep+per+30n} -0.25 {tstep+per+31n} 0.25 {tstep+per+42n} 0.25 {tstep+per+43n} -0.25)
BDIF dif 0 V = time < tramp ? 0 : time < tstep+10n ? 0.25*sin(2*pi*9.8e6*(time-tramp)) : v(step)

* then each level for two periods: inputs change in mid-hold and outputs in mid-track,
* so every switch moves only while it is open, as the input and the OTA's output do
VLEVIN levelin 0 PWL(0 {vlow} {tinput+2*per} {vlow} {tinput+2*per+1n} 0.45 {tinput+4*per} 0.45 {tinput+4*per+1n} 0.9
+ {tinput+6*per} 0.9 {tinput+6*per+1n} 1.35 {tinput+8*per} 1.35 {tinput+8*per+1n} {vhigh})
VLEVOUT levelout 0 PWL(0 {vlow} {toutput+2*per} {vlow} {toutput+2*per+1n} 0.45 {toutput+4*per} 0.45 {toutput+4*per+1n} 0.9
+ {toutput+6*per} 0.9 {toutput+6*per+1n} 1.35 {toutput+8*per} 1.35 {toutput+8*per+1n} {vhigh})
VSWIN sweepin 0 PWL(0 0 {tinput} 0 {tinput+1n} 1)
VSWOUT sweepout 0 PWL(0 0 {toutput} 0 {toutput+1n} 1)
BIP inps 0 V = (1-v(sweepin))*(v(vcm)+v(dif)) + v(sweepin)*v(levelin)
BIN inns 0 V = (1-v(sweepin))*(v(vcm)-v(dif)) + v(sweepin)*v(levelin)
RIP inps inp 500
RIN inns inn 500

* blocks under test
XSAMPLER inp inn botp botn topp topn ckb vdd 0 hawtrak_sampler
XSWITCHES p1 p1 p1e p2 ck ckb q1 q1b q2 q2b botp botn topp topn outp outn vtp vdd 0 hawtrak_switches

* hold amplifier: gain 300, 160 MHz unity gain, outputs through 100 ohm into the next stage
* In the level sweep the outputs follow the level instead, so the flip switches open at each level.
GAMP 0 amp cur='1m*(v(topn)-v(topp))'
RAMP amp 0 300k
CAMP amp 0 1p
BOP ops 0 V = (1-v(sweepout))*(v(vcm) + 0.5*max(-1, min(1, v(amp)))) + v(sweepout)*v(levelout)
BON ons 0 V = (1-v(sweepout))*(v(vcm) - 0.5*max(-1, min(1, v(amp)))) + v(sweepout)*v(levelout)
ROP ops outp 100
RON ons outn 100
XCLP outp vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN outn vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* OTA input pair's gate capacitance on the top plates, about 0.2 pF
* Without it a top plate floats in the non-overlap, and E's edge kicks it and its
* bottom plate by about 0.5 V.
XCTP topp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCTN topn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.tran 10p {tstop}
.control
set num_threads=1
set filetype=binary
save all
run
write bootstrap.raw
rusage time

* each switch on while its gate is 0.4 V above the lower channel terminal
let lowip = (v(inp) + v(botp) - abs(v(inp) - v(botp)))/2
let lowin = (v(inn) + v(botn) - abs(v(inn) - v(botn)))/2
let lowfp = (v(outp) + v(botp) - abs(v(outp) - v(botp)))/2
let lowfn = (v(outn) + v(botn) - abs(v(outn) - v(botn)))/2
let onip = (v(xsampler.gp) - lowip) gt 0.4
let onin = (v(xsampler.gn) - lowin) gt 0.4
let onfp = (v(xswitches.gfp) - lowfp) gt 0.4
let onfn = (v(xswitches.gfn) - lowfn) gt 0.4
let offip = 1 - onip
let offin = 1 - onin
let offfp = 1 - onfp
let offfn = 1 - onfn

* Integrate over 10 ns from each edge: the time a switch stays on is its turn-off delay
* and the time the other stays off is its turn-on delay. A switch that opens again
* inside the window adds to its delay, so the margin can only read low.
let window = 10n
let margin = 1
let holdworst = 1
let trackworst = 1
let group = 0
let groupend = ntone + 1
let period = 0
while period lt nperiod

  * input switches off before the flip switches close at the hold start
  let edge = tclk + period*per + per/2 - 1.5n
  let edgeend = edge + window
  meas tran ip_on integ onip from=$&edge to=$&edgeend
  meas tran in_on integ onin from=$&edge to=$&edgeend
  meas tran fp_off integ offfp from=$&edge to=$&edgeend
  meas tran fn_off integ offfn from=$&edge to=$&edgeend
  let probe = edge - 2n
  meas tran held find v(levelin) at=$&probe
  foreach gap fp_off-ip_on fn_off-in_on
    let spare = $gap
    if spare lt holdworst
      let holdworst = spare
    end
  end

  * flip switches off before the input switches close at the track start
  let edge = tclk + period*per + per - 1.0n
  let edgeend = edge + window
  meas tran fp_on integ onfp from=$&edge to=$&edgeend
  meas tran fn_on integ onfn from=$&edge to=$&edgeend
  meas tran ip_off integ offip from=$&edge to=$&edgeend
  meas tran in_off integ offin from=$&edge to=$&edgeend
  foreach gap ip_off-fp_on in_off-fn_on
    let spare = $gap
    if spare lt trackworst
      let trackworst = spare
    end
  end

  * report each group of periods: the tone and step, then each level
  if period eq groupend
    let holdns = holdworst*1e9
    let trackns = trackworst*1e9
    if group eq 0
      echo "bootstrap: tone and step, hold start $&holdns ns, track start $&trackns ns"
    else
      echo "bootstrap: level $&held V, hold start $&holdns ns, track start $&trackns ns"
    end
    if holdworst lt margin
      let margin = holdworst
    end
    if trackworst lt margin
      let margin = trackworst
    end
    let holdworst = 1
    let trackworst = 1
    let group = group + 1
    let groupend = groupend + 2
  end
  let period = period + 1
end

let marginns = margin*1e9
echo "turnoff_margin_ns = $&marginns"
.endc
.end
