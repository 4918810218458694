# Crossings

Written by design/crossings.py (`make crossings`) from the runs it names; do not edit by hand.
Every figure is from the schematic with estimated wire loads, except where a row says otherwise.
Each crossing ran the benches function, stability, startup, stress once.

## ss_cold

ss, 0 C, 1.7 V, res and cap high (a corner of the locked limits).

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ss_cold --out build/crossings/ss_cold

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 |  | mV |  |  |  | not measured |
| Held-value error over a full-scale staircase after offset removal | at most 1 |  | mV |  |  |  | not measured |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 |  | deg |  |  |  | not measured |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 |  | deg |  |  |  | not measured |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.79 | us | ss_cold | 0.79 | 0.79 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -399.98 | mV | ss_cold | -399.98 | -399.98 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 628.67 | mV | ss_cold | 628.67 | 628.67 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 |  |  |  |  |  | not measured |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 |  | mV |  |  |  | not measured |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 |  |  |  |  |  | not measured |
| OTA tail Vds less Vdsat in hold | at least 50 |  | mV |  |  |  | not measured |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 |  | deg |  |  |  | not measured |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.899 | us | ss_cold | 1.899 | 1.899 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 637.66 | mV | ss_cold | 637.66 | 637.66 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 |  | mV |  |  |  | not measured |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 |  | deg |  |  |  | not measured |

## ff_hot_low

ff, 85 C, 1.7 V, res and cap low.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ff_hot_low --out build/crossings/ff_hot_low

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.1911 | mV | ff_hot_low | 0.1911 | 0.1911 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.1911 | mV | ff_hot_low | 0.1911 | 0.1911 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 78.814 | deg | ff_hot_low | 78.814 | 78.814 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 117.7 | deg | ff_hot_low | 117.7 | 117.7 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.5 | us | ff_hot_low | 0.5 | 0.5 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -235.59 | mV | ff_hot_low | -235.59 | -235.59 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 837.94 | mV | ff_hot_low | 837.94 | 837.94 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ff_hot_low | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 0.83922 | mV | ff_hot_low | 0.83922 | 0.83922 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ff_hot_low | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 125.87 | mV | ff_hot_low | 125.87 | 125.87 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ff_hot_low | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.249 | us | ff_hot_low | 1.249 | 1.249 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 348.29 | mV | ff_hot_low | 348.29 | 348.29 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 12.092 | mV | ff_hot_low | 12.092 | 12.092 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 97.063 | deg | ff_hot_low | 97.063 | 97.063 | met on the schematic |

## ff_hot_high

ff, 85 C, 1.9 V, res and cap low.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ff_hot_high --out build/crossings/ff_hot_high

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.23585 | mV | ff_hot_high | 0.23585 | 0.23585 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.23585 | mV | ff_hot_high | 0.23585 | 0.23585 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 |  | deg |  |  |  | not measured |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 |  | deg |  |  |  | not measured |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.45 | us | ff_hot_high | 0.45 | 0.45 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -263.09 | mV | ff_hot_high | -263.09 | -263.09 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 1028.6 | mV | ff_hot_high | 1028.6 | 1028.6 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ff_hot_high | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 |  | mV |  |  |  | not measured |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 |  |  |  |  |  | not measured |
| OTA tail Vds less Vdsat in hold | at least 50 |  | mV |  |  |  | not measured |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 |  | deg |  |  |  | not measured |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.149 | us | ff_hot_high | 1.149 | 1.149 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 373.45 | mV | ff_hot_high | 373.45 | 373.45 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 14.435 | mV | ff_hot_high | 14.435 | 14.435 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 |  | deg |  |  |  | not measured |

## tt_hot

tt, 85 C, 1.8 V.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner tt_hot --out build/crossings/tt_hot

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.079194 | mV | tt_hot | 0.079194 | 0.079194 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.079194 | mV | tt_hot | 0.079194 | 0.079194 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 84.315 | deg | tt_hot | 84.315 | 84.315 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 112.04 | deg | tt_hot | 112.04 | 112.04 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.49 | us | tt_hot | 0.49 | 0.49 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -238.76 | mV | tt_hot | -238.76 | -238.76 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 787.06 | mV | tt_hot | 787.06 | 787.06 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | tt_hot | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 1.3068 | mV | tt_hot | 1.3068 | 1.3068 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | tt_hot | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 123.4 | mV | tt_hot | 123.4 | 123.4 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | tt_hot | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.449 | us | tt_hot | 1.449 | 1.449 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 410.69 | mV | tt_hot | 410.69 | 410.69 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 2.216 | mV | tt_hot | 2.216 | 2.216 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 98.294 | deg | tt_hot | 98.294 | 98.294 | met on the schematic |

