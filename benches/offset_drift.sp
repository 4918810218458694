Hawtrak offset drift by mismatch contributor
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.include benches/ready.inc
.param fclk=20e6
.param tclk=0
.param cmcic=0.5
.param nper=5

* inputs shorted to common mode, as in the trim search
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
RINP inp vcm 500
RINN inn vcm 500
.ic v(xdut.cmc)={cmcic} v(outp)={vcm} v(outn)={vcm}

.csparam per={per}
.csparam nper={nper}
.control
set num_threads=1
let tstop = nper*per
let ts = tstop - 1.0n
set sample_time = "$&ts"

* Each contributor is one device of a matched pair, shifted by the sigma of the
* pair's Vth difference, sqrt(2)*Avt/sqrt(W*L), through its delvto.
set names = ( pair ncascode pcascode load tailsense stage2 stage2load stage2cmload topplate flip cmfbrefresh dacunit dacswitch )
set devices = ( m.xdut.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt m.xdut.xota.xm3a.msky130_fd_pr__nfet_01v8 m.xdut.xota.xm5a.msky130_fd_pr__pfet_01v8 m.xdut.xota.xm7a.msky130_fd_pr__pfet_01v8 m.xdut.xota.xm2a.msky130_fd_pr__nfet_01v8 m.xdut.xota.xm9a.msky130_fd_pr__nfet_01v8 m.xdut.xota.xm11a.msky130_fd_pr__pfet_01v8 m.xdut.xota.xm13a.msky130_fd_pr__pfet_01v8 m.xdut.xswitches.xmtp.msky130_fd_pr__nfet_01v8_lvt m.xdut.xswitches.xflipp.xms.msky130_fd_pr__nfet_01v8 m.xdut.xcmfb.xm3p.msky130_fd_pr__nfet_01v8_lvt m.xdut.xtrimdac.xmu4_0.msky130_fd_pr__pfet_01v8 m.xdut.xtrimdac.xmsp4.msky130_fd_pr__nfet_01v8 )
let shift = vector(13)
let shift[0] = 1.41*5.5/sqrt(120*0.5)
let shift[1] = 1.41*3.4/sqrt(20*0.15)
let shift[2] = 1.41*5.9/sqrt(64*0.5)
let shift[3] = 1.41*5.9/sqrt(64*1)
let shift[4] = 1.41*3.4/sqrt(9.6*0.3)
let shift[5] = 1.41*3.4/sqrt(45*0.3)
let shift[6] = 1.41*5.9/sqrt(45*1)
let shift[7] = 1.41*5.9/sqrt(45*1)
let shift[8] = 1.41*5.5/sqrt(60*0.15)
let shift[9] = 1.41*3.4/sqrt(8*0.15)
let shift[10] = 1.41*5.5/sqrt(1*0.15)
let shift[11] = 1.41*5.9/sqrt(1*4)
let shift[12] = 1.41*3.4/sqrt(1*0.15)
let shift = 1e-3*shift

* offsets at 27 C and 85 C, 1.8 V, as the trim search holds them
* Results stay in the first plot, because every analysis makes a new one.
set store = $curplot
let change = vector(26)
let base = vector(2)
let temps = vector(2)
let temps[0] = 27
let temps[1] = 85
alterparam vdd = 1.8
let t = 0
while t < 2
  let tempc = temps[t]
  reset
  option temp=$&tempc

  * preset the CMFB to this condition's VBCM
  op
  let preset = v(xdut.vbcm)
  alterparam cmcic = $&preset
  setplot $store
  reset
  option temp=$&tempc
  save v(outp) v(outn)
  tran 100p $&tstop
  let outd = v(outp) - v(outn)
  meas tran offset find outd at=$sample_time
  set tplot = $curplot
  setplot $store
  let base[t] = {$tplot}.offset
  let offset_uv = 1e6*base[t]
  echo "at $&tempc C: offset with no shift $&offset_uv uV"

  * one contributor at a time
  let k = 0
  foreach device $devices
    let vth0 = @{$device}[delvto]
    let shifted = vth0 + shift[k]
    alter @{$device}[delvto] = $&shifted
    tran 100p $&tstop
    let outd = v(outp) - v(outn)
    meas tran offset find outd at=$sample_time
    set tplot = $curplot
    setplot $store
    alter @{$device}[delvto] = $&vth0
    let change[13*t + k] = {$tplot}.offset - base[t]
    let change_uv = 1e6*change[13*t + k]
    let dv_mv = 1e3*shift[k]
    echo "at $&tempc C: $device shifted $&dv_mv mV moves the offset by $&change_uv uV"
    let k = k + 1
  end
  let t = t + 1
end

* drift of each contribution from 27 C to 85 C
let k = 0
foreach name $names
  let drift_uv = 1e6*(change[13 + k] - change[k])
  let at27_uv = 1e6*change[k]
  echo "$name: $&at27_uv uV at 27 C, drift to 85 C $&drift_uv uV"
  echo "drift_{$name}_uv = $&drift_uv"
  let k = k + 1
end
let base_drift_uv = 1e6*(base[1] - base[0])
echo "base_drift_uv = $&base_drift_uv"
.endc
.end
