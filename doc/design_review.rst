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
     - ``trim`` prints ``step_mv`` at the macro input. The check that the macro step over the OTA step is 1/β is not built yet (signoff/pending).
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
     - ``noise`` prints ``ktc_uv``. A unit test of that sum against a hand value is not built (signoff/pending).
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
