Hawtrak power-down: supply current with PD high, then held offset after PD falls
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.param fclk=20e6
.param tclk=200n
.param tracking=0
.param tramp=200n

* PD high from t = 0 while the clocks run, low from tpdf
.param tpdf=1.5u
.param pd_rise=0
.param pd_fall={tpdf}
.param tstop={tpdf+6u}

* supply, common mode and inputs ramp together from 0
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VCM vcm 0 PWL(0 0 {tramp} {vcm})
VIP inps 0 PWL(0 0 {tramp} {vcm})
VIN inns 0 PWL(0 0 {tramp} {vcm})
RIP inps inp 500
RIN inns inn 500

.csparam tpdf={tpdf}
.csparam per={per}
.csparam tclk={tclk}
.csparam tstop={tstop}
.control
set num_threads=1

echo "start: supply ramp with PD high, clocks from 200 ns, PD low at 1.5 us"
save v(outp) v(outn) v(vcm) v(vdd) v(rdy) v(pd) i(vdd) v(xdut.vbn) v(xdut.vtp)
tran 1n $&tstop

* supply current over the last 0.5 us of power-down
let from = tpdf - 0.5u
let to = tpdf - 5n
meas tran pd_supply avg i(vdd) from=$&from to=$&to
let pd_current_ua = -1e6*pd_supply
echo "supply current in power-down $&pd_current_ua uA"

* RDY against PD and the running bias
meas tran rdy_rise when v(rdy)=0.9 rise=1 from=$&tpdf
let rdy_time_us = 1e6*(rdy_rise - tpdf)
let vbn_final = v(xdut.vbn)[length(time)-1]
let vtp_final = v(xdut.vtp)[length(time)-1]
* The 1 mV floor keeps the zero-supply point at t = 0, where RDY reads about 1e-30 V, from counting.
let early = (v(rdy) gt (0.5*v(vdd) + 1e-3)) and ((v(pd) gt 0.5*v(vdd)) or (v(xdut.vbn) lt 0.5*vbn_final) or (v(xdut.vtp) lt 0.5*vtp_final))
let rdy_while_bias_off = mean(early)*length(early)
echo "RDY rises $&rdy_time_us us after PD falls, high at $&rdy_while_bias_off points with PD high or the bias below half its level"

* held offset: the last sample more than 0.1 mV from the final one
let outd = v(outp) - v(outn)
let nper = floor((tstop - tclk)/per)
let ts = tclk + nper*per - 1.0n
meas tran offset_final find outd at=$&ts
let toff = tpdf
let k = floor((tpdf - tclk)/per) + 1
while k <= nper
  let ts = tclk + k*per - 1.0n
  meas tran offk find outd at=$&ts
  if abs(offk - offset_final) > 1e-4
    let toff = ts
  end
  let k = k + 1
end
let wake_offset_time_us = 1e6*(toff - tpdf)
let offset_final_mv = 1000*offset_final
echo "held offset $&offset_final_mv mV, within 0.1 mV of it from $&wake_offset_time_us us after PD falls"
echo "pd_current_ua = $&pd_current_ua"
echo "wake_offset_time_us = $&wake_offset_time_us"
echo "wake_rdy_time_us = $&rdy_time_us"
echo "rdy_while_bias_off = $&rdy_while_bias_off"
.endc
.end
