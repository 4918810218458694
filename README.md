# Hawtrak

Hawtrak is the input track-and-hold of an image-sensor readout chip. It is a differential, bootstrapped, flip-around sample-and-hold on SKY130 that takes column outputs at 20 MS/s and holds them to 10-bit accuracy for the pipeline converter behind it. It is delivered as a hard macro with a 5-bit offset trim and the production procedure that sets the trim.

In track (P1) each input is sampled onto a 2 pF MIM capacitor through a constant-Vgs bootstrapped switch whose main device sits in a deep-n-well p-well tied to the boost capacitor's bottom plate, which is at the input in track and at VSS in hold. The top plates are held at VTP by the early phase P1E, whose falling edge is the sampling instant. In hold (P2) the capacitors are flipped around a fully differential two-stage OTA, so the held output equals the sampled input with no capacitor-ratio error, and the OTA drives the 1 pF input of the next stage. A switched-capacitor loop holds the output common mode at VCM, and a current DAC at the OTA's cascode sources trims its offset.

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
| hawtrak_sampler | spice/hawtrak_sampler.spice | two bootstrapped input switches (spice/hawtrak_bootstrap.spice) and Cs, ten 200 fF MIM units a side; drawn (layout/sampler.py) |
| hawtrak_switches | spice/hawtrak_switches.spice | clock buffers, top-plate switches to VTP in a p-well switched to VSS outside track, bootstrapped flip switches, output reset |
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

Unless a row says otherwise, each figure below comes from the benches of a fresh-clone run of `bash .ci/run` on 2026-12-22 (the commit that started the hold-phase switches in their off state), which simulated the extracted sampler with every other block as schematic. The run was read bench by bench before it ended. Since then the bootstrap has changed (XMNHG returns to IN), the stability deck powers its hold-phase circuit only after the transient, and the switches block is drawn. Rows marked 2026-12-23 come from `signoff sim signoff/hawtrak.toml BENCH --corner C` on those changes, one bench at one corner, with the sampler extracted and every other block as schematic; the sampling row comes from `signoff sim signoff/sampler.toml sampling`, with both the sampler and the switches block extracted. Worst is the worst of the four corners of the locked limits (tt; ss_hot and ss_cold at 1.7 V; ff_cold at 1.9 V).

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Held error, full-scale staircase, tt (function_tt) | at most 1 mV | 0.032 mV | tt | met |
| Held error, full-scale staircase (function) | at most 1 mV | 0.090 mV | ss_hot | met |
| SFDR, 63/128 fs tone, 128 held samples (sfdr) | at least 60 dB | 74.1 dB | ss_hot | met on the extracted sampler |
| Sampler alone, SFDR on the bottom plates (sampling_sfdr) | at least 66 dB | 89.9 dB | ss_cold | met on both extracted blocks, 2026-12-23 (96.2 dB at tt, 90.5 dB at ss_hot, 101.4 dB at ff_cold) |
| Settling error, 1 V step, 20 MS/s (settling) | at most 0.1 % | 0.019 % | ss_hot | met |
| Settling error at 40 MS/s (stretch) | at most 0.1 % | 2.5 % | ss_hot | missed, stretch (`signoff sim`, ss_hot and ss_cold) |
| Trimmed offset at 0 C, 85 C, 1.7 V and 1.9 V (trimmed_offset) | at most 1 mV | 0.58 mV | ss_hot, sample 3 | met at ss_hot, 2026-12-23 (`signoff sim ... trim --corner ss_hot`, 10 samples, extracted sampler); tt and ff_cold were not run again after the bootstrap change |
| Trim range (trim_range) | at least 15 mV | 15.27 mV | ss_hot, sample 7 | met, same run |
| Differential phase margin (phase_margin) | at least 55 deg | 83.0 deg | ff_cold | met, 2026-12-23 (84.9 to 89.1 deg at the other corners), before the bootstrap change |
| Common-mode phase margin (cm_phase_margin) | at least 55 deg | 108 deg | ss_cold | met, 2026-12-23 (111.8 deg at ff_cold), before the bootstrap change |
| Bias start-up from the zero-current state (startup) | at most 5 us | 0.79 us | ss_cold | met |
| SNR at 85 C, .noise estimate plus kT/C (snr) | at least 66 dB | 66.22 dB | ff_cold | met |
| Power at tt, 1.8 V, 20 MS/s (power) | at most 4.5 mW | 4.22 mW | tt | met |
| Oxide and drain-source stress margin (oxide_stress) | at least 0 mV | -404 mV | ss_cold | missed, 2026-12-23 (CMFB start-up; -269 mV at tt, -396 mV at ss_hot, -279 mV at ff_cold), listed in signoff/pending |
| Reverse junction margin (junction_stress) | at least 0 mV | 574 mV | ss_hot | met, 2026-12-23 |
| Model against transistors (model_agreement) | at most 0.5 mV | not built | | listed in signoff/pending |
| Logic bench, reset, slack, routing | | not built | | listed in signoff/pending |

