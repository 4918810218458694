# Crossings

Written by design/crossings.py (`make crossings`) from the runs it names; do not edit by hand.
Every figure is from the macro as signoff/hawtrak.toml simulates it, with the sampler extracted and every other block as schematic.
Each crossing ran the benches function, stability, startup, stress once.

## ss_cold

ss, 0 C, 1.7 V, res and cap high (a corner of the locked limits).

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ss_cold --out build/crossings/ss_cold

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.024698 | mV | ss_cold | 0.024698 | 0.024698 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.024698 | mV | ss_cold | 0.024698 | 0.024698 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 89.117 | deg | ss_cold | 89.117 | 89.117 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 107.38 | deg | ss_cold | 107.38 | 107.38 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.69 | us | ss_cold | 0.69 | 0.69 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -403.97 | mV | ss_cold | -403.97 | -403.97 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 592.26 | mV | ss_cold | 592.26 | 592.26 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.8482 | mV | ss_cold | 1.8482 | 1.8482 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 123.88 | mV | ss_cold | 123.88 | 123.88 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ss_cold | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.899 | us | ss_cold | 1.899 | 1.899 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 649.66 | mV | ss_cold | 649.66 | 649.66 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 16.637 | mV | ss_cold | 16.637 | 16.637 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 101.99 | deg | ss_cold | 101.99 | 101.99 | met on the schematic |

## ff_hot_low

ff, 85 C, 1.7 V, res and cap low.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ff_hot_low --out build/crossings/ff_hot_low

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.19035 | mV | ff_hot_low | 0.19035 | 0.19035 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.19035 | mV | ff_hot_low | 0.19035 | 0.19035 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 79.306 | deg | ff_hot_low | 79.306 | 79.306 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 116.42 | deg | ff_hot_low | 116.42 | 116.42 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.49 | us | ff_hot_low | 0.49 | 0.49 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -238.99 | mV | ff_hot_low | -238.99 | -238.99 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 768.59 | mV | ff_hot_low | 768.59 | 768.59 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ff_hot_low | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 0.92686 | mV | ff_hot_low | 0.92686 | 0.92686 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ff_hot_low | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 120.43 | mV | ff_hot_low | 120.43 | 120.43 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ff_hot_low | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.249 | us | ff_hot_low | 1.249 | 1.249 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 353.17 | mV | ff_hot_low | 353.17 | 353.17 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 12.405 | mV | ff_hot_low | 12.405 | 12.405 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 96.623 | deg | ff_hot_low | 96.623 | 96.623 | met on the schematic |

## ff_hot_high

ff, 85 C, 1.9 V, res and cap low.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ff_hot_high --out build/crossings/ff_hot_high

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.23468 | mV | ff_hot_high | 0.23468 | 0.23468 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.23468 | mV | ff_hot_high | 0.23468 | 0.23468 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 81.068 | deg | ff_hot_high | 81.068 | 81.068 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 114.41 | deg | ff_hot_high | 114.41 | 114.41 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.35 | us | ff_hot_high | 0.35 | 0.35 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -268.31 | mV | ff_hot_high | -268.31 | -268.31 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 917.92 | mV | ff_hot_high | 917.92 | 917.92 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ff_hot_high | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.1754 | mV | ff_hot_high | 1.1754 | 1.1754 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ff_hot_high | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 159.51 | mV | ff_hot_high | 159.51 | 159.51 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ff_hot_high | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.149 | us | ff_hot_high | 1.149 | 1.149 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 373.91 | mV | ff_hot_high | 373.91 | 373.91 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 14.122 | mV | ff_hot_high | 14.122 | 14.122 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 100.33 | deg | ff_hot_high | 100.33 | 100.33 | met on the schematic |

## tt_hot

tt, 85 C, 1.8 V.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner tt_hot --out build/crossings/tt_hot

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.078257 | mV | tt_hot | 0.078257 | 0.078257 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.078257 | mV | tt_hot | 0.078257 | 0.078257 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 84.657 | deg | tt_hot | 84.657 | 84.657 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 112.05 | deg | tt_hot | 112.05 | 112.05 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.49 | us | tt_hot | 0.49 | 0.49 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -266.56 | mV | tt_hot | -266.56 | -266.56 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 711.87 | mV | tt_hot | 711.87 | 711.87 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | tt_hot | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.4417 | mV | tt_hot | 1.4417 | 1.4417 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | tt_hot | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 123.2 | mV | tt_hot | 123.2 | 123.2 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | tt_hot | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.449 | us | tt_hot | 1.449 | 1.449 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 415.96 | mV | tt_hot | 415.96 | 415.96 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 2.5845 | mV | tt_hot | 2.5845 | 2.5845 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 98.284 | deg | tt_hot | 98.284 | 98.284 | met on the schematic |

## ss_low_rc

ss, 0 C, 1.7 V, res and cap low.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ss_low_rc --out build/crossings/ss_low_rc

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.11266 | mV | ss_low_rc | 0.11266 | 0.11266 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.11266 | mV | ss_low_rc | 0.11266 | 0.11266 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 80.4 | deg | ss_low_rc | 80.4 | 80.4 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 110.65 | deg | ss_low_rc | 110.65 | 110.65 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.6 | us | ss_low_rc | 0.6 | 0.6 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -333.63 | mV | ss_low_rc | -333.63 | -333.63 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 778 | mV | ss_low_rc | 778 | 778 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ss_low_rc | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 0.44806 | mV | ss_low_rc | 0.44806 | 0.44806 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ss_low_rc | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 118.77 | mV | ss_low_rc | 118.77 | 118.77 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 35.433 | deg | ss_low_rc | 35.433 | 35.433 | missed on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.699 | us | ss_low_rc | 1.699 | 1.699 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 640.56 | mV | ss_low_rc | 640.56 | 640.56 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 22.197 | mV | ss_low_rc | 22.197 | 22.197 | missed on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 99.178 | deg | ss_low_rc | 99.178 | 99.178 | met on the schematic |

## ff_high_rc

ff, 0 C, 1.9 V, res and cap high.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ff_high_rc --out build/crossings/ff_high_rc

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.047889 | mV | ff_high_rc | 0.047889 | 0.047889 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.047889 | mV | ff_high_rc | 0.047889 | 0.047889 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 88.61 | deg | ff_high_rc | 88.61 | 88.61 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 108.52 | deg | ff_high_rc | 108.52 | 108.52 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.51 | us | ff_high_rc | 0.51 | 0.51 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -290.45 | mV | ff_high_rc | -290.45 | -290.45 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 820.38 | mV | ff_high_rc | 820.38 | 820.38 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ff_high_rc | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.7177 | mV | ff_high_rc | 1.7177 | 1.7177 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ff_high_rc | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 113.11 | mV | ff_high_rc | 113.11 | 113.11 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ff_high_rc | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.649 | us | ff_high_rc | 1.649 | 1.649 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 540.24 | mV | ff_high_rc | 540.24 | 540.24 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 17.351 | mV | ff_high_rc | 17.351 | 17.351 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 102.93 | deg | ff_high_rc | 102.93 | 102.93 | met on the schematic |
