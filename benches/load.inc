* Hawtrak bench load and trim pins
* next stage, 1 pF kit MIM a side
XCLP outp vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN outn vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* static trim code through 1 kohm, bits from trim_b0..trim_b4, scaled by the supply node
.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=0 trim_b4=1
ET0 trim0s 0 vol='trim_b0*v(vdd)'
ET1 trim1s 0 vol='trim_b1*v(vdd)'
ET2 trim2s 0 vol='trim_b2*v(vdd)'
ET3 trim3s 0 vol='trim_b3*v(vdd)'
ET4 trim4s 0 vol='trim_b4*v(vdd)'
RT0 trim0s trim0 1k
RT1 trim1s trim1 1k
RT2 trim2s trim2 1k
RT3 trim3s trim3 1k
RT4 trim4s trim4 1k

* power-down pin through 1 kohm, high with pd_level or from pd_rise to pd_fall
.param pd_level=0 pd_rise=1 pd_fall=2
VPDW pdw 0 PWL(0 0 {pd_rise+1p} 0 {pd_rise+101p} 1 {pd_fall} 1 {pd_fall+100p} 0)
EPD pds 0 vol='max(pd_level, v(pdw))*v(vdd)'
RPD pds pd 1k

XDUT vdd 0 vcm inp inn outp outn p1 p1e p2 trim0 trim1 trim2 trim3 trim4 pd rdy hawtrak