The project's own rows:

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output common mode from VCM (output_common_mode) | at most 20 mV | 16.2 mV | ss_cold | met; 22.2 mV at the ss_low_rc crossing, listed |
| Stage 1 common-mode loop margin (stage1_cm_margin) | at least 55 deg | 95.6 deg | ss_hot | met, 2026-12-23 (102.6 deg at ff_cold), before the bootstrap change |
| Held offset within 0.1 mV after the ramp (offset_settling) | at most 5 us | 1.90 us | ss_cold | met |
| Output common mode within 5 mV after the ramp (powerup_common_mode) | at most 5 us | 2.15 us | ss_cold | met |
| Junction forward bias over both phases and the ramp (junction_forward_bias) | at most 300 mV | 650 mV | ss_cold | missed, 2026-12-23 (supply ramp; 538 mV at tt, 473 mV at ss_hot, 530 mV at ff_cold; 461 mV at most outside the ramp, from the CMFB in start-up), listed in signoff/pending |
| Output common mode within 5 mV from uncharged CMFB and either rail (cm_startup) | at most 5 us | 1.90 us | ss_cold | met |

The crossings are in doc/crossings.md, written by `make crossings` on 2026-12-23. Every row that the corners meet is met at the crossings too, except the output common mode (22.2 mV) and the trim reference loop's margin (35 deg) at ss_low_rc, both listed in signoff/pending. The oxide and forward-bias rows miss there as they do at the corners.

## Commands

You need the sign-off command `signoff`, ngspice with its shared library, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, and the Python packages numpy, pytest and gdstk. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

The main job simulates the whole macro on transistors at the typical corner and prints the held levels of the full-scale staircase:

    make function

Every test, then `signoff run` on each configuration in signoff/ (this is what CI runs):

    make test

On a fresh machine, `bash .ci/run` installs what the tests use (make, pytest, numpy, gdstk) and then runs `make test`.

| Target | What it does |
|---|---|
| `make sizes` | device tables from the kit, then the sizing script; writes build/design/sizes.json |
| `make layout` | draws the sampler core and the switches block into build/layout/ and renders doc/sampler_layout.png and doc/switches_layout.png |
| `make crossings` | runs the function, stability, startup and stress benches once at each crossing of the specification's ranges and rewrites doc/crossings.md; outside CI |

## Trim procedure

trim/hawtrak_trim_search.py is the production procedure that sets a part's trim code, and it is also the `trim` bench of the sign-off configuration. trim/README.md describes it.

## Layout

![Sampler core](doc/sampler_layout.png)

The drawn core is hawtrak_sampler, 205.9 by 79.1 um. The 20 Cs units form a common-centroid checkerboard inside a ring of 28 dummy units, and each half's plates run in their own vertical lanes to buses above and below the array, so the two halves never run side by side. Both bootstrapped switches sit below the array, mirrored about its axis, each with its CB p-well in a deep n-well at VDD and guard rings.

![Switches block](doc/switches_layout.png)

The switches block, hawtrak_switches, is 319.1 by 53.8 um. Each half holds a flip bootstrap and its 60 um top-plate switch, whose p-well TW is a second hole in the same deep n-well, and the two halves are mirror images about the block's axis. The clock inverters, the output reset gate and the TW pull-down sit between the halves, with the inverters' MIM loads above the routing tracks.

signoff/sampler.toml holds both blocks to DRC in KLayout and Magic, to LVS and to the sampling row, which it simulates on both extracted layouts. signoff/hawtrak.toml simulates the extracted sampler, but keeps the switches block on its schematic, because with its drawn wiring the flip bootstraps stay on through their hold during start-up (doc/failures.md, listed in signoff/pending). layout/sampler.py and layout/switches.py write the GDS, and layout/render.py writes the pictures.

Magic's sky130 extraction gives no well diodes, so neither extracted block carries its p-well, deep n-well or n-well junctions, and the schematics leave them out, with the switches block's wire-load estimates, so that LVS matches. The stress bench checks every MOSFET's source, drain and body junctions. Those well junctions are never forward-biased by construction (TW is at or below VTP, the CB p-wells at or below VDD in a deep n-well at VDD, and each CT n-well at or above VSS), but their capacitance is missing from every simulation.

## Notes

- One sfdr run at tt with the extracted sampler took 539 CPU-seconds (132 clock periods, about 4.1 s a period), against 368 s on the first-cut schematic.
- The design's failures and their fixes are kept in doc/failures.md, and the design review's findings in doc/design_review.rst.
