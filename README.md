# Hawtrak

Hawtrak is the input track-and-hold of an image-sensor readout chip. It is a differential, bootstrapped, flip-around sample-and-hold on SKY130 that takes column outputs at 20 MS/s and holds them to 10-bit accuracy for the pipeline converter behind it. It is delivered as a hard macro with a 5-bit offset trim and the production procedure that sets the trim.

In track (P1) each input is sampled onto a 2 pF MIM capacitor through a constant-Vgs bootstrapped switch whose main device sits in a deep-n-well p-well tied to the boost capacitor's bottom plate, which is at the input in track and at VSS in hold. The top plates are held at VTP by the early phase P1E, whose falling edge is the sampling instant. In hold (P2) the capacitors are flipped around a fully differential two-stage OTA, so the held output equals the sampled input with no capacitor-ratio error, and the OTA drives the 1 pF input of the next stage. A switched-capacitor loop holds the output common mode at VCM, and a current DAC at the OTA's cascode sources trims its offset.

A sequencer parks the macro until its bias, VTP and trim reference run, and in power-down (PD), with the switches open and the outputs, plates and common-mode loop held at their running levels, and reports the running state on RDY. Each bootstrapped switch turns off at any input from VSS to VDD: an nfet pulls its gate driver's node H up from VDD in hold, so the boosted gate discharges even with the input near ground.

The datasheet, doc/datasheet.md, is the user guide to the macro.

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
| hawtrak_sequencer | spice/hawtrak_sequencer.spice | ready detector (bias current, VTP, trim reference), four-period counter on P1, park gating of the phases and park holds |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 V to 1.9 V |
| VCM | input | 0.9 V input and output common mode |
| INP, INN | input | differential input, 1 Vpp full scale, from 500 ohm a side |
| OUTP, OUTN | output | held output, 1 pF a side |
| P1, P1E, P2 | input | non-overlapping phases: P1E falls at T/2 - 2.0 ns, P1 at T/2 - 1.5 ns, P2 is high from T/2 - 0.5 ns to T - 1.0 ns |
| TRIM0..TRIM4 | input | offset-binary trim code, TRIM0 the LSB, driven by the trim register |
| PD | input | power-down, active high |
| RDY | output | high while the macro runs, low while it is parked (PD high, or bias, VTP or trim reference not up) |

## Results

### This revision

This revision adds the power-down sequence, the bootstrap turn-off at any input and the switches block extracted in the macro's rows. Run C is `bash .ci/run` on a fresh clone of commit bfe5547 (2026-12-24): the whole `signoff run` of signoff/hawtrak.toml with both drawn blocks (sampler and switches) extracted in every row and every other block on its schematic, and of signoff/sampler.toml. It ended SIGNOFF OPEN for signoff/hawtrak.toml, every failing row listed in signoff/pending, with the four planted faults caught, and SIGNOFF PASS for signoff/sampler.toml (sampling 88.2 to 100.8 dB, the crossed Cs unit caught by LVS); the whole run took 77 minutes on eight cores. Worst is over tt, ss_hot, ss_cold and ff_cold, and over 30 mismatch samples for the trim rows. The table under "Previous revision" is the design before these changes.

