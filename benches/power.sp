Hawtrak power at 20 MS/s
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.include benches/ready.inc
.param fclk=20e6
.param tclk=0
.param nwarm=4
.param nmeas=10
.param cmcic=0.5

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* full-scale tone just below Nyquist
VIP inps 0 SIN({vcm} 0.25 {63*fclk/128} 0 0 0)
EIN inns 0 vol='2*v(vcm)-v(inps)'
RIP inps inp 500
RIN inns inn 500

.ic v(xdut.cmc)={cmcic} v(outp)={vcm} v(outn)={vcm}

.csparam t1={nwarm*per}
.csparam t2={(nwarm+nmeas)*per}
.tran 100p {(nwarm+nmeas)*per}
.control
set num_threads=1
op
let vbcm = v(xdut.vbcm)
alterparam cmcic = $&vbcm
reset
save v(vdd) i(vdd) @m.xdut.xota.xm7a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xm7b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xm11a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xm11b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xm13a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xm13b.msky130_fd_pr__pfet_01v8[id]
run

* average supply power over whole periods after the warm-up
meas tran isupply avg i(vdd) from=$&t1 to=$&t2
let stage1 = @m.xdut.xota.xm7a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xota.xm7b.msky130_fd_pr__pfet_01v8[id]
let stage2 = @m.xdut.xota.xm11a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xota.xm11b.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xota.xm13a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xota.xm13b.msky130_fd_pr__pfet_01v8[id]
meas tran istage1 avg stage1 from=$&t1 to=$&t2
meas tran istage2 avg stage2 from=$&t1 to=$&t2
let vsupply = v(vdd)[0]
let power_mw = -1000*vsupply*isupply
let p1_mw = abs(1000*vsupply*istage1)
let p2_mw = abs(1000*vsupply*istage2)
let prest_mw = power_mw - p1_mw - p2_mw
echo "block current table"
echo "  OTA stage 1           $&p1_mw mW"
echo "  OTA stage 2           $&p2_mw mW"
echo "  bias, CMFB, trim, clocks and switches  $&prest_mw mW"
echo "power_mw = $&power_mw"
.endc
.end
