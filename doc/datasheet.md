# Hawtrak sample-and-hold datasheet

Hawtrak is a differential track-and-hold for the column outputs of an image sensor. It samples a 1 Vpp differential input at 20 MS/s through bootstrapped switches onto 2 pF capacitors and flips those capacitors around a two-stage OTA, so the held output equals the sampled input without a capacitor-ratio error. It holds 10-bit accuracy into a 1 pF load a side. It is a hard macro on SKY130 with a 5-bit offset trim, a serial trim register and a production procedure that finds each part's code.

## Block diagram

```
            P1 P1E P2                                         TRIM0..TRIM4
               |                                                    |
         hawtrak_switches                                  hawtrak_trimdac <-- hawtrak_trim
         (clock buffers, top-plate and flip switches,          | TRP TRN      (SCLK SDATA
          output reset)                                        |               LOAD RST_N)
  INP --+--[bootstrap]--BOTP--| Cs |--TOPP--> VIN [             ]--+-- OUTP
  INN --+--[bootstrap]--BOTN--| Cs |--TOPN--> VIP [ hawtrak_ota ]--+-- OUTN
         hawtrak_sampler                          ^ CMC   VBCM      |
                                                  hawtrak_cmfb (switched capacitor)
                        hawtrak_bias (constant-gm reference, start-up, VTP)
```

In track (P1) each input is connected to the bottom plate of its sampling capacitor, and the top plates are held at VTP (about 1.0 V) by the early phase P1E. The falling edge of P1E is the sampling instant. In hold (P2) each bottom plate is connected to its own side's output, and the OTA drives the top plates back to their sampled level. A switched-capacitor loop holds the output common mode at VCM, and a current DAC at the OTA's cascode sources cancels the offset.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.7 V to 1.9 V |
| VSS | supply | ground |
| VCM | input | input and output common mode, 0.9 V |
| INP, INN | input | differential input, 1 Vpp full scale about VCM |
| OUTP, OUTN | output | held differential output, for up to 1 pF a side |
| P1, P1E, P2 | input | clock phases, CMOS levels |
| TRIM0..TRIM4 | input | offset trim code, offset binary, TRIM0 is the LSB; driven by the trim register |
| PD | input | power-down, active high, CMOS levels |
| RDY | output | high while the macro runs; low while it is parked |

The characteristics below hold with each input driven from 500 ohm and each output loaded with 1 pF to VCM.

## Clock phases

You must supply three non-overlapping phases. At 20 MS/s the period T is 50 ns.

| Phase | High | Low | Role |
|---|---|---|---|
| P1E | from 0 to T/2 - 2.0 ns | from T/2 - 2.0 ns to T | top plates to VTP; its falling edge is the sampling instant |
| P1 | from 0 to T/2 - 1.5 ns | from T/2 - 1.5 ns to T | input switches on (track), output reset |
| P2 | from T/2 - 0.5 ns to T - 1.0 ns | otherwise | hold; the output is valid at the end of P2 |

The benches use 100 ps edges and drive each phase pin through 100 ohm. The held value is specified at T - 1.0 ns, the falling edge of P2, where the benches read it.

## Power-up, power-down and overload

The macro parks itself whenever it cannot yet hold a sample. A ready detector watches the bias core's current, VTP (through a 200 ns low-pass) and the trim reference, and RDY rises four P1 periods after all three are up. While PD is high or RDY is low, the phases that reach the switches are forced: the input and flip switches are open with their boosted gates discharged, the top plates sit on VTP, stage 1 and the outputs are reset, and the outputs, the bottom plates and the common-mode loop's capacitors are held at their running levels. The park ends only at a rising edge of P1, so the first hold after it is whole. You can run the clocks from the supply ramp on, stop them in either phase or start them late.

With PD high every branch of the macro is off and the supply current is leakage only, even with the clocks running at the pins. Waking from PD takes the same path as power-up. Discard the samples held while RDY is low, and wait for the held offset to settle (see the characteristics) before you trust the offset to 0.1 mV.