| Figure (row) | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Held error, full-scale staircase (function) | at most 1 mV | 0.41 mV (0.16 mV at tt) | ss_hot | met |
| SFDR, 63/128 fs tone, 128 samples after 36 warm-up periods (sfdr) | at least 60 dB | 86.9 dB | ss_hot | met |
| Settling error, 1 V step, 20 MS/s (settling) | at most 0.1 % | 0.049 % | ss_hot | met |
| Settling error at 40 MS/s (settling_40msps, stretch) | at most 0.1 % | 6.33 % | ss_cold | missed, stretch |
| Trimmed offset (trimmed_offset) | at most 1 mV | 0.53 mV | ss_hot, sample 9 | met |
| Trim range (trim_range) | at least 15 mV | 15.95 mV | ss_hot, sample 1 | met |
| Differential / common-mode phase margin | at least 55 deg | 83.4 / 110.1 deg | ff_cold / ss_cold | met |
| Bias start-up (startup) | at most 5 us | 1.36 us | ss_hot | met |
| SNR at 85 C (snr) | at least 66 dB | 66.14 dB | ff_cold | met |
| Power at tt (power) | at most 4.5 mW | 4.43 mW | tt | met |
| Oxide and drain-source margin, every state (oxide_stress) | at least 0 mV | -228 mV | ff_cold | missed, listed |
| Reverse junction margin (junction_stress) | at least 0 mV | 353 mV | ss_cold | met |
| Model against transistors (model_agreement) | at most 0.5 mV | 0.082 mV | ss_hot | met |
| Logic bench, reset, setup and hold slack, router | 0 / 0 / 0 ns / 0 ns / 0 | 0 / 0 / 37.2 ns / 0.142 ns / 0 | | met |
| Output common mode from VCM (output_common_mode) | at most 20 mV | 20.7 mV (7.0 mV at tt) | ss_cold | missed, listed |
| Forward bias in the supply ramp (junction_forward_bias) | at most 300 mV | 696 mV | ss_cold | missed, listed |
| Forward bias outside the ramp (junction_forward_bias_operation) | at most 300 mV | 397 mV | ff_cold | missed, listed |
| First in-range sample after an overload (recovery) | at most 0.25 mV | 0.335 mV (0.261 mV at ss_hot) | ff_cold | missed, listed |
| Bootstrap turn-off before the other phase, inputs 30 mV from either rail (bootstrap_turnoff) | at least 0.3 ns | 0.37 ns | ss_cold | met |
| RDY after the ramp (ready_time) | at most 5 us | 1.65 us | ss_cold | met |
| RDY high with the bias off or in power-down (ready_after_bias, ready_in_power_down) | 0 | 0 | | met |
| Supply current in power-down, clocks running (power_down_current) | at most 1 uA | 0.037 uA | tt | met |
| Held offset settled after PD falls (wake_offset_settling) | at most 5 us | 1.75 us | ss_cold | met |
| Held offset and output common mode settled after the ramp (offset_settling, powerup_common_mode) | at most 5 us | 1.65 / 1.85 us | ss_cold | met |
| Output common mode from uncharged CMFB and either rail (cm_startup) | at most 5 us | 1.90 us | ss_cold | met |
| Hold-phase operating point, stage 1 CM margin, reference loop margin and accuracy, tail headroom, trim step ratio | 20 mV / 55 deg / 55 deg / 5 mV / 50 mV / 5 % | 3.3 mV / 94.0 deg / 65.5 deg / 1.47 mV / 62 mV / 2.15 % | | met |

