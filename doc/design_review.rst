Design review findings
======================

The plan was reviewed before any circuit was drawn. Each finding below gives the failing case that was shown, its severity, what the design does about it, and the test or run that covers it. A run named here is a signoff bench of ``signoff/hawtrak.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - TOPP on the non-inverting input with BOTP on OUTP latches the hold loop to a rail.
     - high
     - TOPP drives the inverting input and TOPN the non-inverting one (``spice/hawtrak.spice``).
     - ``stability`` prints ``loop_sign`` (+1 for negative feedback, project row ``loop_sign``); ``function`` counts ``sign_errors`` (project row ``held_sign``).
   * - 2
     - In hold the top plates and the CMFB node are set by charge alone, so an AC operating point is undefined.
     - high
     - The hold-phase AC circuit (``benches/hold_ac.inc``) gives the top plates and CMC DC paths through 1 GH inductors to controlled sources that follow the charge law at the levels that the macro's own transient shows. The top plates follow the bottom plates' difference, which closes the differential loop at DC.
     - ``stability`` and ``noise`` print ``op_error_mv``, the outputs and top plates against the transient (project row ``hold_operating_point``, 20 mV).
   * - 3
     - A trim step sized at the OTA input is 1/β larger at the macro input, and quantization alone uses most of the 1 mV row.
     - high
     - The trim procedure measures every offset at the macro input (held output with the inputs shorted), and the unit current is set from that measured step.
     - ``trim`` prints ``step_mv`` at the macro input. ``model`` measures the step at the macro input and on the top plates from codes 0 and 31 and prints how far their ratio is from 1/β (``step_ratio_error_pct``, project row ``trim_step_ratio``, 5 %; a step referred without 1/β is about 20 % off).
   * - 4
     - Offset-binary codes have no zero, so a range taken about code 16 reaches only 15 steps on one side.
     - medium
     - The untrimmed offset is the mean of codes 15 and 16 and the range is the smaller half-range about that midpoint.
     - ``tests/test_trim.py`` (linear fake DAC, both signs).
   * - 5
     - 1.6 mW for the OTA cannot drive 1.5 pF a side at the required bandwidth.
     - medium
     - The macro draws 3.7 mW at tt (power bench, schematic), within the 4.5 mW row. The power bench prints a per-block table.
     - ``power`` (``power_mw``, block table in its log).
   * - 6
     - Auxiliary bootstrap devices in a p-well tied to the input forward-bias against the discharged capacitor plate in hold.
     - high
     - Only the main switch's p-well follows the input, and it is switched to ground in the off phase. Every device whose gate rises above VDD sits in the p-well of the capacitor's bottom plate (``spice/hawtrak_bootstrap.spice``).
     - ``stress`` prints ``forward_bias_mv`` with the worst of the ramp, track and hold windows (project row ``junction_forward_bias``, 300 mV).
   * - 7
     - kT/C counted as 2kT/Cs, without β and the cap corner.
     - medium
     - The noise bench measures Cs of the kit MIM at the run's corner and β from the hold-phase AC circuit, and uses 2kT/(β·Cs).
     - ``noise`` prints ``ktc_uv``. Its post script (``benches/noise_post.py``) recomputes 2kT/(β·Cs) and the SNR from the deck's own β, Cs and temperature and fails the bench if they differ; ``tests/test_noise_post.py`` holds that sum to a hand value and catches a kT/C taken without β.
   * - 8
     - The SC CMFB starts with arbitrary charge, so early held samples carry a common-mode error.
     - medium
     - Transient decks preset CMC to VBCM and the outputs to VCM with ``.ic`` after an operating point. The refresh capacitors equal the sense capacitors, so a cycle halves a common-mode error.
     - ``startup`` prints ``cm_time_us``, the worst of three starts: supply ramp from 0, and outputs at either rail with the CMFB uncharged (project row ``cm_startup``, 5 us).
   * - 9
     - A failed measure keeps its old value, so a search can accept the trial before.
     - medium
     - Each trial makes a new transient plot, and the procedure reads its own tagged result from it. A missing, repeated or non-finite value fails the sample.
     - ``tests/test_trim.py`` (stale plot, repeated value, nan, garbled line).
   * - 10
     - The stage 1 common-mode loop and the trim reference loop are loops of their own.
     - medium
     - ``pm_cm_deg`` is taken on the output common-mode loop by double injection. The reference loop's margin is derived from its closed-loop peaking as a two-pole loop. The stage 1 loop is internal to the OTA and has no probe point yet.
     - ``stability`` (``pm_cm_deg``, ``pm_ref_deg``, project row ``reference_loop_margin``). The stage 1 loop's margin is listed in signoff/pending.
   * - 11
     - An input pair with only its loads cascoded gives 53 to 63 dB, and the gain error alone breaks the function row.
     - high
     - Stage 1 is telescopic.
     - ``stability`` prints ``loop_gain_db``; ``settling`` includes the gain error.
   * - 12
     - The trim step referred to the OTA input, found from the budget side.
     - high
     - Same as finding 3.
     - Same as finding 3.
   * - 13
     - Mid-rail switches are starved at ss_cold: a plain nfet passing 0.9 V from 1.7 V has about 0.1 V of overdrive.
     - high
     - The flip switches use the same constant-Vgs bootstrap as the input switches, because no plain device or transmission gate passes 1.15 V at ss_cold. The top-plate switches are 60 um lvt devices in a p-well tied to VTP. The output reset and the CMFB refresh switches are lvt transmission gates (pfet_01v8_lvt has |Vth| near 0.5 V at ss_cold), and a stage 1 reset switch keeps the OTA from overpowering the output reset.
     - ``sfdr``, ``settling`` and ``stability`` at ss_cold; Ron at ss_cold printed by ``design/size.py``. The crossings run is not done yet (signoff/pending).
   * - 14
     - At gm/ID of 12 to 14 a 150 V/us slew line forces an OTA near 2.4 mW.
     - medium
     - The slew line is 100 V/us, as settling needs.
     - ``power`` and ``settling``.
   * - 15
     - With the OTA inputs at 0.9 V the tail keeps only 0.17 V at ss_cold.
     - medium
     - VTP is a replica of the input pair's Vgs over 0.3 V of res_high_po, so the tail keeps that margin at every corner. The input pair is lvt.
     - ``stability`` prints ``tail_margin_mv`` (project row ``tail_headroom``, 50 mV).

