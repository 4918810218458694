# Design failures

Each entry is a failure met while the first-cut macro was brought up, with its cause and its fix. Figures are from signoff benches on the schematic at the corner named.

## Transient stopped at the start of the supply ramp
The function bench stopped with "timestep too small" at about 10 ns into the ramp. The kit's parasitic well diodes (pw2dn, ps2dn) scale their area in square metres and their perimeter in metres, so `area=30` described a 30 m² junction. Removing the diodes let the ramp run. Fix: every well diode gives its area in m² and its perimeter in m (`spice/hawtrak_bootstrap.spice`, `spice/hawtrak_switches.spice`).

## Benches started with floating plates
The operating point of the settling deck was taken with every clock low, so the top and bottom plates floated and the top plates started at 1.6 V. VTP took several microseconds to recover, and the first steps missed by 4.7%. Fix: the bench clocks (`benches/clocks.inc`) hold P1E and P1 high from t = 0, so the operating point is taken in track with every plate driven.

## Held value remembered the previous sample
The settling bench at tt gave 0.197% with 4 or 16 warm-up periods, and 0.103% at 10 MS/s, so the error was not a warm-up effect. In track the OTA is open loop with both inputs at VTP, and its output stage overpowered the output reset switch, so each hold started from about -0.35 V differential instead of zero. At the start of hold a top plate was then pushed 0.4 V below VTP, which forward-biased the top-plate switch's junction to its VTP p-well and lost charge. Fix: a stage 1 reset switch (XMXR, Q1) in the OTA, so the OTA drives no differential current into the reset switch. The settling error fell to 0.0058%.

## Stability deck without a differential DC loop
The first hold-phase AC circuit tied the top plates to fixed levels through 1 GH inductors. That opened the differential loop at DC, so the operating point depended on the OTA's offset times its open-loop gain, and the outputs sat 96 mV (then 819 mV, after an unrelated change) from their transient levels. Fix: the top plates follow the bottom plates' difference through controlled sources behind the inductors (their charge law), and CMC follows the switched-capacitor law. The outputs then sit within 2 mV of the transient. The laws are held off during the reference transient in the same deck, where the inductor loop stopped the time step.

## Trim step a third of its target
The trim bench at tt (10 samples) gave a step of 0.33 to 0.38 mV and a range of 5.1 to 5.9 mV against 0.98 to 1.10 mV and 15 mV. The unit resistor had been set for an input pair at lower gm. Fix: XRU shortened from 120 um to 40 um, about three times the unit current. The step then rose only 2.78 times, since the resistor's end resistance does not scale, and 12 of 30 samples at tt, ss_hot and ff_cold fell below the 15 mV range (worst 14.25 mV). Fix: XRU 37 um, from the measured step.

## Trim reference loop margin
The reference loop of the trim DAC showed 1.2 dB of closed-loop peaking at tt, 52 degrees as a two-pole loop, against the project's 55-degree row. Fix: 1 pF of MIM on the amplifier output (GR) instead of 0.2 pF. The peaking disappeared, which as a two-pole loop means at least 65.5 degrees.

## Output common mode off by 50 to 240 mV
The function bench at tt held the output common mode 52 mV below VCM. The switched-capacitor CMFB forces CMC - VBCM to equal the output common mode less VCM, so any mismatch between the stage 2 nfets' current and what their pfet loads carry at VBCM shows up one for one at the output. VBCM first came from a bias replica, while the stage 2 current followed the stage 1 output level set by the tail sense halves. Fix: VBCM now comes from a replica of stage 2 inside the OTA (XM9RA/B with XM11R), driven by both stage 1 outputs. At replica width 3 um the common mode sat 110 mV low at tt because XM9 runs at a higher Vds than its replica, so the replica is 4 um, which holds tt within 16 mV.

At ss_cold the common mode then drifted 0.2 V high during the hold and moved with the held level. The refresh switches on the output side were lvt nfets, which open above about 1 V at ss_cold and 1.7 V, so the refresh capacitors never reached the outputs. Fix: lvt transmission gates (pfet_01v8_lvt has |Vth| near 0.5 V at ss_cold, against 0.85 V for pfet_01v8). ss_cold still sits 60 to 110 mV high, which the function bench prints as out_cm_mv.

## Bias stuck in a low state at ss_cold
After the supply ramp at ss_cold, VBN settled at 0.61 V instead of 0.84 V, VTP at 0.49 V, and the OTA tail at 0 V, so the function bench held nothing (505 mV error). The start-up sensing nfet (w = 2 um) was too weak at VBN = 0.61 V to pull SU down against its pfet pull-up, so the injector stayed on, and being strong it held VBP at VBN. Fix: the sensing nfet is 8 um wide, the injector 0.42/2 um, and the pull-up 0.42/12 um. A pfet_01v8 of 20 um length has a model bin that fails its parameter check at ss (Pclm negative), so 12 um is used. The bias alone now starts at tt, ss 0 C, ss 85 C and ff 0 C.

## Output reset overpowered at ss_cold
At ss_cold the outputs still differed by 0.4 V at the end of track. The stage 1 reset (2 um) left 11 mV between X1A and X1B, which stage 2 multiplied, and the lvt nfet output reset is nearly off at an output common mode near 1.1 V. Fix: stage 1 reset 4 um and an lvt transmission gate for the output reset.

## Held error of 5 mV at ss_hot
The function bench at ss_hot held -0.4950 V for -0.5 V. The hold settled well before its end, but the top plates differed by 3.3 mV at the sampling instant. With VTP near 1.07 V only about 0.6 V of gate drive is left for the top-plate switches, and at 10 um their Ron was near 1.7 kohm, so the track time constant was about 4.6 ns against 23 ns of track. Fix: 60 um top-plate switches and a larger P1E driver. The held error at ss_hot fell to 0.19 mV.

