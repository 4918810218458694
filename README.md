# Hawtrak

Hawtrak is the input track-and-hold of an image-sensor readout chip. It is a differential, bootstrapped, flip-around sample-and-hold on SKY130 that takes column outputs at 20 MS/s and holds them to 10-bit accuracy for the pipeline converter behind it. It is delivered as a hard macro with a 5-bit offset trim and the production procedure that sets the trim.

In track (P1) each input is sampled onto a 2 pF MIM capacitor through a constant-Vgs bootstrapped switch whose main device sits in a deep-n-well p-well that follows its input. The top plates are held at VTP by the early phase P1E, whose falling edge is the sampling instant. In hold (P2) the capacitors are flipped around a fully differential two-stage OTA, so the held output equals the sampled input with no capacitor-ratio error, and the OTA drives the 1 pF input of the next stage. A switched-capacitor loop holds the output common mode at VCM, and a current DAC at the OTA's cascode sources trims its offset.

## Block diagram

```
            P1 P1E P2                                        TRIM[4:0]
               |                                                 |
         hawtrak_switches (clock buffers, top-plate switches,  hawtrak_trimdac
               |            bootstrapped flip switches, resets)  | TRP TRN
  INP --500R--+--[bootstrap]--BOTP--| Cs |--TOPP--> VIN [             ]--+-- OUTP --1pF
  INN --500R--+--[bootstrap]--BOTN--| Cs |--TOPN--> VIP [ hawtrak_ota ]--+-- OUTN --1pF
                 hawtrak_sampler                          ^ CMC   VBCM   |
                          BOTP->OUTP, BOTN->OUTN in P2   hawtrak_cmfb (SC) <-+
                                      VTP, bias               
                                  hawtrak_bias (constant gm, start-up, VTP)
```

| Cell | File | Contents |
|---|---|---|
| hawtrak | spice/hawtrak.spice | wiring of the leaf blocks only |
| hawtrak_sampler | spice/hawtrak_sampler.spice | two bootstrapped input switches (spice/hawtrak_bootstrap.spice) and Cs, ten 200 fF MIM units a side |
| hawtrak_switches | spice/hawtrak_switches.spice | clock buffers, top-plate switches to VTP, bootstrapped flip switches, output reset |
| hawtrak_ota | spice/hawtrak_ota.spice | telescopic stage 1 with its common mode sensed in the tail, class A stage 2 with a replica for VBCM, Miller MIM with nulling resistors, stage 1 reset |
| hawtrak_cmfb | spice/hawtrak_cmfb.spice | switched-capacitor common-mode feedback |
| hawtrak_bias | spice/hawtrak_bias.spice | constant-gm reference on res_high_po with start-up, cascode levels, VTP |
| hawtrak_trimdac | spice/hawtrak_trimdac.spice | 31 unit cells, offset binary, unit current VCM/R through a reference loop |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 V to 1.9 V |
| VCM | input | 0.9 V input and output common mode |
| INP, INN | input | differential input, 1 Vpp full scale, from 500 ohm a side |
| OUTP, OUTN | output | held output, 1 pF a side |
| P1, P1E, P2 | input | non-overlapping phases: P1E falls at T/2 - 2.0 ns, P1 at T/2 - 1.5 ns, P2 is high from T/2 - 0.5 ns to T - 1.0 ns |
| TRIM0..TRIM4 | input | offset-binary trim code, static |

## Results

Every figure below comes from the schematic with estimated wire loads (no block is drawn yet), from the whole `signoff run signoff/hawtrak.toml` that `bash .ci/run` made on a fresh clone on 2026-12-22, at the four corners of the locked limits (tt; ss_hot and ss_cold at 1.7 V; ff_cold at 1.9 V) and 10 mismatch samples a corner for the trim rows. Worst is the worst corner or sample.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Held error, full-scale staircase, tt (function_tt) | at most 1 mV | 0.34 mV | tt | met |
| Held error, full-scale staircase (function) | at most 1 mV | 0.56 mV | ff_cold | met |
| SFDR, 63/128 fs tone, 128 held samples (sfdr) | at least 60 dB | 62.0 dB | ss_hot | met on the schematic; the row asks for the core extracted |
| Settling error, 1 V step, 20 MS/s (settling) | at most 0.1 % | 0.021 % | ss_hot | met |
| Settling error at 40 MS/s (stretch) | at most 0.1 % | 1.50 % | ss_hot | missed, stretch |
| Trimmed offset at 0 C, 85 C, 1.7 V and 1.9 V (trimmed_offset) | at most 1 mV | 1.83 mV | ff_cold, sample 6 | missed, listed in signoff/pending |
| Trim range (trim_range) | at least 15 mV | 15.78 mV | ss_hot, sample 1 | met |
| Differential phase margin (phase_margin) | at least 55 deg | 83.7 deg | ff_cold | met |
| Common-mode phase margin (cm_phase_margin) | at least 55 deg | 107.7 deg | ss_cold | met |
| Bias start-up (startup) | at most 5 us | 0.55 us | ss_hot | met |
| SNR at 85 C, .noise estimate plus kT/C (snr) | at least 66 dB | 66.11 dB | ff_cold | met |
| Power at tt, 1.8 V, 20 MS/s (power) | at most 4.5 mW | 3.90 mW | tt | met |
| Oxide and drain-source stress margin (oxide_stress) | at least 0 mV | -333 mV | ss_hot | missed, listed in signoff/pending |
| Reverse junction margin (junction_stress) | at least 0 mV | 730 mV | ss_cold | met |
| Model against transistors (model_agreement) | at most 0.5 mV | not built | | listed in signoff/pending |
| Logic bench, reset, slack, routing | | not built | | listed in signoff/pending |

The project's own rows:

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Held levels of the wrong sign | 0 | 0 | every corner | met |
| Hold-phase operating point against the transient | at most 20 mV | 0.63 mV | ss_hot | met |
| Sign of the differential loop gain | at least 0 | +1 | every corner | met |
| OTA tail Vds less Vdsat in hold | at least 50 mV | 175 mV | ss_hot | met |
| Trim reference loop margin, from closed-loop peaking | at least 55 deg | at least 65.5 deg (no peaking) | every corner | met |
| Output common mode within 5 mV from uncharged CMFB and either rail | at most 5 us | 1.95 us | ss_hot | met |
| Junction forward bias over both phases and the ramp | at most 300 mV | 718 mV | ff_cold | missed, listed in signoff/pending |


## Commands

You need the sign-off command `signoff`, ngspice with its shared library, and the SKY130 kit under `$PDK_ROOT`. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

The main job simulates the whole macro on transistors at the typical corner and prints the held levels of the full-scale staircase:

    make function

Every test, then `signoff run` on each configuration in signoff/ (this is what CI runs):

    make test

On a fresh machine, `bash .ci/run` installs what the tests use (make, pytest, numpy) and then runs `make test`. The device tables and the sizing script run with `make sizes`, which prints the sizing table and writes build/design/sizes.json.

## Trim procedure

trim/hawtrak_trim_search.py is the production procedure that sets a part's trim code, and it is also the `trim` bench of the sign-off configuration. trim/README.md describes it.

## Notes

- One sfdr run at tt (132 clock periods of the whole macro) took 368 CPU-seconds, about 2.8 s a period, on the first-cut netlist. The whole of `bash .ci/run` took about 21 minutes on 8 cores, most of it the trim rows (30 samples of 11 transients) and the sfdr rows.
- Every figure in this file comes from the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout.
- The design's failures and their fixes are kept in doc/failures.md, and the design review's findings in doc/design_review.rst.