Second reading of the plan
--------------------------

A second reading of the plan against the specification, by arithmetic alone, gave two more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - The start-up bench began with every bias node at 0 V on a ramping supply. The ramp itself can start the constant-gm loop, and the time was taken against the run's own final value, so a dead start-up circuit passed.
     - high
     - The startup bench starts at full supply with every pfet bias gate at VDD and every nfet bias gate at VSS, judges the core current against its working value from a ramped run, and prints 1000 us when that value is not reached.
     - ``startup`` (row ``startup``), and the planted fault ``bias_startup_open`` (the start-up injector's drain on an open net), which the row catches.
   * - 17
     - A main-switch p-well tied to the input is forward-biased against its bottom plate when the input moves during hold (0.36 V with the 9.8 MHz tone, 0.5 V with a column step).
     - high
     - The first cut already switched that p-well to VSS in hold. The redesigned switch ties it to the boost capacitor's bottom plate, which is at the input in track and at VSS in hold. The stress bench now steps the input from -0.5 V to +0.5 V differential and back inside a hold.
     - ``stress`` (``forward_bias_mv`` in the hold and edges windows).

After first light
-----------------

The first cut's sign-off runs and waveforms gave these cases. Figures are from signoff benches of ``signoff/hawtrak.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - The bootstrap's gate discharge cascode saw 2.04 V from drain to source at each hold start, and the boost path stayed on while the gate was discharged.
     - high
     - The gate now discharges into the boost capacitor's bottom plate after a kick on H has opened the boost path (doc/failures.md, "Bootstrap gate discharge redesigned"). About 40 mV of overstress remains at the start of track, and the start-up transients of the CMFB and trim DAC exceed VDD, so the oxide row stays open.
     - ``stress`` (row ``oxide_stress``, listed in signoff/pending); ``bootstrap`` (the sampler and flip switches around an ideal hold amplifier, the same post script).
   * - 19
     - At each hold start a top plate fell up to 0.43 V below its switch's p-well at VTP, which took charge from the held value.
     - high
     - The top-plate switches' p-well is at VTP only in track and at VSS otherwise.
     - ``stress`` (``forward_bias_mv``, track, hold and edges windows).
   * - 20
     - The trimmed offset moved by up to 1.3 mV between 27 C and 85 C at ff, with both signs.
     - high
     - The nfet cascodes' mismatch reached the output through the input pair's low Vds margin, made worse by an 80 mV output common-mode error. Mending the common mode cut that term from -241 to -30 uV per sigma at 85 C.
     - ``offset_drift`` (one contributor at a time, 27 C and 85 C); ``trim`` (row ``trimmed_offset``).
   * - 21
     - After the supply ramp the held offset kept moving for microseconds, so a ramped bench measured a macro that had not settled.
     - medium
     - The powerup bench prints the time after which the held offset stays within 0.1 mV of its final value, and the function bench takes its first level 5 us after the ramp.
     - ``powerup`` (project rows ``offset_settling`` and ``powerup_common_mode``, 5 us).
   * - 22
     - The output common mode sat up to 114 mV from VCM (ss_cold), because the VBCM replica did not run at stage 2's operating point.
     - medium
     - The replica's drain is held at the output level by a follower, and its nfets share stage 2's model bin.
     - ``function`` (project row ``output_common_mode``, 20 mV).
   * - 23
     - The stage 1 common-mode loop had no probe point, so its margin was not measured.
     - medium
     - The tail-sense gates are fed through short met1 resistors, across which the stability bench injects.
     - ``stability`` (project row ``stage1_cm_margin``, 55 deg).
   * - 24
     - The function bench at ff and 85 C held 1.09 mV of error at 1.9 V and 0.99 mV at 1.7 V (crossings).
     - medium
     - After the common-mode and switch changes it holds 0.25 and 0.20 mV. The changes landed together, so the share of each is not known.
     - ``make crossings`` (doc/crossings.md).

Redesigned bootstrap
--------------------

The redesigned bootstrap was read against the specification and the plan before it was simulated. The reading worked each phase change node by node at ss and 1.7 V and at ff and 1.9 V. The second case's text was cut short in the report, so its numbers below were worked again from the netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - At the start of hold (ff, 1.9 V, IN = 1.15 V) H is kicked to 2.63 V. CB then falls to 0 in about 0.2 ns, and the weak XMPH cannot bring H down with it, so H sits near 2.3 V against CB and G at 0: XMGD, XMNHG, XMPS and XMPH exceed VDD, and XMPH's drain junction is forward-biased by 0.6 V.
     - high
     - CB falls at about 1 V/ns (a 0.84 um XMNB and 200 fF on CB), and a 1.26 um XMPH lets H follow CT down.
     - ``bootstrap`` and ``stress``.
   * - 26
     - At the start of track H is kicked down to about 0.22 VDD while CB rises to the input, and only the weak keeper pulls H up behind it. XMPS then sees more than VDD from gate to drain whenever H lags CB by more than VDD less the boost (about 0.12 VDD), and XMNHG's drain junction is forward-biased.
     - high
     - A cascoded pull-down of H to CB on a local inverted clock, and a 0.42 um XMNI so that CB rises slowly enough for H to follow.
     - ``bootstrap`` and ``stress``.

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 27
     - At the start of hold, with the input low and falling (ff_cold, first hold after the clocks start), XMNHG drains the kick on H into the falling CB. XMPS stays on, G stays near 1.45 V and the switch latches half on for the whole hold. At the next track start H is kicked 0.48 V below ground.
     - high
     - XMNHG returns to IN instead of CB, so the kick on H is kept while CB falls.
     - ``stress`` at ff_cold and ss_cold (H stays at or above 0.18 V at ff_cold).

Safe in every state
-------------------

The plan's second review (its findings 18 and 19), the runs of the design before the power-down sequence, and three readings of new netlists, each made before the netlist was simulated, gave these cases. A figure here comes from ``signoff sim signoff/hawtrak.toml`` at the corner named, on the schematic unless it says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - Plan review 18. With an output clipped near VSS the flip bootstrap must turn off with its input near ground, which the drawn cell could not (about 0.1 V of kick to spare), and RDY stays high in an overload, so parking does not help. A single-sided overload also moves the top plates' common mode in hold by about 0.49 V.
     - high
     - XMNHU pulls H up from VDD in hold, so the switch opens near VSS without the kick. VTP carries about 9 pF, so the top plates' charge from an overload no longer moves it by more than the top-plate switches can settle. The turn-off at mid inputs still uses the kick (row 40).
     - ``bootstrap`` (project row ``bootstrap_turnoff``, extracted); ``stress`` (overload state); ``recovery`` (project row ``recovery``, listed in signoff/pending).
   * - 29
     - Plan review 19. A 1 ns turn-off allowance uses the whole non-overlap, and a p-well still high when the flip switch closes is forward-biased.
     - medium
     - The bootstrap bench measures, at every edge and input level, the time by which each switch is off before the other phase's switch turns on.
     - ``bootstrap`` (project row ``bootstrap_turnoff``, 0.3 ns).
   * - 30
     - Start-up: the bias runs about 370 ns and VTP about 650 ns after the ramp while the clocks already run, so stage 1 is off, CMC is pushed 0.4 V below ground, TRP and TRN are kicked below ground and the flip bootstraps stay on (oxide margin -404 mV, ss_cold).
     - high
     - The sequencer parks the macro until the bias current, VTP and the trim reference are up and four P1 periods have passed; the OTA is halted meanwhile.
     - ``stress`` (ramp and parked states, clocks from t = 0, stopped in track and stopped in hold); ``powerup`` (project rows ``ready_time``, ``ready_after_bias``).
   * - 31
     - Steady operation: CKD dipped 0.11 V below ground so XMDP saw 1.81 V, and XMPT's junction to CT was forward-biased at each start of track (oxide margin -110 mV, forward bias 299 mV, ss_hot).
     - medium
     - XMPH draws from VDD, so CT no longer sags at the start of track.
     - ``stress`` (running state).
   * - 32
     - Overload to the rails: H of a bootstrap with its input at VSS was kicked 0.59 V below ground at the start of track (XMNHC 2.29 V), the flip bootstraps' XMNHC saw 2.14 V, and the CMFB's output-side refresh switches 2.12 V while the outputs clip.
     - high
     - KB falls slowly, so the kick no longer drives H below ground, and XMHCP holds the cascode's source at VDD in hold. The CMFB case is not mended.
     - ``stress`` (overload state; listed in signoff/pending).
   * - 33
     - After a single-sided overload the next in-range sample was off by up to 0.73 mV, and the overloaded hold collapsed.
     - high
     - VTP carries about 9 pF. The row is met at tt and missed at ss_hot and ff_cold.
     - ``recovery`` (listed in signoff/pending).
   * - 34
     - Reading of the first bootstrap fix: XMNHG (0.42/0.5) held H near 0.76 V against a 1 um XMNHU at ss, 0 C, 1.7 V, with the input at 30 mV, so the gate fell 1.5 to 4 ns late.
     - high
     - XMNHU 8 um; XMGD 2 um.
     - ``bootstrap`` at every corner.
   * - 35
     - Reading of the first bootstrap fix: at the start of track the kick drove H about 0.6 V below ground, which XMNHU, clamping only at a threshold below ground, cannot stop, and XMNHU then saw more than VDD from drain to source.
     - high
     - KB is driven by its own inverter from CKL, fast on the rise and slow on the fall.
     - ``bootstrap`` and ``stress``.
   * - 36
     - Reading of the sequencer: the CMC hold's pfet, its gate at VDD while running, saw 2.3 V when CMC falls below VSS in an overload.
     - medium
     - A pfet with its gate on VSS stands between CMC and that pfet.
     - ``stress`` (overload state).
   * - 37
     - Reading of the sequencer: RDY rose about 0.5 to 0.9 us before the trim reference's current existed, because GR slews down from VDD.
     - medium
     - The ready condition includes the trim reference node RT.
     - ``wake`` and ``powerup`` (offset settling rows).
   * - 38
     - Reading of the sequencer: at park entry the top plates went to VTP and the holds closed about 1 ns before the input and flip switches opened.
     - low
     - The resets, the top plates and the holds take a copy of RUN whose fall is stretched by about 2 ns.
     - ``stress`` (mode change state).
   * - 39
     - Reading of the bootstrap stress fixes: with XMPH drawing from VDD, XMPS can turn back on for about 0.1 ns at the start of hold with IN near VDD, and XMNH sits at exactly VDD in hold.
     - low
     - None; both are measured by the stress post script.
     - ``bootstrap`` and ``stress``.
   * - 40
     - Reading of the bootstrap stress fixes: XMPH from VDD fights the pull-down of H at the start of track. In simulation the flip switch did not close at ss_hot.
     - high
     - XMNHC and XMNH 2 um, XMPH 1 um.
     - ``bootstrap`` at ss_hot.
   * - 41
     - Reading of the power-down changes: VBP's rise couples the OTA's load sources and the detector's mirror drains above VDD in power-down, and a slower rise leaves the same excess.
     - medium
     - PDB-gated pfets hold those nodes at VDD in power-down.
     - ``stress`` (power-down and mode change states).
   * - 42
     - Found in simulation: an input stepped to a rail dipped VTP to 0.61 V, the ready detector tripped and a running macro parked (tt).
     - high
     - The VTP sense reads VTP through a 200 ns low-pass.
     - ``stress``: its log gives the span of each state, and the parked state must not fall inside the overload cases. This is read from the log, not gated.
   * - 43
     - Found in simulation: the kick still opens the boost path at mid inputs, and the extracted wiring on H left the input switch on at 0.9 V (ss_cold, extracted).
     - high
     - Kick capacitor 6.5 um. A turn-off with no kick at mid inputs is not built.
     - ``bootstrap`` on both extracted blocks at every corner.