## Noise
The noise bench at tt, 85 C, gave SNR 63.8 dB against 66 dB with Cc = 1.2 pF: OTA output noise 4.6e-8 V² and kT/C 6.0e-9 V². The output noise density stayed flat at about 5e-17 V²/Hz out to 500 MHz, beyond the loop's 255 MHz unity gain, and the 1 GHz integration limit counts all of it.

Attempt 1: Cc 1.2 pF to 1.8 pF with the stage 1 current raised by 1.5 times (GBW kept), and the stage 2 pfet loads at a quarter of their W/L to halve their gm. SNR rose to 64.7 dB, but the pfet loads then needed 1.6 V of Vsg (VBCM at 0.2 V), which leaves no headroom at 1.7 V, so the loads went back to W/L = 30.

A per-device breakdown (ngspice .noise with a points-per-summary value) then showed the noise split between the input pair (36%), the stage 2 nfets (25%) and the nulling resistors (20%). The last two behave like kT/C terms, so more transconductance does not lower them.

Attempt 2: stage 2 at 1.5 times its current and the nulling resistors from 612 ohm to about 250 ohm. SNR 65.2 dB at tt.

Attempt 3: Cc raised to 3.4 pF a side, with the stage 1 current raised by 4/3 to keep the loop bandwidth. SNR 66.3 dB at tt, 66.1 dB at ff_cold and 66.5 dB at ss_hot and ss_cold, all at 85 C. The margin is small, and the row passes.

## CMFB refresh stuck at ss_cold
With the larger OTA, the function bench at ss_cold gave 56 mV of held error and an output common mode 0.37 V high. The refresh capacitors' VCM-side switch, a 0.42 um lvt nfet, is nearly off when it passes 0.9 V at ss_cold, so the refresh plate stayed near 1.2 V through track. Fix: lvt transmission gates on the VCM side too. The held error at ss_cold fell to 0.05 mV.

## Oxide stress in the bootstrap
The stress bench put 2.04 V across XMNH (the pull-down of H, gate CK) at the start of track at ss_cold, because H still rides on the boosted CT while CK is low. Attempt 1: a cascode (XMNHC, gate VDD) over XMNH. That device's stress fell below VDD, and its body was moved to VSS after its gate-to-body stress showed 2.06 V when CB dipped below ground. The worst stress is now the gate discharge cascode XMNC, 2.04 V from drain to source at the start of hold: G rides at VIN + 0.9 VDD, up to 2.7 V, while a cascode with its gate at VDD holds its source only near VDD - Vth, so the two-device discharge to ground cannot keep every Vds below VDD for inputs above about VDD - Vth. The fix is to discharge G into the capacitor's bottom plate, which sits at the input in track, and that part of the bootstrap is still to be redesigned. The oxide_stress row stays open with -335 mV at ss_cold.

## Junction forward bias
The stress bench shows up to 0.72 V of forward bias (ff_cold). During the supply ramp the boost capacitor's n-well (CT, the body of the precharge pfet) lags VDD until that pfet turns on, near 1 V of supply. Holding every phase low during the ramp (bench clocks with tracking = 0), so the capacitors precharge as in the chip, lowered it from 1.03 V to 0.62 V at ss_cold. At the start of each hold a top plate still dips up to 0.43 V below its VTP p-well. The project's 300 mV row stays open.

## Trimmed offset drifts at 85 C in the ff corner
With the noise redesign, gm1 rose and the trim step fell to 0.82 to 0.95 mV, so the range fell to 12.7 mV (full sign-off run, 30 samples at l = 37 um). Fix: XRU 29 um, aimed 5% above the 15 mV row from the measured step. The trim bench then gave a range of 15.8 mV or more at tt, ss_hot and ff_cold.

The trimmed offset still reaches 1.83 mV at ff_cold (3 of 10 samples, trim bench). In those samples the offset at the chosen code moves by about 1.3 mV between 27 C and 85 C. The same sample run with 10 clock periods a trial instead of 4 gave -1.35 mV against -1.37 mV at 85 C, so the drift is real and not a settling artefact. Its cause is not found yet. The input pair runs in weak inversion (gm/ID near 19) while the pfet loads are in strong inversion, so the share of the load mismatch in the input-referred offset changes with temperature, which is the first suspect. The row stays open.

## Bootstrap gate discharge redesigned
The first cut discharged the boosted gate through a two-nfet cascode to VSS, which put 2.0 V across the cascode at each hold start. The new cell discharges the gate into the boost capacitor's bottom plate CB, so a discharge device sees at most the stored boost. The boost path is opened first by a kick on H from CKB through a small MIM. The main switch's p-well is CB itself, at IN in track and VSS in hold. This draft was read before it was simulated, and the reading found two faults, both confirmed by the bootstrap bench:

- H stayed boosted at the start of hold. XMNB pulled CB to VSS in 0.2 ns and the weak XMPH (0.42/1) could not bring H down with CT, so XMGD, XMNHG, XMPS and XMPH saw 2.2 V (ss_cold, macro stress bench) and the XMPH drain junction was forward-biased by 0.5 to 0.66 V. Fix: XMNB 0.84 um with a 200 fF MIM on CB, so CB falls at about 1 V/ns, and XMPH 1.26/0.15 so H follows CT.
- H lagged CB at the start of track, because only the weak keeper XMNHG pulled it up behind CB. XMPS saw 2.1 to 2.2 V from gate to drain and XMNHG's drain junction was forward-biased by up to 0.55 V. Fix: a cascoded pull-down of H to CB on a local inverted clock, and a 0.42 um XMNI so that CB rises slowly enough for H to keep up.