An input beyond full scale, up to either rail on one input or both, does not park the macro. The outputs clip near the rails during that hold, and the first in-range sample after it is specified below.

## Trim interface

The trim code is held in hawtrak_trim, a 5-bit register in the chip's logic (rtl/hawtrak_trim.sv) whose outputs drive TRIM0..TRIM4. You load it serially, and its outputs change only when you strobe LOAD.

| Pin | Direction | Description |
|---|---|---|
| SCLK | input | serial clock, at most 10 MHz, rising edge active |
| SDATA | input | serial data, MSB (bit 4) first |
| LOAD | input | at a rising SCLK edge with LOAD high, the shifted code is copied to TRIM0..TRIM4; no shift happens in that cycle |
| RST_N | input | active-low asynchronous reset; sets TRIM4..TRIM0 to 10000 (code 16) and clears the shift register |
| TRIM0..TRIM4 | output | to the macro's trim pins |

| Timing | Value |
|---|---|
| SCLK frequency | at most 10 MHz |
| SDATA, LOAD and the release of RST_N | change 0 to 60 ns after a rising SCLK edge (drive them at the falling edge) |
| TRIM0..TRIM4 settled | within 80 ns of the rising SCLK edge that takes LOAD |

To load code D you send five SCLK cycles with LOAD low and SDATA equal to bit 4, 3, 2, 1 and 0 of D, then one SCLK cycle with LOAD high. After reset the code is 16, which sits half a step from the DAC midpoint.

## Electrical characteristics

Each figure is the least, typical and greatest value over the four corners of the specification (tt at 1.8 V and 27 C, ss_hot at 1.7 V and 85 C, ss_cold at 1.7 V and 0 C, ff_cold at 1.9 V and 0 C) and, for the trim rows, over 10 mismatch samples at each of tt, ss_hot and ff_cold. Typical is the tt value, or the median of the tt samples. Every figure is from run C, with both drawn blocks (the sampler and the switches block) simulated from their extracted layouts and every other block on its schematic.

| Parameter | Min | Typ | Max | Limit |
|---|---|---|---|---|
| Held error over a full-scale staircase, offset removed | 0.159 mV | 0.159 mV | 0.411 mV | at most 1 mV |
| SFDR, 63/128 fs tone, 1 Vpp, 128 samples | 86.9 dB | 90.8 dB | 98.3 dB | at least 60 dB |
| Sampler alone, SFDR on the bottom plates | 88.2 dB | 91.5 dB | 100.8 dB | at least 66 dB |
| Settling error at the end of hold, 1 V step, 20 MS/s | 0.016 % | 0.016 % | 0.049 % | at most 0.1 % |
| Settling error at 40 MS/s (stretch) | 0.13 % | 0.40 % | 6.33 % | at most 0.1 % (missed, stretch) |
| Offset after trim, worst of 0 C, 85 C, 1.7 V and 1.9 V | 0.064 mV | 0.25 mV | 0.53 mV | at most 1 mV |
| Trim range, smaller half-range at the input | 15.95 mV | 17.32 mV | 18.46 mV | at least 15 mV |
| Differential loop phase margin | 83.4 deg | 85.3 deg | 89.8 deg | at least 55 deg |
| Common-mode loop phase margin | 110.1 deg | 111.7 deg | 113.0 deg | at least 55 deg |
| Bias start-up from the zero-current state | 0.38 us | 0.38 us | 1.36 us | at most 5 us |
| SNR at 85 C, .noise estimate plus sampled kT/C | 66.14 dB | 66.34 dB | 66.47 dB | at least 66 dB |
| Supply power, 1.8 V, 20 MS/s, tt | | 4.43 mW | | at most 4.5 mW |
| Supply current in power-down, clocks running, tt | | 0.037 uA | | at most 1 uA |
| RDY high after the supply ramp | 0.95 us | 1.15 us | 1.65 us | at most 5 us |
| Held offset within 0.1 mV after the ramp | 0.75 us | 1.15 us | 1.65 us | at most 5 us |
| Held offset within 0.1 mV after PD falls | 0.90 us | 1.30 us | 1.75 us | at most 5 us |
| First in-range sample after an overload, against the same sample without it | 0.055 mV | 0.055 mV | 0.335 mV | at most 0.25 mV (missed at ss_hot and ff_cold) |
| Bootstrap turn-off before the other phase's switch, inputs 30 mV from either rail | 0.37 ns | 0.58 ns | 0.66 ns | at least 0.3 ns |
| Oxide and drain-source margin, every state | -228 mV | -227 mV | -184 mV | at least 0 mV (missed) |
| Reverse junction margin, every state | 353 mV | 410 mV | 475 mV | at least 0 mV |
| Model against transistors, full-scale step | 0.0038 mV | 0.0083 mV | 0.082 mV | at most 0.5 mV |
| Failed checks of the logic testbench | | 0 | | 0 |
| Unknown outputs after reset | | 0 | | 0 |
| Setup slack, slow and fast corners, 5% derate | | 37.2 ns (slow) | | at least 0 ns |
| Hold slack, slow and fast corners, 5% derate | | 0.142 ns (fast) | | at least 0 ns |
| Violations left by the router | | 0 | | 0 |

