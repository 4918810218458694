Hawtrak power-up: held offset and common mode after a supply ramp from 0
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.param fclk=20e6
.param tclk=200n
.param tracking=0
.param tramp=200n

* supply, common mode and inputs ramp together from 0
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VCM vcm 0 PWL(0 0 {tramp} {vcm})
VIP inps 0 PWL(0 0 {tramp} {vcm})
VIN inns 0 PWL(0 0 {tramp} {vcm})
RIP inps inp 500
RIN inns inn 500
.ic v(outp)=0 v(outn)=0 v(xdut.cmc)=0

.csparam tramp={tramp}
.csparam per={per}
.csparam tclk={tclk}
.control
set num_threads=1

echo "start: supply ramp from 0, every node uncharged"
save v(outp) v(outn) v(vcm) v(vdd) v(rdy) v(xdut.vbn) v(xdut.vtp)
tran 1n 6.2u

* held offset: the last sample more than 0.1 mV from the final one
let outd = v(outp) - v(outn)
let nper = floor((6.2u - tclk)/per)
let ts = tclk + nper*per - 1.0n
meas tran offset_final find outd at=$&ts
let toff = tramp
let k = 1
while k <= nper
  let ts = tclk + k*per - 1.0n
  meas tran offk find outd at=$&ts
  if abs(offk - offset_final) > 1e-4
    let toff = ts
  end
  let k = k + 1
end
let offset_time_us = 1e6*(toff - tramp)
let offset_final_mv = 1000*offset_final
echo "held offset $&offset_final_mv mV, within 0.1 mV of it from $&offset_time_us us after the ramp"

* common mode: the last held sample more than 5 mV from the final one
let outc = (v(outp) + v(outn))/2 - v(vcm)
meas tran cmfinal find outc at=$&ts
let tcm = tramp
let k = 1
while k <= nper
  let ts = tclk + k*per - 1.0n
  meas tran cmk find outc at=$&ts
  if abs(cmk - cmfinal) > 0.005
    let tcm = ts
  end
  let k = k + 1
end
let cm_time_us = 1e6*(tcm - tramp)
echo "common mode settled $&cm_time_us us after the ramp"
* RDY: its rise after the ramp, and no point high while the bias or VTP is below half its level
meas tran rdy_rise when v(rdy)=0.9 rise=1
let rdy_time_us = 1e6*(rdy_rise - tramp)
let vbn_final = v(xdut.vbn)[length(time)-1]
let vtp_final = v(xdut.vtp)[length(time)-1]
* The 1 mV floor keeps the zero-supply point at t = 0, where RDY reads about 1e-30 V, from counting.
let early = (v(rdy) gt (0.5*v(vdd) + 1e-3)) and ((v(xdut.vbn) lt 0.5*vbn_final) or (v(xdut.vtp) lt 0.5*vtp_final))
let rdy_while_bias_off = mean(early)*length(early)
echo "RDY rises $&rdy_time_us us after the ramp, high at $&rdy_while_bias_off points with the bias below half its level"
echo "offset_time_us = $&offset_time_us"
echo "rdy_time_us = $&rdy_time_us"
echo "rdy_while_bias_off = $&rdy_while_bias_off"
echo "cm_time_us = $&cm_time_us"
.endc
.end
