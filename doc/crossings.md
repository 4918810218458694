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
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.022995 | mV | ss_cold | 0.022995 | 0.022995 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.022995 | mV | ss_cold | 0.022995 | 0.022995 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 89.757 | deg | ss_cold | 89.757 | 89.757 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 108.94 | deg | ss_cold | 108.94 | 108.94 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.75 | us | ss_cold | 0.75 | 0.75 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -403.53 | mV | ss_cold | -403.53 | -403.53 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 585.1 | mV | ss_cold | 585.1 | 585.1 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.0825 | mV | ss_cold | 1.0825 | 1.0825 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 78.157 | mV | ss_cold | 78.157 | 78.157 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ss_cold | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.899 | us | ss_cold | 1.899 | 1.899 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 461.49 | mV | ss_cold | 461.49 | 461.49 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 16.392 | mV | ss_cold | 16.392 | 16.392 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 97.527 | deg | ss_cold | 97.527 | 97.527 | met on the schematic |

## ff_hot_low

ff, 85 C, 1.7 V, res and cap low.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ff_hot_low --out build/crossings/ff_hot_low

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.28951 | mV | ff_hot_low | 0.28951 | 0.28951 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.28951 | mV | ff_hot_low | 0.28951 | 0.28951 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 79.051 | deg | ff_hot_low | 79.051 | 79.051 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 116.4 | deg | ff_hot_low | 116.4 | 116.4 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.49 | us | ff_hot_low | 0.49 | 0.49 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -238.03 | mV | ff_hot_low | -238.03 | -238.03 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 792.15 | mV | ff_hot_low | 792.15 | 792.15 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ff_hot_low | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.0514 | mV | ff_hot_low | 1.0514 | 1.0514 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ff_hot_low | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 120.81 | mV | ff_hot_low | 120.81 | 120.81 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ff_hot_low | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.249 | us | ff_hot_low | 1.249 | 1.249 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 338 | mV | ff_hot_low | 338 | 338 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 12.309 | mV | ff_hot_low | 12.309 | 12.309 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 96.65 | deg | ff_hot_low | 96.65 | 96.65 | met on the schematic |

## ff_hot_high

ff, 85 C, 1.9 V, res and cap low.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ff_hot_high --out build/crossings/ff_hot_high

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.34508 | mV | ff_hot_high | 0.34508 | 0.34508 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.34508 | mV | ff_hot_high | 0.34508 | 0.34508 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 80.908 | deg | ff_hot_high | 80.908 | 80.908 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 114.4 | deg | ff_hot_high | 114.4 | 114.4 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.35 | us | ff_hot_high | 0.35 | 0.35 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -266.16 | mV | ff_hot_high | -266.16 | -266.16 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 974.13 | mV | ff_hot_high | 974.13 | 974.13 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ff_hot_high | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.2997 | mV | ff_hot_high | 1.2997 | 1.2997 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ff_hot_high | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 159.72 | mV | ff_hot_high | 159.72 | 159.72 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ff_hot_high | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.149 | us | ff_hot_high | 1.149 | 1.149 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 336.45 | mV | ff_hot_high | 336.45 | 336.45 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 14.18 | mV | ff_hot_high | 14.18 | 14.18 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 100.34 | deg | ff_hot_high | 100.34 | 100.34 | met on the schematic |

## tt_hot

tt, 85 C, 1.8 V.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner tt_hot --out build/crossings/tt_hot

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.097411 | mV | tt_hot | 0.097411 | 0.097411 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.097411 | mV | tt_hot | 0.097411 | 0.097411 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 84.607 | deg | tt_hot | 84.607 | 84.607 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 112.04 | deg | tt_hot | 112.04 | 112.04 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.51 | us | tt_hot | 0.51 | 0.51 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -266.77 | mV | tt_hot | -266.77 | -266.77 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 733.27 | mV | tt_hot | 733.27 | 733.27 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | tt_hot | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.3927 | mV | tt_hot | 1.3927 | 1.3927 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | tt_hot | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 123.55 | mV | tt_hot | 123.55 | 123.55 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | tt_hot | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.449 | us | tt_hot | 1.449 | 1.449 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 384.05 | mV | tt_hot | 384.05 | 384.05 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 2.3656 | mV | tt_hot | 2.3656 | 2.3656 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 98.307 | deg | tt_hot | 98.307 | 98.307 | met on the schematic |

## ss_low_rc

ss, 0 C, 1.7 V, res and cap low.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ss_low_rc --out build/crossings/ss_low_rc

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.10408 | mV | ss_low_rc | 0.10408 | 0.10408 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.10408 | mV | ss_low_rc | 0.10408 | 0.10408 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 80.763 | deg | ss_low_rc | 80.763 | 80.763 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 112.08 | deg | ss_low_rc | 112.08 | 112.08 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.64 | us | ss_low_rc | 0.64 | 0.64 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -333.18 | mV | ss_low_rc | -333.18 | -333.18 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 772.77 | mV | ss_low_rc | 772.77 | 772.77 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ss_low_rc | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 0.39296 | mV | ss_low_rc | 0.39296 | 0.39296 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ss_low_rc | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 92.861 | mV | ss_low_rc | 92.861 | 92.861 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 27.952 | deg | ss_low_rc | 27.952 | 27.952 | missed on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.699 | us | ss_low_rc | 1.699 | 1.699 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 449.3 | mV | ss_low_rc | 449.3 | 449.3 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 21.993 | mV | ss_low_rc | 21.993 | 21.993 | missed on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 96.416 | deg | ss_low_rc | 96.416 | 96.416 | met on the schematic |

## ff_high_rc

ff, 0 C, 1.9 V, res and cap high.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ff_high_rc --out build/crossings/ff_high_rc

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.051267 | mV | ff_high_rc | 0.051267 | 0.051267 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.051267 | mV | ff_high_rc | 0.051267 | 0.051267 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 88.604 | deg | ff_high_rc | 88.604 | 88.604 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 108.52 | deg | ff_high_rc | 108.52 | 108.52 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.5 | us | ff_high_rc | 0.5 | 0.5 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -287.28 | mV | ff_high_rc | -287.28 | -287.28 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 825.5 | mV | ff_high_rc | 825.5 | 825.5 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ff_high_rc | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.6464 | mV | ff_high_rc | 1.6464 | 1.6464 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ff_high_rc | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 113.32 | mV | ff_high_rc | 113.32 | 113.32 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ff_high_rc | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.649 | us | ff_high_rc | 1.649 | 1.649 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 353.95 | mV | ff_high_rc | 353.95 | 353.95 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 17.528 | mV | ff_high_rc | 17.528 | 17.528 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 102.95 | deg | ff_high_rc | 102.95 | 102.95 | met on the schematic |
