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
