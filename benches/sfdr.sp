Hawtrak SFDR: coherent tone at 63/128 of fs, 128 held samples
.include spice/hawtrak.spice
.include benches/clocks.inc
.include benches/load.inc
.include benches/ready.inc
.param fclk=20e6
.param tclk=0
* The gain settles over about 7 periods from the operating point (VTP with its 9 pF and
* the common-mode loop), so 36 periods pass before the record: with 4, the first samples
* carried 0.6% of gain error and the spectrum a -67.7 dBc skirt next to the tone (ss_hot).
.param nwarm=36
.param nrec=128
.param fin={63*fclk/128}
.param cmcic=0.5

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* 1 Vpp differential, started with the record so the warm-up samples see it too
VIP inps 0 SIN({vcm} 0.25 {fin} 0 0 0)
EIN inns 0 vol='2*v(vcm)-v(inps)'
RIP inps inp 500
RIN inns inn 500

* CMFB capacitors preset to their refreshed level
.ic v(xdut.cmc)={cmcic} v(outp)={vcm} v(outn)={vcm}

.csparam per={per}
.csparam nsamples={nwarm+nrec}
.tran 1n {(nwarm+nrec)*per}
.control
set num_threads=1
op
let vbcm = v(xdut.vbcm)
alterparam cmcic = $&vbcm
reset
save v(outp) v(outn)
run
let outd = v(outp) - v(outn)

* held value at the start of each P2 falling edge
let k = 0
while k < nsamples
  let ts = (k+1)*per - 1.0n
  meas tran heldk find outd at=$&ts
  echo "held_sample $&k $&heldk"
  let k = k + 1
end
echo "sfdr_setup periods=164 warmup=36 bin=63"
.endc
.end
