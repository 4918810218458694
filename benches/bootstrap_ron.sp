Hawtrak input switch on-resistance at both ends of the input range
.include spice/hawtrak_sampler.spice
.param drop=20m

* bench clock: hold for 20 ns to precharge, then track
VCKB ckb 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VDD vdd 0 {vdd}

* inputs at the range ends, bottom plates held 20 mV below them
VINP inp 0 0.65
VINN inn 0 1.15
VBP botp 0 {0.65-drop}
VBN botn 0 {1.15-drop}
VTP topp 0 1.0
VTN topn 0 1.0
XSAMPLER inp inn botp botn topp topn ckb vdd 0 hawtrak_sampler

.tran 10p 40n
.control
set num_threads=1
run
meas tran ilow avg i(vbp) from=35n to=40n
meas tran ihigh avg i(vbn) from=35n to=40n
let ron_low = 0.02 / abs(ilow)
let ron_high = 0.02 / abs(ihigh)
echo "ron_low_ohm = $&ron_low"
echo "ron_high_ohm = $&ron_high"
let spread = 100 * abs(ron_high - ron_low) / ron_low
echo "ron_spread_pct = $&spread"
.endc
.end