Two further faults were met on the way. The kick on H dragged CB and G below ground at the start of track, with XMNB already off, so a delayed local pull-down (XMNBD) now holds CB for about 0.5 ns and 1.8 kohm in series with the kick capacitor slows it. With the input near 0 V during start-up, a smaller kick could not open XMPS and the switch stayed on, so the kick capacitor is 5.5 um a side.

The oxide row is still missed by the bootstrap at the start of track: G dips 40 to 47 mV below ground, which puts 1.74 to 1.94 V across XMPT from gate to source (macro stress bench, every corner). The row is listed in signoff/pending.

## Top plates against their switches' p-well
The top-plate switches' p-well was tied to VTP, and at each hold start a top plate fell up to 0.43 V below it (stress bench, ff_cold). The p-well TW is now switched to VTP only while the switches are on, and to VSS otherwise. The first pull-down, gated by P1ED alone, overlapped the VTP switch at each P1E edge and shorted VTP, so the pull-down is now two nfets in series gated by P1ED and E inverted. The top plates no longer appear among the forward-biased junctions in operation. During start-up, while the OTA is still off, a top plate reaches 383 mV (ss_cold).

## Stress bench ended before the macro started
The 300 ns stress bench ended before the bias and the OTA had started, with VTP near 0.45 V and the outputs near ground, so its top plates sat at -0.4 V. The bench now runs 16 periods after the ramp, then the tone and a full-scale differential step during a hold.

## Output common mode off by 33 to 80 mV
The VBCM replica's nfets were 6 um at L 0.3 um, another model bin than stage 2's 45 um devices, and its diode load put the nfet at about 0.3 V of Vds and the pfet at 1.4 V, where stage 2 runs near 0.9 V on both. The replica's error moved with the corner, and the CMFB passes it one for one to the output. Fix: the replica drain is held near the output level by an lvt follower into VBCM, the replica nfets are 7.5 um, 1 pF on the replica drain sets its loop's dominant pole, and the replica load is 2% narrower than its ratio. The function bench gives -15.8 to +15.3 mV. The 114 mV seen at ss_cold was mostly a start-up tail: the trim DAC's reference amplifier slews GR down from VDD at about 1 V/us, so the DAC current appears only after about 1.5 us. The function bench now waits 5 us after the ramp.

## Trimmed offset drifted at 85 C in the ff corner
A contributor bench (benches/offset_drift.sp) shifts one device of each matched pair by its own 1 sigma pair difference at 27 C and 85 C. At ff the nfet cascodes' share grew from -108 to -241 uV per sigma. The input pair kept only about 60 mV beyond Vdsat (tail 0.455 V, TRP 0.646 V), so its output conductance turned cascode mismatch into an offset that moved with temperature, and the +80 mV output common-mode error raised the top plates in hold and squeezed the pair further. With the common mode mended, the cascode term is -30 uV per sigma and the trim bench at ff_cold gives 0.13 to 0.48 mV of trimmed offset over 10 samples. A lower VTP cut the cascode term further, but it took the tail headroom to 30 mV at ss_hot and was reverted.

## Stage 1 common-mode loop had no probe point
The tail-sense halves' gates sat straight on the stage 1 outputs, so the loop had no series element to break. The gate lines are now short met1 resistors (about 4.9 ohm), and the stability bench injects across them for the Middlebrook loop gain.

## Gain at the hot end
The function bench at ff and 85 C held 1.09 mV of error at 1.9 V and 0.99 mV at 1.7 V, growing with the level. After the common-mode fix, the longer warm-up and the new switches it holds 0.25 and 0.20 mV. These landed together, and the loop gain at 85 C was not run on its own, so the share of each is not known.

## Layout: coupling between the two halves
The first Cs routing ran metal strips over the units, so each unit lay under the other side's strip, and extraction gave 103 fF from TOPP to TOPN and 89 fF from BOTP to BOTN, which would lower beta. The routing now runs in vertical lanes that never pass side by side, with each side's buses above or below the array, and the couplings are 14 and 12 fF. Magic split a via3 on capm wherever a via4 overlapped it and reported a MiM contact under 0.32 um, so no via4 sits over a capacitor. Adjacent tap rings overlapped and some contact centres were off the 5 nm grid, so rings are now placed by their outer edge 0.7 um apart and every centre is snapped.

## Gain error from the extracted sampler
With the drawn sampler extracted, the settling bench at ss_hot gave 0.17% against 0.1%, a gain shortfall that grew with the level (the schematic gave 0.016%). The main switch's p-well is CB, and XMNI, then 0.42 um, still charged CB, the boost capacitor and the ballast from the input at the sampling instant, so the input sagged by about 0.9 mV through its 500 ohm source (1.149 V for 1.15 V). Until CB reaches the input, the main switch also has a raised threshold from its own body, and it conducted only about 5 ns into track. Fix: XMNI at the boost branch width (3 um in the sampler), which brings CB to the input early in track. The settling bench on the extracted sampler then gives 0.019% at ss_hot and 0.0075% at ss_cold, and the bootstrap bench's stress figures stay within 2 mV of their values with the narrow device.

The same device set the sfdr row's margin. With the narrow XMNI and the sampler extracted, the sfdr bench gave 60.6 dB at ss_hot, while the sampling bench gave 86.6 dB for the extracted sampler alone, so the margin was spent in the hold path: the flip switches use the same cell, and their CB charged from the OTA outputs through the narrow device at each hold start. With XMNI at the branch width in both uses the sfdr bench gives 74.1 dB at ss_hot on the extracted sampler.

## Sampling bench with floating plates in hold
The first sampling bench left the flip open and the top plates floating in hold, so each track started with both plates far from their levels, and the sampler alone gave 31 to 35 dB. The bench now holds the plates with an ideal hold amplifier in the OTA's place and the macro's flip switches, as in the macro, and the extracted sampler gives 86.6 dB at ss_hot.