## ss_low_rc

ss, 0 C, 1.7 V, res and cap low.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ss_low_rc --out build/crossings/ss_low_rc

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.11519 | mV | ss_low_rc | 0.11519 | 0.11519 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.11519 | mV | ss_low_rc | 0.11519 | 0.11519 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 |  | deg |  |  |  | not measured |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 |  | deg |  |  |  | not measured |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.65 | us | ss_low_rc | 0.65 | 0.65 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -293.13 | mV | ss_low_rc | -293.13 | -293.13 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 809.33 | mV | ss_low_rc | 809.33 | 809.33 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ss_low_rc | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 |  | mV |  |  |  | not measured |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 |  |  |  |  |  | not measured |
| OTA tail Vds less Vdsat in hold | at least 50 |  | mV |  |  |  | not measured |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 |  | deg |  |  |  | not measured |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.699 | us | ss_low_rc | 1.699 | 1.699 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 628.23 | mV | ss_low_rc | 628.23 | 628.23 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 21.895 | mV | ss_low_rc | 21.895 | 21.895 | missed on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 |  | deg |  |  |  | not measured |

## ff_high_rc

ff, 0 C, 1.9 V, res and cap high.

    signoff sim design/crossings.toml function stability startup stress -j 2 --corner ff_high_rc --out build/crossings/ff_high_rc

The command exited with code 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-value error over a full-scale staircase after offset removal, typical corner | at most 1 | 0.047972 | mV | ff_high_rc | 0.047972 | 0.047972 | met on the schematic |
| Held-value error over a full-scale staircase after offset removal | at most 1 | 0.047972 | mV | ff_high_rc | 0.047972 | 0.047972 | met on the schematic |
| Differential loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 88.238 | deg | ff_high_rc | 88.238 | 88.238 | met on the schematic |
| Common-mode loop phase margin in the hold-phase configuration with 1 pF per side | at least 55 | 108.29 | deg | ff_high_rc | 108.29 | 108.29 | met on the schematic |
| Time from the supply reaching its final value until the bias is within 2% of its final value, starting from the zero-current state | at most 5 | 0.55 | us | ff_high_rc | 0.55 | 0.55 | met on the schematic |
| Supply less the largest gate-source, gate-drain, gate-body or drain-source voltage of any device, full-scale input | at least 0 | -285.18 | mV | ff_high_rc | -285.18 | -285.18 | missed on the schematic |
| Twice the supply less the largest reverse junction voltage of any device or well, full-scale input | at least 0 | 944.3 | mV | ff_high_rc | 944.3 | 944.3 | met on the schematic |
| Held levels whose sign differs from the input's, over the staircase | at most 0 | 0 |  | ff_high_rc | 0 | 0 | met on the schematic |
| Outputs and top plates of the hold-phase AC circuit against their transient levels | at most 20 | 0.95298 | mV | ff_high_rc | 0.95298 | 0.95298 | met on the schematic |
| Sign of the differential loop gain at 1 kHz, +1 for negative feedback | at least 0 | 1 |  | ff_high_rc | 1 | 1 | met on the schematic |
| OTA tail Vds less Vdsat in hold | at least 50 | 129.88 | mV | ff_high_rc | 129.88 | 129.88 | met on the schematic |
| Phase margin of the trim DAC's VCM/R reference loop, from its closed-loop peaking | at least 55 | 65.53 | deg | ff_high_rc | 65.53 | 65.53 | met on the schematic |
| Output common mode within 5 mV of its final value, from uncharged CMFB capacitors and from either rail | at most 5 | 1.649 | us | ff_high_rc | 1.649 | 1.649 | met on the schematic |
| Largest forward bias of any junction over both phases and the supply ramp | at most 300 | 531.52 | mV | ff_high_rc | 531.52 | 531.52 | missed on the schematic |
| Largest output common-mode offset from VCM over the held levels of the staircase | at most 20 | 17.643 | mV | ff_high_rc | 17.643 | 17.643 | met on the schematic |
| Phase margin of the OTA's stage 1 common-mode loop through the tail sense halves, broken at their gate lines | at least 55 | 104.1 | deg | ff_high_rc | 104.1 | 104.1 | met on the schematic |
