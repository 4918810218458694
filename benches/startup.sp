Hawtrak start-up: bias and common mode from the zero-current state
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.param fclk=20e6
.param tclk=200n
.param tracking=0
.param tramp=200n
.param tend=2u
.param vramp=0
.param outic=0

* supply ramp from 0 in the first run; at the rail with preset outputs in the others
VDD vdd 0 PWL(0 {vramp*vdd} {tramp} {vdd})
VCM vcm 0 PWL(0 {vramp*vcm} {tramp} {vcm})
VIP inps 0 PWL(0 {vramp*vcm} {tramp} {vcm})
VIN inns 0 PWL(0 {vramp*vcm} {tramp} {vcm})
RIP inps inp 500
RIN inns inn 500

.ic v(outp)={outic} v(outn)={outic} v(xdut.cmc)=0

.csparam tramp={tramp}
.csparam vddv={vdd}
.csparam tend={tend}
.csparam per={per}
.tran 20p {tend}
.control
set num_threads=1
let worst_cm = 0
let run = 0
while run < 3
  if run = 0
    echo "start: supply ramp from 0, every node uncharged"
  end
  if run = 1
    alterparam vramp = 1
    alterparam outic = 0
    reset
    echo "start: outputs at the low rail, CMFB uncharged"
  end
  if run = 2
    alterparam outic = $&vddv
    reset
    echo "start: outputs at the high rail, CMFB uncharged"
  end
  save v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) v(vcm)
  tran 20p $&tend

  * bias: last time VBN lies outside 2% of its final value
  if run = 0
    let vbn_final = v(xdut.vbn)[length(v(xdut.vbn))-1]
    let tbias = tramp
    let t = tramp
    while t < tend
      meas tran vbnt find v(xdut.vbn) at=$&t
      if abs(vbnt - vbn_final) > 0.02*vbn_final
        let tbias = t
      end
      let t = t + 10n
    end
    let time_us = 1e6*(tbias - tramp)
    echo "time_us = $&time_us"
  end

  * common mode: last held sample more than 5 mV from the final one
  let outc = (v(outp) + v(outn))/2 - v(vcm)
  let nper = floor(tend/per)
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
  if tcm_us > worst_cm
    let worst_cm = tcm_us
  end
  let run = run + 1
end
let cm_time_us = worst_cm
echo "cm_time_us = $&cm_time_us"
.endc
.end