## Stability deck stopped at ss_cold on the extracted sampler
The stability deck's transient reference stopped at t = 0 with "timestep too small" at ss_cold once the sampler was extracted. The input switches of its hold-phase circuit have a constant clock, and with a constant CKB the bootstrap has two operating points; the operating point put their gates at 1.2 V with H low, a half-open switch. Fix: the deck starts those switches in their off state with .ic (gate and CB at 0, H and CT at VDD). The stability bench at ss_cold then gives 89.1 deg of differential margin. At ff_cold the same reference still stops at t = 0, at a node of the hold-phase circuit's VBCM replica, with or without that .ic and with gear integration; its cause is not found. The error voids the whole ff_cold run, so every stability row is listed in signoff/pending.
Later fix: the transient reference does not need the hold-phase circuit at all, which only takes its levels afterwards, yet that circuit was powered through it with its switches frozen in their hold state. The hold-phase circuit now has its own supply and common mode (VDDH, VCMH), held at 0 V through the transient and raised to VDD and VCM with the levels; the .ic went with it. `signoff sim signoff/hawtrak.toml stability --corner C` then met every stability row at tt, ss_hot, ss_cold and ff_cold (differential margin 83.0 deg at ff_cold, 84.9 to 89.1 deg elsewhere), on the extracted sampler, and noise met snr at ff_cold and ss_cold.

## Input switch latched half on at the first hold
The stress bench at ff_cold showed H of the negative input switch 0.48 V below ground at the second track start, so XMNHC saw 2.38 V from gate to source. The cause was one hold earlier. At the first hold after the clocks started, with that input near 0.5 V and falling, the switch never turned off: G stayed near 1.45 V with H at CB, and the held sample was taken through a half-open switch. At each hold start XMNB pulls CB down at once, and XMNHG, still on while G is high, drained the kick on H into the falling CB. XMPS then stayed on, so XMGD had to discharge the whole boost capacitor, and H fell below XMGD's threshold before G did. Fix: XMNHG returns to IN instead of CB. In track CB sits at IN, so H still follows the input, but at the start of hold the kick on H is no longer drained. At ff_cold the gate now falls to 0.18 V within 1.5 ns on both sides and H stays at or above 0.18 V. At ss_cold H also lags CB less in track (0.25 V against 0.28 V), because IN moves ahead of CB. The macro's oxide margin at ff_cold went from -479 mV to -272 mV, and the rest of it comes from the start-up transient. These figures come from the stress deck of the previous fresh-clone run, rerun with the changed bootstrap on the extracted sampler and the schematic switches.

A trial with XMNHG returned to CB through a pfet gated by CKB also removed the latch. It made H lag CB by up to 0.43 V in track at ss_cold, because that pfet is weak with its source near 0.9 V and its body at VDD.

## Precharge pfet made lvt for the supply ramp
During the supply ramp each boost capacitor's top plate CT, which is also the n-well of the precharge pfet XMPT and of XMPS and XMPH, lags VDD until XMPT turns on, and the source junction of XMPT is forward-biased meanwhile. This was the third attempt on that window, after the bench clocks that hold every phase low during the ramp and the switched top-plate p-well. XMPT was made a pfet_01v8_lvt of 3/0.35 um (the lvt pfet has no model below 0.35 um), which turns on at a lower supply. In the stress deck of the previous fresh-clone run, rerun on the changed cells, the ramp window went from 639 mV to 383 mV at ss_cold and from 521 mV to 372 mV at ff_cold. The next fresh-clone run then missed two rows that had been met. The sampling row gave 20.5 dB at ff_cold, with its worst spur in bin 1 because the held samples drifted over the record, and one trim sample at ss_hot held 2.0 mV, because its offset at a fixed code moved by 1.3 mV between trials. With XMPT back to a 1.5/0.15 um pfet_01v8, the same runs gave 101.4 dB and at most 0.58 mV, so the lvt device was reverted, and the ramp window is back at 650 mV (ss_cold). A MOSFET cannot hold a floating well within 300 mV of a supply that is still below its threshold, so meeting this window would take a capacitor from CT to VDD, which costs boost in track.

## Stress post script ran out of memory
Four stress runs of the macro at once ended with their post scripts killed (exit -9). The script split the 1.6 GB ASCII raw file into a list of Python strings, which took several gigabytes for each run. It now reads the header line by line and parses the values with numpy in one pass, which peaks at 3.3 GB and takes 25 s a run.

## Drawn switches block: flip bootstraps stay on at start-up
With the switches block simulated from its extracted layout, both flip bootstraps stayed on through their hold from the first clock period to at least 800 ns at ss_cold, while the outputs sat near ground during start-up. H was held near the output by XMNHG, G stayed 1.4 V above it, and at each following track start H was kicked 0.5 V below ground (oxide margin -511 mV, forward bias 546 mV at ss_cold, stress bench). On the schematic the same switches turned off at every hold. The drawing routes every net of a bootstrap to its own track across the whole cell, which puts 40 fF of wiring on H and 39 fF on G, against estimates of 2 fF and 6 fF. The kick on H then reaches only about 55% of VDD, and XMGD has more charge to move off G before XMNHG has drained H. A kick capacitor of 8 um a side, in place of 5.5 um, did not help (oxide margin -608 mV at ss_cold). The macro's rows therefore simulate the switches from their schematic, and signoff/sampler.toml simulates them extracted. The drawing should route H and G locally inside each bootstrap.

