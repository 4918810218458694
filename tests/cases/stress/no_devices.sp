stress testbench without kit devices
.subckt divider top bottom
R1 top mid 1k
R2 mid bottom 1k
.ends

VDD vdd 0 PWL(0 0 2n 1.8)
XDUT vdd 0 divider
.tran 0.1n 9n
.end
