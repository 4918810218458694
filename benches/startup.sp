Hawtrak start-up: bias from the zero-current state, common mode from either rail
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.param fclk=20e6
.param tclk=200n
.param tracking=0
.param tramp=200n
.param vramp=0
.param dead=0
.param outic=0

* supply ramp from 0 in the first run; at the rail from t = 0 in the others
VDD vdd 0 PWL(0 {vramp*vdd} {tramp} {vdd})
VCM vcm 0 PWL(0 {vramp*vcm} {tramp} {vcm})
VIP inps 0 PWL(0 {vramp*vcm} {tramp} {vcm})
VIN inns 0 PWL(0 {vramp*vcm} {tramp} {vcm})
RIP inps inp 500
RIN inns inn 500

* zero-current state: pfet bias gates at VDD, nfet bias gates at VSS, CMFB uncharged
.ic v(xdut.vbp)={dead*vdd} v(xdut.xbias.np1)={dead*vdd} v(xdut.vbcp)={dead*vdd}
+ v(xdut.vbcm)={dead*vdd} v(xdut.xtrimdac.gr)={dead*vdd} v(xdut.xtrimdac.da)={dead*vdd}
+ v(xdut.vbn)=0 v(xdut.vbcn)=0 v(xdut.vbt)=0 v(xdut.vtp)=0
+ v(outp)={outic} v(outn)={outic} v(xdut.cmc)=0

.csparam tramp={tramp}
.csparam vddv={vdd}
.csparam per={per}
.control
set num_threads=1

* working bias current, from a supply ramp with every node uncharged
echo "start: supply ramp from 0, for the working bias current"
* The level is the mean over ten whole periods once RDY is high. The macro stays
* parked until about 1.35 us at tt (1.85 us at ss_cold), and its OTA start kicks
* the core by about 1%.
save v(xdut.xbias.rs)
tran 1n 3u
meas tran vrs_mean avg v(xdut.xbias.rs) from=2.5u to=3u
set vrs_work = "$&vrs_mean"
echo "working bias: $vrs_work V across the core resistor"

* zero-current state at full supply, outputs at either rail
* Results pass between runs as shell variables, since each run's vectors stay in its own plot.
set time_us = 0
set cm_time_us = 0
foreach rail 0 1
  alterparam vramp = 1
  alterparam dead = 1
  if $rail = 0
    alterparam outic = 0
    echo "start: zero-current bias at full supply, outputs at the low rail"
  else
    alterparam outic = $&vddv
    echo "start: zero-current bias at full supply, outputs at the high rail"
  end
  reset
  save v(outp) v(outn) v(vcm) v(xdut.xbias.rs)
  tran 1n 2u

  * bias: the last time the core current lies outside 2% of its working value
  let vrs = v(xdut.xbias.rs)
  let work = $vrs_work
  let tbias = 0
  let t = 0
  while t < 2u
    meas tran vrst find vrs at=$&t
    if abs(vrst - work) > 0.02*work
      let tbias = t + 10n
    end
    let t = t + 10n
  end
  if tbias >= 2u
    echo "bias did not reach its working current"
    let tbias = 1e-3
  end
  if work < 0.05
    echo "no working bias in the ramp run"
    let tbias = 1e-3
  end
  let tbias_us = 1e6*tbias
  echo "bias start time $&tbias_us us"
  let worst = max(tbias_us, $time_us)
  set time_us = "$&worst"

  * common mode: the last held sample more than 5 mV from the final one
  let outc = (v(outp) + v(outn))/2 - v(vcm)
  let nper = floor(2u/per)
  let ts = nper*per - 1.0n
  meas tran cmfinal find outc at=$&ts
  let tcm = 0
  let k = 1
  while k <= nper
    let ts = k*per - 1.0n
    meas tran cmk find outc at=$&ts
    if abs(cmk - cmfinal) > 0.005
      let tcm = ts
    end
    let k = k + 1
  end
  let tcm_us = 1e6*tcm
  echo "common mode settled after $&tcm_us us, final offset $&cmfinal V"
  let worst = max(tcm_us, $cm_time_us)
  set cm_time_us = "$&worst"
end

echo "time_us = $time_us"
echo "cm_time_us = $cm_time_us"
.endc
.end
