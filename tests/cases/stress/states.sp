stress testbench of three kit devices and a diode, three runs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice

VDD vdd 0 PWL(0 0 2n 1.8)
VIN in 0 0.9
VP1 p1 0 PULSE(0 1.8 2n 100p 100p 2.5n 10n)
VP2 p2 0 PULSE(0 1.8 6n 100p 100p 2.5n 10n)
XDUT vdd 0 in out p1 p2 cell

.control
set filetype=binary
tran 0.1n 9n
write first.raw
reset
tran 0.1n 9n
write second.raw
.endc
.end