The stress bench runs the ramp with the clocks from t = 0, stopped in track and stopped in hold, full-scale levels, each input at each rail singly and together, and PD raised and lowered while clocked, and its log names the worst device of each state; signoff/pending names the devices left over the supply. The planted power-down fault (bias core's power-down tied off) gave 188.8 uA in power-down at tt against the 1 uA row in a `signoff sim` on a copy, and run C caught it with the other three faults. make crossings was not run on this revision, so doc/crossings.md still shows the design before it.

Run D is `bash .ci/run` on a fresh clone of commit bb5fefa (2026-12-24), the design of run C with the benches at the steps given under Notes, both drawn blocks extracted in every row and every other block on its schematic. signoff/hawtrak.toml ended SIGNOFF OPEN with the same five rows listed and every other row met, and the four planted faults caught. Its figures agree with the table above except these: SFDR 87.5 to 94.2 dB (86.9 to 98.3 dB in run C), output common mode 20.8 mV at ss_cold, and recovery 0.334 mV at ff_cold and 0.249 mV at ss_hot (0.261 mV in run C, which is taken as the step's error and not as a met corner). Its signoff/sampler.toml gave no value in three of the four sampling runs, which ran past signoff's 30-minute limit beside the macro's runs, and the sampling bench has had an hour a run since. With that, signoff/sampler.toml alone on a fresh clone of f55b5b3 ended SIGNOFF PASS (sampling 88.2 to 100.8 dB). The whole run took 118 minutes on an eight-core 2.0 GHz machine, on which the power bench alone took twice its time in run C.

Time of one run of each bench in `signoff sim` on 2026-12-24 with the steps above, one ngspice thread a run with seven to nine runs sharing eight cores of a 2.0 GHz machine, both drawn blocks extracted, at tt unless named: stress about 1,020 s (its deck run directly), sfdr 1,001 s, recovery 807 s, powerup 769 s, wake 650 s, function 618 s at ss_cold, startup 497 s, model 472 s, trim 156 to 330 s a mismatch sample, stability 81 s, noise 63 s. On that machine, run C's steps took two to three times as long, and a whole `bash .ci/run` on fc05bbc did not finish within two hours. `make signoff` runs signoff/sampler.toml on two cores beside signoff/hawtrak.toml, and gives the sfdr, stress and sampling benches an hour a run.

### Previous revision

The datasheet (doc/datasheet.md) gives every figure with its least, typical and greatest value, its view and its run, and this table gives the worst of each. Run A is `bash .ci/run` on a fresh clone of commit c6aa079 (2026-12-23), which simulated the extracted sampler with every other block on its schematic in signoff/hawtrak.toml, and both drawn blocks extracted in signoff/sampler.toml. Run T is `signoff sim signoff/hawtrak.toml trim --corner C` at tt, ss_hot and ff_cold after the trim procedure began to extend a trial whose held value still moves. A second fresh-clone run on commit 98c93ac, with that procedure, gave every figure of runs A and T again. Worst is over the four corners of the locked limits (tt; ss_hot and ss_cold at 1.7 V; ff_cold at 1.9 V) and, for the trim rows, over 30 mismatch samples.

| Figure | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| Held error, full-scale staircase, tt (function_tt) | at most 1 mV | 0.032 mV | tt | A | met |
| Held error, full-scale staircase (function) | at most 1 mV | 0.085 mV | ss_hot | A | met |
| SFDR, 63/128 fs tone, 128 held samples (sfdr) | at least 60 dB | 80.4 dB | ss_hot | A | met |
| Sampler alone, SFDR on the bottom plates (sampling_sfdr) | at least 66 dB | 89.9 dB | ss_cold | A | met |
| Settling error, 1 V step, 20 MS/s (settling) | at most 0.1 % | 0.016 % | ss_hot | A | met |
| Settling error at 40 MS/s (settling_40msps, stretch) | at most 0.1 % | 2.25 % | ss_hot | A | missed, stretch |
| Trimmed offset at 0 C, 85 C, 1.7 V and 1.9 V (trimmed_offset) | at most 1 mV | 0.53 mV | ss_hot, sample 3 | T | met |
| Trim range (trim_range) | at least 15 mV | 15.49 mV | ss_hot, sample 7 | T | met |
| Differential phase margin (phase_margin) | at least 55 deg | 83.0 deg | ff_cold | A | met |
| Common-mode phase margin (cm_phase_margin) | at least 55 deg | 107.4 deg | ss_cold | A | met |
| Bias start-up from the zero-current state (startup) | at most 5 us | 0.69 us | ss_cold | A | met |
| SNR at 85 C, .noise estimate plus kT/C (snr) | at least 66 dB | 66.17 dB | ff_cold | A | met |
| Power at tt, 1.8 V, 20 MS/s (power) | at most 4.5 mW | 4.22 mW | tt | A | met |
| Oxide and drain-source stress margin (oxide_stress) | at least 0 mV | -404 mV | ss_cold | A | missed, listed in signoff/pending |
| Reverse junction margin (junction_stress) | at least 0 mV | 575 mV | ss_hot | A | met |
| Model against transistors, full-scale step (model_agreement) | at most 0.5 mV | 0.156 mV | ss_hot | A | met |
| Logic testbench failures (logic_bench) | 0 | 0 | | A | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | A | met |
| Setup slack, slow and fast, 5% derate (setup_slack) | at least 0 ns | 37.2 ns | slow | A | met |
| Hold slack, slow and fast, 5% derate (hold_slack) | at least 0 ns | 0.142 ns | fast | A | met |
| Router violations (route_violations) | 0 | 0 | | A | met |

The project's own rows:

| Figure | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| Output common mode from VCM (output_common_mode) | at most 20 mV | 17.0 mV | ss_cold | A | met; 22.9 mV at the ss_low_rc crossing, listed |
| Stage 1 common-mode loop margin (stage1_cm_margin) | at least 55 deg | 95.6 deg | ss_hot | A | met |
| Trim reference loop margin (reference_loop_margin) | at least 55 deg | 65.5 deg | every corner | A | met |
| Trim reference node against VCM (reference_loop_accuracy) | at most 5 mV | 1.47 mV | ff_cold | A | met |
| Trim step against 1/beta (trim_step_ratio) | at most 5 % | 1.9 % | ss_hot | A | met |
| Held offset within 0.1 mV after the ramp (offset_settling) | at most 5 us | 1.50 us | ss_cold | A | met |
| Output common mode within 5 mV after the ramp (powerup_common_mode) | at most 5 us | 1.70 us | ss_cold | A | met |
| Output common mode within 5 mV from uncharged CMFB and either rail (cm_startup) | at most 5 us | 1.75 us | ss_cold | A | met |
| Junction forward bias over both phases and the ramp (junction_forward_bias) | at most 300 mV | 650 mV | ss_cold | A | missed, listed in signoff/pending |

The crossings are in doc/crossings.md, written by `make crossings` on 2026-12-23 before the trim DAC's units became lvt pfets. There, every row that the corners meet is met at the crossings too, except the output common mode (22.2 mV) and the trim reference loop's margin (35 deg) at ss_low_rc. The latter came from a reference loop left with 11 dB of gain, which the lvt units mend: `signoff sim design/crossings.toml stability --corner ss_low_rc` then shows no peaking and RT within 0.20 mV of VCM (56.7 mV before), and the function bench at that crossing gives an output common mode of 22.9 mV, which stays listed in signoff/pending. make crossings has not been run again since: a start on this revision, on 2026-12-24 beside the fresh-clone run, had not finished its first crossing after 33 minutes, about three and a half hours for all six, and was stopped, so doc/crossings.md still shows the design before the power-down sequence, the bootstrap turn-off at any input and the extracted switches block. The oxide and forward-bias rows miss at the crossings as they do at the corners. The model's long records (4096-sample spectra, linearity, and the trim yield of 1000 parts) are in doc/model_records.md.

## Commands

You need the sign-off command `signoff`, ngspice with its shared library, Magic, Netgen and KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), the SKY130 kit under `$PDK_ROOT`, and the Python packages numpy, pytest and gdstk. `make plots` also needs matplotlib. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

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
| `make logic` | the trim register's testbench around the model and its reset test, in Icarus |
| `make flow` | the trim register through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners |
| `make model-spectrum`, `make model-linearity`, `make model-trim-yield` | the model's long records, written into doc/model_records.md; outside CI |
| `make plots` | the datasheet curves from the spec folders in PLOT_RUNS (default build/signoff/hawtrak/spec) |

## Trim procedure

trim/hawtrak_trim_search.py is the production procedure that sets a part's trim code, and it is also the `trim` bench of the sign-off configuration. trim/README.md describes it. The code it finds is shifted into the trim register, rtl/hawtrak_trim.sv, whose outputs drive TRIM0..TRIM4.

| Pin | Direction | Function |
|---|---|---|
| SCLK | input | serial clock, rising edge, at most 10 MHz |
| SDATA | input | shifted in at a rising SCLK edge while LOAD is low, bit 4 first |
| LOAD | input | at a rising SCLK edge while high, copies the shift register to TRIM0..TRIM4 |
| RST_N | input | asynchronous, active low; TRIM4..TRIM0 to 10000 (code 16), shift register to 00000 |
| TRIM0..TRIM4 | output | to the macro; they change only at the LOAD edge |

A code is loaded as five SCLK cycles with LOAD low and SDATA equal to bit 4 down to bit 0, then one cycle with LOAD high. SDATA, LOAD and the release of RST_N may change 0 to 60 ns after a rising SCLK edge (drive them at the falling edge), and TRIM0..TRIM4 settle within 80 ns of the LOAD edge (flow/constraint.sdc).

## Model

model/hawtrak.sv is a real-number SystemVerilog model of the macro with the macro's ports. It models the offset and the trim DAC's transfer, the gain error, and the delay, slewing and single-pole settling of each hold, with seeded kT/C and OTA noise that `+noise=1` turns on. Its parameters are read from the file that `+params=FILE` names. The `model` bench (benches/model_bench.py) fits them to the transistors at each corner, writes them, and compares the model's held value with the transistors' on the full-scale step. model/params/ holds the files that the model bench wrote in run C (2026-12-24), one for each corner; the logic bench (`signoff sim signoff/hawtrak.toml logic`) was rerun on the new tt file and gave 0 failures and 0 unknown outputs. The model's long records in doc/model_records.md were made with the earlier files and were not rerun.

## Layout

![Sampler core](doc/sampler_layout.png)

The drawn core is hawtrak_sampler, 251.8 by 81.1 um. The 20 Cs units form a common-centroid checkerboard inside a ring of 28 dummy units, and each half's plates run in their own vertical lanes to buses above and below the array, so the two halves never run side by side. Both bootstrapped switches sit below the array, mirrored about its axis, each with its CB p-well in a deep n-well at VDD and guard rings. The long nfet of each kick inverter (XMKBN) sits in its own tap ring under the kick capacitor that it drives, and the KB load capacitor (XCKB) sits beside it, which keeps KB short. The HC pull-up (XMHCP) has a small n-well of its own in the substrate row, next to the H cascode (XMNHC and XMNH), so HC does not run to the other n-wells.

![Switches block](doc/switches_layout.png)

The switches block, hawtrak_switches, is 369.1 by 55.9 um. Each half holds a flip bootstrap and its 60 um top-plate switch, whose p-well TW is a second hole in the same deep n-well, and the two halves are mirror images about the block's axis. The clock inverters, the output reset gate and the TW pull-down sit between the halves, with the inverters' MIM loads above the routing tracks.

signoff/sampler.toml holds both blocks to DRC in KLayout and Magic, to LVS and to the sampling row, which it simulates on both extracted layouts. signoff/hawtrak.toml simulates both blocks from their extracted layouts in every row of the macro. The extracted wiring is 30 fF on H and 21 fF on G of each input bootstrap, and 44 fF and 38 fF on each flip bootstrap, whose local clock CKL carries 57 fF, 11 fF of it to CKD (read from the netlists that `signoff sim` extracted on 2026-12-24 for the stress runs). The flip bootstraps' slower CKL starts the hold about 1.9 ns later than on the schematic at ss_cold, which the 40 MS/s settling row shows, and the top plates' tenths of a femtofarad to nodes that move with the signal add about 0.015% of gain error for each extracted block (doc/failures.md). layout/sampler.py and layout/switches.py write the GDS, and layout/render.py writes the pictures.

Magic's sky130 extraction gives no well diodes, so neither extracted block carries its p-well, deep n-well or n-well junctions, and the schematics leave them out, with the switches block's wire-load estimates, so that LVS matches. The stress bench checks every MOSFET's source, drain and body junctions. Those well junctions are never forward-biased by construction (TW is at or below VTP, the CB p-wells at or below VDD in a deep n-well at VDD, and each CT n-well at or above VSS), but their capacitance is missing from every simulation.

## Notes

- Time step. The benches that run many periods (function, sfdr, powerup, startup, wake, recovery), the trim and model trials and the hold-phase levels of the stability and noise benches take at most 1 ns a step, where the error control sets the step over most of a period. The power, settling and offset_drift benches keep 100 ps, the model's step response 20 ps for its delay and slew, the bootstrap bench 10 ps for its turn-off timing, and the stress bench 200 ps. A profile on 2026-12-24 (the function deck at tt from a fresh-clone run's folder with 20 warm periods instead of 100, both drawn blocks extracted, ngspice alone) took 176 s at 100 ps (20,623 points), 121 s at 200 ps, 92 s at 500 ps and 83 s at 1 ns (6,941 points), and the nine held levels agreed within 1 uV. Against the same design at 100 ps (the fresh-clone run on fc05bbc), `signoff sim` with 1 ns gave the same printed figures for powerup and startup at tt, 0.0539 against 0.0549 mV of recovery error and 0.0371 against 0.0374 uA in power-down at tt, a held error of 0.1989 against 0.2005 mV and an output common mode of 20.83 against 20.72 mV at ss_cold, and every stability figure within 0.08 mV or 0.01 deg and the same SNR at tt. A trim sample at tt (sample 1) chose the same code with a trimmed offset of 0.1597 against 0.1601 mV, and the model bench at tt gave the parameters of model/params/tt.params to four digits but the gain, whose error moved from -0.0311% to -0.0309%. The stress deck at tt from that run's folder gave the four row figures within 0.13 mV at 200 ps of its 40 and 50 ps steps, and the worst oxide stress of the ramp, parked, power-down and mode-change states 3 to 7 mV lower, with the same devices. An earlier profile (2026-12-23) gave the same held levels within 1 uV at 20 ps as at 100 ps. About two thirds of the time is device evaluation, and the sequencer's 180 transistors are a third of the macro's 514 extracted ones.
- The design's failures and their fixes are kept in doc/failures.md, and the design review's findings in doc/design_review.rst.
- Five planted faults, each a patch in tests/faults/ that sign-off applies to a copy, must be caught: the bias start-up injector left open (startup row), the bias core's power-down tied off so that the core runs in power-down (power_down_current row), the Miller capacitors wired past their nulling resistors (phase_margin row) and the trim register reset to code 0 (logic_bench row) in signoff/hawtrak.toml, and a Cs unit of the P half drawn on the N side's nets in signoff/sampler.toml (lvs).
