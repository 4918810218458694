stress check on one kit inverter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt inverter in out vp vn
XMP pdrain in vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out in vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
R1 pdrain out 200
.ends

.subckt stage a y supply
Xinv a y supply 0 inverter
.ends

VDD vdd 0 PWL(0 0 10n 1.8)
VP1 p1 0 PULSE(0 1.8 0 100p 100p 23.4n 50n)
VP2 p2 0 PULSE(0 1.8 24.5n 100p 100p 24.4n 50n)
VIN in 0 PULSE(0 1.8 5n 50p 50p 20n 40n)
XDUT in out vdd stage
CL out 0 5f

.tran 0.1n 110n
.control
set num_threads=1
set filetype=ascii
run
write stress.raw

* Measure each terminal difference apart from the raw file
let gate_source_n = v(in)
let gate_drain_n = v(in) - v(out)
let drain_source_n = v(out)
let gate_source_p = v(in) - v(vdd)
let gate_drain_p = v(in) - v(xdut.xinv.pdrain)
let drain_source_p = v(xdut.xinv.pdrain) - v(vdd)
let well = v(vdd)
foreach name gate_source_n gate_drain_n drain_source_n gate_source_p gate_drain_p drain_source_p well
  meas tran {$name}_max max $name
  meas tran {$name}_min min $name
end
meas tran vdd_final find v(vdd) at=110n
.endc
.end