The project's own rows: the output common mode stays within 20.7 mV of VCM (7.0 mV at tt; limit 20 mV, missed at ss_cold and listed in signoff/pending), the output common mode settles within 5 mV by 1.85 us after the ramp and by 1.90 us from uncharged CMFB capacitors or either rail (limit 5 us), the stage 1 common-mode loop and the trim reference loop have at least 94.0 and 65.5 deg of margin (limit 55 deg), the trim reference node RT stays within 1.5 mV of VCM (limit 5 mV), the OTA tail keeps at least 62 mV above Vdsat in hold (limit 50 mV), and the trim step at the input is within 2.15% of the top-plate step times 1/beta (limit 5%). The largest forward bias of any junction is 696 mV at ss_cold in the supply ramp and 397 mV at ff_cold outside it, in an overload, against the project's 300 mV rows, which are missed and listed. At the ss_low_rc crossing (ss devices, low resistance and capacitance, 0 C, 1.7 V) the output common mode reached 22.9 mV on the design before this revision, which is listed too; the crossings were not rerun on this revision.

| Run | What was run |
|---|---|
| T | `signoff sim signoff/hawtrak.toml trim --corner C` at tt, ss_hot and ff_cold (2026-12-23) on the design before this revision, extracted sampler; the model's trim yield below is drawn from its spread |
| C | `bash .ci/run` on a fresh clone of commit bfe5547 (2026-12-24): the whole `signoff run` of signoff/hawtrak.toml, with both drawn blocks extracted in every row, and of signoff/sampler.toml; SIGNOFF OPEN for the macro, every failing row listed in signoff/pending, and SIGNOFF PASS for the sampler configuration |