## Start-up: CMC below ground
After the input switch latch was mended, the worst oxide and forward-bias figures at ss_cold come from start-up. The OTA's stage 1 stays off until VTP comes up, about 650 ns after the ramp, because XMP3's 29 uA must recharge the top plates at every track. With stage 1 off, the outputs and VBCM fall to ground, and the CMFB's refresh capacitors, charged to VBCM, push CMC up to 0.4 V below ground as they correct the low outputs. The CMFB's refresh switches then see 2.10 V from gate to drain and their junctions 461 mV of forward bias (stress bench, ss_cold). A first attempt raised the VTP branch current with a wider XMP3 and XMN3 and a shorter XRT, which keeps VTP's level. Twice the current gave -329 mV and 408 mV, and four times gave -272 mV and 386 mV (the stress deck of `signoff sim ... stress --corner ss_cold`, rerun on the changed bias cell). Four times costs about 157 uW at 1.8 V, which leaves 0.12 mW of the power row, and neither meets a row, so the bias is unchanged. The start-up transient itself has to be shortened, or the CMFB held at its operating point until stage 1 runs.

## Trim reference loop margin at a crossing
At the ss_low_rc crossing (ss devices, low res and cap, 0 C, 1.7 V) the trim DAC's reference loop shows 4.3 dB of closed-loop peaking, about 35 deg of margin against the 55 deg row, while every corner of the locked limits shows no peaking (`make crossings`, stability bench). The loop's second stage, the reference units into RU, has a gain near VCM/(n UT) whatever the resistor corner, so the loop's unity gain is set by the amplifier's gm over the gate capacitance on GR. 1 pF more on GR raised the margin only from 28 to 32 deg in an earlier run, so it was not kept. The case is not mended and is listed in signoff/pending.

## Model fit missed the hold response at ss_cold
The first model bench run at ss_cold stopped with a fitted hold response 39 mV rms off the waveform. At the ss corners the output reset in P1 does not reach zero, so the hold after -0.5 V starts from -107 mV (ss_hot) and -160 mV (ss_cold) at the P2 edge, against about -4 mV at tt, while the model starts every hold from zero. Fix: the misfit is taken only after the fitted start of the response, and the fitted delay (2.3 and 3.3 ns at the ss corners) absorbs the climb from that residue. The same residue leaves a memory of about 1.5e-4 of the previous held value at ss_hot, which the model does not carry, and it is most of the 0.157 mV held error there (`signoff sim ... model --corner ss_hot`).

## Trim register testbench never reset
The first register testbench declared RST_N low from the start, so no falling edge reached the asynchronous reset and every output stayed unknown. Fix: RST_N starts unknown and is driven low at time 0, as a supply-up reset would do.

## Register inputs timed at the wrong edge
The first constraints let SDATA, LOAD and RST_N change only up to 20 ns after the rising SCLK edge, but the procedure and the testbench change them at the falling edge, 50 ns in at 10 MHz. Fix: the input delays cover 0 to 60 ns after the rising edge, and the setup slack is still 37 ns at the slow corner.

## Trim reference loop out of gain at low resistance
The 35 deg that the stability bench read at the ss_low_rc crossing came from closed-loop peaking, which the bench converts to a margin as if the loop were a two-pole loop with high gain. A loop-gain deck of the reference loop alone, broken at XMA1's gate, showed instead 103 deg of margin and only 11 dB of loop gain at ss_low_rc (18 dB at ss_cold, 38 dB at tt), with RT 57 mV below VCM, so the unit current was 6% low there. The units need 1.3 to 1.5 V of source-gate voltage at 1.7 V, which puts GR at 0.18 V, where XMA2 leaves saturation. Fix: the 47 unit pfets are pfet_01v8_lvt of the same size, which lifts GR to 0.55 V at ss_low_rc and 0.62 V at ss_cold, gives 50 to 53 dB of loop gain at every corner and holds RT within 2 mV of VCM. The stability bench now prints that error (ref_error_mv, project row reference_loop_accuracy, 5 mV): 56.7 mV before and 0.20 mV after at ss_low_rc, where the peaking is gone. The change raised the step at ss_hot by about 1% (trim bench, 10 samples: range 15.49 mV, trimmed offset 0.58 mV) and shortened the offset settling after the ramp at ss_cold from 1.90 to 1.50 us, because GR has less far to slew.

## Drawn flip bootstraps still latch with local straps
A second drawing of the switches block moved the top-plate switch into its own deep n-well outside the bootstrap's span and strapped H, G and the local clocks on met3 and met4 above their devices, which cut the extracted wiring on H from 40.1 to 12.2 fF and on G from 38.9 to 10.4 fF. signoff/sampler.toml passed on it (sampling 89.9 to 101.6 dB). Simulated extracted in the macro, both flip bootstraps still stayed on from 400 to 600 ns at ss_cold while the outputs sat near 0.03 V (oxide margin -609 mV against -511 mV for the first drawing, stress bench). With the input near ground the kick on H reaches only 0.78 to 0.85 V, against about 1.0 V that XMGD needs to pull G below XMPS's threshold, while XMNHG and XMNHC with XMNH drain H until CKL falls. Deleting the extracted wiring on H, or on Q2B and the local clocks, raised that peak by 0.15 V at most and did not cure the latch, so the schematic has only about 0.1 V to spare there and the fix belongs in the bootstrap's turn-off, not in the drawing. The first drawing was kept, since the macro does not use either.

## Start-up: CMC clamp
A clamp on CMC was tried in the OTA, an nfet from VDD whose gate sat at the Vgs of a 0.4 uA mirror of VBP, sourcing about 1.6 uA at CMC = 0 and under 2 nA at the lowest running CMC, together with a second pull-up on the bias start-up node SU. The oxide margin at ss_cold rose from -404 to -307 mV (-227 mV at ff_cold), but the outputs stayed near 0.05 V in every hold to the end of the stress bench. The excursion of CMC below ground is what ends the start-up state, because the extra drive of XM13A/B lets the outputs rise in track until the input pair conducts in hold, and a clamp at ground takes that away. It was reverted.

## Start-up: faster bias and trim output clamps
A second pull-up on SU (0.42/2 um) kept the start-up injector on until VBN is about 60 mV higher, so the bias was up about 150 ns after the ramp at ss_cold instead of 370 ns. Clamps on TRP and TRN (20/1 um nfets from VDD, gated by a diode with no bias dependence) held them near ground while the bias is off, where the top plates otherwise kick them below ground at each hold start. The oxide margin went to -356 mV at ss_cold, -317 mV at ss_hot, -145 mV at tt and -153 mV at ff_cold, and the function and startup benches kept their figures. Both were reverted, because the stability deck's transient operating point failed with the second pull-up, and with the clamps alone its hold operating point moved (outputs at 1.29 V, loop gain 43 dB instead of 85 dB).

## Trim trials read before the held value settled
In the fresh-clone run on c6aa079, two hold conditions of mismatch sample 2 read 0.47 mV (tt, 0 C) and 0.58 mV (ss_hot, 1.7 V) away from the other conditions, and their progress lines showed the held value still moving by 0.46 and 0.51 mV from the period before. The same sample run by hand with 8 periods a trial read +0.197 mV at 0 C, within 0.02 mV of the other conditions, so the 4-period trial had started from an operating point several periods away from its own. The trimmed_offset row of that run (0.58 mV) came from exactly such a trial, and the model's trim yield drawn from its spread fell to 99.0%. Fix: the procedure runs a trial again with twice the periods, up to 16, while the held value moves by more than 0.02 mV a period, and fails the sample if it still moves after 16.

## Held value after a single-sided overload
The recovery bench holds one input at a rail for two periods and compares the next in-range sample with the same level held after itself. It gave 1.73 mV at tt, 10.5 mV at ss_hot and 231 mV at ff_cold. A rail on one input moves the input common mode by about 0.45 V. At each edge of the overload a bottom plate steps by about 1 V and moves about 2 pC onto or off the top plates, and at each track start of an overloaded period the top plates bring back the common-mode shift of the hold. VTP returns that charge only through the 29 uA of XMP3 upwards and the degenerated replica (about 13 kohm) downwards, and it had 1 pF of its own. In a deck of the bench with more nodes saved, INP at VSS left VTP 152 mV high at the next sampling instant (ss_hot), so the top-plate switches had about 0.55 V of gate drive and TOPP was still 30 mV above TOPN. INP or INN at VDD collapses the overloaded hold, and at ff_cold VTP was then 154 mV low at the next sampling instant, so the in-range hold after it collapsed too. The flip bootstraps turned off at every track in both cases (G at most 5 mV).

Fix: XCVTP from 1 pF to about 9 pF. The bench gives 0.12 mV at tt, 0.27 mV at ss_hot and 0.45 mV at ff_cold. At ss_cold the larger capacitor slows the bias start-up row from 0.69 to 0.99 us and moves the output common mode from 17.0 to 18.1 mV, the powerup and cm_startup rows keep their figures, and the function row is met (0.024 mV). The stress bench was not rerun on it. Three other trials were worse and were not kept. The replica at three times its current with the same VTP held 23 mV of error after one overloaded period at ss_hot (1.7 mV before), because VTP then sags less at the start of the overload and is higher when the input returns. VTP 115 mV lower (XRT 29 um) with 4 pF left the hold after INP or INN at VDD collapsed (240 mV). 16 pF gave 0.32 mV at ss_hot, since it also keeps VTP off its level for longer after a collapsed hold.

The row stays open (signoff/pending). After INP or INN at VDD, CMC, VBCM and the replica drain R are still 130 to 190 mV low at the next sampling instant (ff_cold), the refresh plates RBP and RBN take that level, and the next hold's output common mode is 290 mV high. At ss_hot the differential overloads carry about 2e-4 of the clipped held value (1.58 V) through the output reset's residue. A longer overload is worse: five periods of INP at VSS leave 1.09 mV at ss_hot and 1.29 mV at ff_cold (330 mV and 33 mV with 1 pF).

## Bootstrap turn-off with the input near VSS
The flip bootstraps stayed on through their hold whenever an output sat near ground, and an input switch did the same with its input at VSS, because the turn-off relied on the kick on H, which reached about 0.8 V where about 1.0 V was needed. The first fix, an lvt nfet XMNHU from VDD onto H gated by CKB, was read before it was simulated, and the reading showed two faults. XMNHG (0.42/0.5) still pulled H towards IN, so H settled near 0.76 V at ss, 0 C, 1.7 V, and the kick at the start of track still drove H about 0.6 V below ground, where a clamp at one threshold below ground cannot hold the 0.3 V row. Fix: XMNHU 8/0.15, and KB driven by its own inverter from CKL, fast on the rise and slow on the fall, so the kick no longer pulls H below ground at the start of track.