The oxide margin is still negative, by 0.18 to 0.23 V. The start-up overstress is gone, because the macro is parked until RDY, and what is left comes from local clocks of the bootstraps kicked past the rails (the CKD pull-up XMDP while running and in overloads, the kick inverter's pull-up XMKBP in overloads), from the ready counter's flip-flops and the park delay inverter in power-down and mode changes, and from the top-plate switch at ss_cold. The stress bench's log names the worst device of each state (supply ramp, parked, running, overload, power-down, mode change) and doc/failures.md gives the attempts made.

## Typical curves

![Held error over the staircase](datasheet_held_error.png)

The held error over the nine-level staircase of the function bench, after the zero-input offset is removed, at each corner (run C).

![Spectrum of the sfdr record](datasheet_sfdr_spectrum.png)

The spectrum of the 128 held samples of a 63/128 fs tone at ss_hot, the worst corner (run C). The transistors carry no noise in transient, so the floor is the circuit's own distortion and settling.

![Step response and settling](datasheet_settling.png)

The settling bench's -0.5, +0.5 and -0.5 V steps at tt, and the error of the +0.5 V hold against its end value (run C). The dashed line is 0.1 % of the step.

![Offset against trim code](datasheet_trim_offset.png)

The offsets that the trim procedure measured at 27 C and 1.8 V for 10 mismatch samples at tt (run C). The shaded band is the 1 mV limit.

## Trim procedure

Each part is trimmed once in production. With both inputs tied to VCM through their source resistors and the clock running at 20 MS/s, the held output is the offset referred to the input, because the macro has unity gain. trim/hawtrak_trim_search.py measures the offset at codes 0, 31, 15 and 16, predicts the code that brings it nearest zero from the line through codes 0 and 31, and then measures that code and its neighbours, moving at most four times. It keeps the measured code with the smallest offset. You then load that code into the register as described under Trim interface. trim/README.md describes the procedure and its failure cases.

The code is searched at 27 C and 1.8 V. Run C held the chosen codes within 0.53 mV of zero at 0 C, 85 C, 1.7 V and 1.9 V. On the model, the procedure trimmed 1000 parts drawn from the spread of run T at each of tt, ss_hot and ff_cold with a yield of 100%, and the worst offset at the five conditions was 0.72 mV (ff_cold, 1.7 V). doc/model_records.md gives that record.

## Model

model/hawtrak.sv is a real-number SystemVerilog model of the macro for system simulation. Its ports are the macro's, with real-valued analog pins, PD and RDY among them: RDY rises a set number of P1 rising edges (four) after the supply is up with PD low, and while the model is parked it holds its outputs at VCM. It models the offset with the trim DAC's transfer, the finite loop gain, the delay, slewing and single-pole settling of each hold, and seeded kT/C and OTA noise that you can turn off. It reads its parameters from a file. model/params/ holds one for each corner, fitted to the transistors, with both drawn blocks extracted, and written by the model bench of run C (2026-12-24) at that corner; the table gives those files.

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Offset at the DAC midpoint (offset_mid_v) | 0.164 mV | 0.109 mV | 0.105 mV | 0.243 mV |
| Trim step (trim_step_v) | -1.106 mV | -1.119 mV | -1.141 mV | -1.104 mV |
| Gain error (gain - 1) | -0.0311 % | -0.0826 % | -0.0371 % | -0.0349 % |
| Delay from P2 (delay_s) | 1.97 ns | 4.41 ns | 4.97 ns | 1.28 ns |
| Slew rate (slew_v_per_s) | 104 V/us | 100 V/us | 86 V/us | 132 V/us |
| Settling time constant (tau_s) | 0.69 ns | 1.07 ns | 1.09 ns | 0.42 ns |
| OTA hold noise, rms (ota_noise_v) | 135 uV | 152 uV | 127 uV | 125 uV |
| Sampled kT/C, rms (ktc_noise_v) | 71 uV | 72 uV | 63 uV | 74 uV |

The parameters are those of the nominal part, without mismatch. On 4096-sample records with its noise on, made with the earlier files of 2026-12-23 and not rerun with these, the model gives an SNDR of 66.5 to 68.0 dB over the corners. It carries no distortion, so use the transistor figures above for SFDR. doc/model_records.md gives the long records made with it, and what the model leaves out.

## Layout

![Drawn blocks](datasheet_layout.png)

The sampler core (251.8 by 81.1 um) holds both bootstrapped switches and the sampling capacitors, ten 200 fF MIM units a side in a common-centroid array inside a ring of dummies, with both switches mirrored about the array's axis. The switches block (369.1 by 55.9 um) holds the flip bootstraps, the top-plate switches, the clock buffers and the output reset, also mirrored about its axis. The OTA, the common-mode loop, the bias and the trim DAC are delivered as schematics. The register is hardened separately by the kit's stock OpenROAD flow (flow/).

The pictures on this page are drawn by doc/plots.py from the run folders named above (`make plots`).