The first sweep of the bootstrap bench from 30 mV above VSS to 30 mV below VDD (schematic, every corner) then gave turn-off margins of 0.95 to 1.4 ns but oxide margins of -212 to -355 mV and forward bias of 281 to 370 mV outside the ramp. Three causes were found: the cascode XMNHC saw up to 2.1 V from drain to source at the start of hold with IN near VDD, because its source HC sat at VDD less a threshold while H rode near IN + VDD; XMPH, still on at the start of track, drained the boost from CT into H and forward-biased XMPT's source; and KB, held by a weak nfet, was dragged below ground by H through the kick capacitor. Fix, read before it was simulated: XMHCP holds HC at VDD in hold, XMPH draws from VDD instead of CT, and KB has 72 fF to VSS. Moving XMPH to VDD then lost the flip switch's turn-on at ss_hot, where XMPH overpowered the pull-down of H (the other phase's switch never closed in the 10 ns window), so XMNHC and XMNH are 2 um and XMPH 1 um. With IN near VDD, CB rose through XMNI faster than H could follow at the start of track (XMNHG forward-biased by 0.50 V at ff_cold), so XMNI is half the branch width and XMNHG 0.42/0.5. A stronger XMNHG (0.84/0.5) drained the kick at mid inputs and the switch stayed on (turn-off margin -5.2 ns at ss_cold), so it was not kept.

The turn-off at mid inputs still uses the kick. A 3.5 um kick capacitor, or a slower KB rise, left the switch on at 0.45 to 1.35 V (schematic, every corner). With the extracted wiring on H (27 fF in the sampler, 41 fF in the switches block) the 4.5 um kick capacitor left the input switch on at 0.9 V at ss_cold (turn-off margin -1.2 ns, extracted), so the kick capacitor is 6.5 um in both uses, which gives 0.37 to 0.68 ns on both extracted blocks at every corner. A turn-off that needs no kick at mid inputs has to open XMGD while XMNI still holds CB at IN, which an nfet pull-up on H cannot do, and it is not built yet.

## RDY fell during an overload
In the stress bench at tt an input stepped to a rail dipped VTP to 0.61 V for some tens of nanoseconds, the ready detector's VTP sense tripped, and RDY fell, so a running macro parked in the middle of the overload cases. Fix: the larger VTP capacitor of the recovery fix, and the VTP sense reads VTP through a 200 ns low-pass (200 kohm and 1 pF), read before it was simulated.

## Power-down edges
The stress bench's mode-change state showed two faults at tt. When PD fell, the start-up pull-up's long gate (0.42/12 um, then gated by PD) kicked SU about 0.5 V below ground, so the injector XMS3 saw 2.32 V from gate to drain and XMS2's drain junction was forward-biased by 0.52 V. When PD rose, VBP's rise coupled the OTA's load sources PA and PB about 0.4 V above VDD through the wide load pfets' gates, where nothing drained them (XM5A 2.19 V from drain to source). A reading of the first fix showed that a slower VBP rise leaves the same excess, and that the detector's mirror drains float up the same way. Fix: PDB-gated pfets hold PA, PB and the three mirror drains at VDD in power-down. The first placement of the start-up switch, between VDD and the long pfet, still kicked SU 0.45 V below ground when PD fell, because the long channel's charge moved with its source node (stress bench, tt), so the switch now sits next to SU and the long pfet keeps its source at VDD.

## RDY high during the supply ramp
The first powerup and wake runs at tt counted 4829 and 4288 time points with RDY above half the supply while the bias was off, and the powerup bench read RDY's rise 83 ns before the end of the ramp. Below about 0.7 V of supply every sequencer node sat at 0.5 to 0.7 of VDD, set by its capacitance to each rail, with RDY at 0.65. Between 0.7 and 1.05 V the VTP and RT sense nodes, pulled up only by their 20 um pfets, read both references as up, and CURRENT_READ, pulled up by a 0.42/2 um pfet, lagged the ramp, so ENABLE rose, the counter kept the state it woke in, and RDY pulsed above 0.9 V at 117 ns until CURRENT_READ came up and reset the counter. Fix: XMCP is 1/0.15 um, so the current read follows VDD from about 0.65 V, the NOR that forms ENABLE has 1 um pull-downs, and RDY's driver is 2/0.42 um. In a 0.45 us cut of the powerup bench, ENABLE now falls at 0.7 to 0.8 V of supply and RDY stays below 0.37 of VDD at tt, ss_hot, ss_cold and ff_cold. The two benches also counted the point at t = 0, where RDY reads 1e-30 V against a supply of 0, so they now count RDY only when it is 1 mV above half the supply.

## Startup bench read its working level during the OTA start
With the sequencer, the startup bench at tt reported 1000 us (no working current). It read its working level of V(RS) at 1.2 us of a supply-ramp run, 12 ns after HALT fell, while the OTA's start kicked the core 1.2% high (0.1082 V against 0.1068 V running). In operation each P1 edge also kicks it about 1% low for a moment, so the runs from the zero-current state stayed more than 2% from that level to their end. Fix: the ramp run lasts 3 us and the working level is the mean over its last ten periods. The bench then gives 1.05 us at tt, set by the OTA's start when the macro leaves park, with the core itself within 2% from about 0.5 us.


## Gain error from the kick's tail at the sampling instant
With both drawn blocks extracted the function bench held 0.75 mV of error at ss_hot and the settling bench 0.082% (0.016% before the bootstrap's turn-off was rebuilt). The error did not shrink when the held value was read up to 8 ns earlier, so it is a gain error, not slow settling. `signoff sim signoff/hawtrak.toml settling --corner ss_hot --schematic` on earlier commits gave 0.0094% for the design before the turn-off change, 0.050% with the hold-phase pull-up of H and the one-sided kick, and 0.057% with the 6.5 um kick capacitor. Deleting XMNHU did not change it; a 4.5 um kick capacitor in the input bootstraps alone took it to 0.019%. A deck of the bench with the pins saved showed why: at the sampling instant INP and INN still drew 2.2 uA on the high side and 1.2 uA on the low side. KB falls through XMKBN (0.42/2), whose triode tail lasts tens of nanoseconds at ss_hot, and through XCK it keeps pulling H, which takes the charge back from IN through the 500 ohm source. That input current differs with the level, which is a gain error of about 1.1e-3.

Fix: XMKBN 0.42/1. Settling at 20 MS/s went from 0.082% to 0.049% at ss_hot and from 0.061% to 0.024% at ss_cold (both blocks extracted), and the extracted bootstrap bench gives turn-off margins of 0.37, 0.50, 0.58 and 0.66 ns at ss_cold, ss_hot, tt and ff_cold, with oxide margins of -169 to -227 mV as before. Three other trials were not kept. At l = 0.5 the settling bench gave 0.011% on the schematic, but the bootstrap bench's oxide margin at ss_cold fell from -103 to -186 mV. A second, short pull-down on KB switched in by CKD, through a series nfet on CKL so that it never fights the turn-off, gave 0.0098% but -213 mV, because it comes about a nanosecond into track and pulls H below CB (XMPS 1.91 V from gate to source). At l = 1.5 the oxide margin was unchanged and the settling bench gave 0.042%. At l = 1 the schematic bootstrap bench gives -127 mV at ss_cold (-103 mV before) and -153 mV at ff_cold (-159 mV before).

What is left comes from the extraction. Each extracted block adds about 0.015% at ss_cold (settling bench: 0.032% with both blocks on their schematic, 0.047% with the sampler extracted, 0.046% with the switches block extracted). The top plates couple to nodes that move with the signal between the sampling instant and the end of hold: 0.22 fF to OUTP and about as much to H and CB of the flip bootstrap in the switches block, and 0.45 fF from TOPN to CTN in the sampler. A trial with 1 fF from each top plate to its output on the schematic moved the settling bench from 0.032% to 0.059%, so these tenths of a femtofarad account for it. A shield between the top plates and those nodes is not drawn yet.

The extracted switches block also starts the hold about 1.9 ns later than its schematic at ss_cold, which the 40 MS/s settling row shows (7.38% against 1.31%): CKL of each flip bootstrap carries 57.6 fF of wiring, 11 fF of it to CKD, so it rises about three times slower, and Q2B falls 0.4 ns later. A trial with XMKP 4 um in the flip bootstraps and XI11 at twice its width gave 4.77%, and 3.73% with the flip branch at 3 um. It was not kept, since it does not move the 20 MS/s figure, and it is left for the 40 MS/s mode.

## Start-up node driven to -5 V in the ramp
The fresh-clone run on 45634c5 gave oxide margins of -4.2 to -4.5 V and reverse junction margins of -2.5 to -2.6 V at every corner, all at XMS1 in the supply ramp. Moving the power-down switch XMSP next to SU had left SUP between two pfets whose gates sit at VSS and PD, with nothing but their reverse-biased junctions to VDD while the supply is below their thresholds, and a 300 ns cut of the stress bench at tt showed SUP falling to -5.1 V at 124 ns. Fix: XCSUP, 32 fF from SUP to VDD; the same cut then keeps SUP between 0 and 1.49 V.

## Hold-phase operating point at ss_cold
In the same run the stability bench and the model bench's noise deck stopped at ss_cold: the hold-phase operating point failed gmin stepping, source stepping and the transient operating point, which voided every stability row there and, through phase_margin, the miller_zero_shorted fault. `signoff sim signoff/hawtrak.toml stability --corner ss_cold --schematic` on earlier commits converged up to a57a209 and failed from the power-down switch move on; moving that switch back did not mend it on the current design, and neither did unpowering the macro once its levels are taken, so the hold-phase circuit alone had lost its way to the solution. Fix: hold_levels.inc hands the macro's levels at the end of a hold (bias lines, start-up nodes, OTA nodes, trim DAC reference loop, top plates) to hold_ac.inc as a .nodeset for the hold-phase circuit, and the macro is unpowered while the hold-phase circuit runs. The bench then met every stability row at ss_cold on the schematic (differential margin 92.5 deg, operating point 1.55 mV from the transient).

## SFDR record started before the gain settled
The fresh-clone run on 45634c5 gave 67.7 dB of SFDR at ss_hot (80.4 dB on the design before the power-down sequence), with the worst spur in bin 62, next to the tone. A sine fitted to the later samples left residuals that alternate in sign and shrink by about 0.87 a sample, from 2.8 mV in the first recorded sample to about 20 uV after 40: the gain settles over about 7 periods from the operating point, with VTP's 9 pF and the common-mode loop, and the 4-period warm-up let that transient into the record. Fix: 36 periods of warm-up before the 128 recorded samples.

## Sign-off run over the two-hour CI limit
The fresh-clone `bash .ci/run` on fc05bbc took 217 minutes on an eight-core 2.0 GHz machine and stopped at signoff's 30-minute limit in 16 runs (stress and sfdr at every corner, function at two, startup and powerup at ff_cold), where run C had taken 77 minutes. The power bench alone took 134 s there against 60 s in run C, so the machine, not the design, had changed, and the project had no margin for it: the long benches stepped at 100 ps (stress at 40 and 50 ps, the hold-phase levels at 20 ps), and signoff/sampler.toml ran after signoff/hawtrak.toml. Fix: 1 ns steps in the benches that run many periods and in the trim, model and hold-phase transients, 200 ps in the stress bench, after the comparisons in the README's notes, and the two configurations side by side. The sfdr and stress benches are given an hour a run. The next fresh-clone run (bb5fefa) took 118 minutes on the same machine, and three of the four sampling runs of signoff/sampler.toml, still at 20 ps steps and now sharing the cores with the macro's runs, passed the 30-minute limit, so the sampling bench has an hour a run as well. signoff/sampler.toml then passed alone on a fresh clone of f55b5b3 (`signoff run signoff/sampler.toml -j 4`, sampling 88.2 to 100.8 dB, 989 s). A trial of the sampling bench at 100 ps gave 99.7 dB at ss_hot against 100.8 dB at 20 ps, and no other corner was compared, so its step was kept.
