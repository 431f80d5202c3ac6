Design review
=============

The plan was reviewed before design work, by reading and hand calculation, against the requirements alone. Each
fault below was shown with a concrete failing case. The architecture carries every fix, and no limit was eased.
A second reading of the plan added DR11 to DR13. The last column names the run or test that covers each fault
today, or says plainly that it is still pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ff with 40 ohm termination and a chain 1 dB low, 120 mVppd needs VGA code 17, so the AGC pins at 15
       and the thresholds sit 13 mV off the eye centres. The 15 steps of at most 0.7 dB give about 9.1 dB
       against the 9.8 dB needed.
     - high
     - A 3 dB coarse step in the post-amplifier (switched degeneration, load and pole unchanged). The AGC
       switches it when the code pins, and reports saturation when both are used up.
     - ``postamp`` coarse step, printed as ``ctle.coarse_step_db``. The logic bench's agc_saturated case (30 mVppd
       ends at code 15 with the coarse step set and the flag raised) and the training row at 120 and 240 mVppd. The
       span is still short at the slow corners at 240 mVppd (DR14).
   * - DR2
     - The sampling instant leaves out the clock buffer and the StrongARM aperture, 0.25 to 0.5 UI at ss_cold,
       so the PRBS fails on transistors while the eye rows pass.
     - high
     - The slicer bench measures the sampling delay through clkbuf at each corner, and the lane advances the
       four phases by it.
     - ``slicer.sample_delay_ps`` at every corner; the lane measures the same delay before its transient and
       prints it; the ``prbs`` rows.
   * - DR3
     - With mute on the always-on cells, 240 mVppd still reaches the slicers during calibration, so every trim
       lands anywhere in the eye. Turning the cells off halves the VGA current and steps the LDO at unmute.
     - high
     - Mute opens a series switch at each coupling node and ties the cell gates to vbias, so current, pole and
       offset stay those of mission mode.
     - ``vga.mute_leak_mv`` with a 240 mVppd PRBS at the pads, and ``vga.idd_muted_ua`` against ``vga.idd_ua``.
   * - DR4
     - +-210 mV in 8 bits leaves 59 mV of trim room, and with the LSB 15% low Vo lands at 127 mV. A railed trim
       reports done, so a calibration that can't succeed passes silently.
     - medium
     - 8 bits at 2.0 mV (+-256 mV), a reference from a replica of the slicer input pair, and a calibration
       status flag for a trim that ends at a rail.
     - Rows ``dac_span`` and ``dac_lsb_spread`` on the slicer bench (both still missed). The flag in rx_seq, with
       the logic bench's cases cal_fail (a trim at the rail) and cal_no_room (a trim of 64 with Vo at 83), and the
       unit checks dr4_pass, dr4_fail, dr4_target and dr4_rail of ``make logic-units``.
   * - DR5
     - A CTLE counted at its peak gives only 7.2 dB at 4 GHz, and 6.0 dB at ff_hot, leaving 44 mV of eye.
     - medium
     - Every stage is counted at 4 GHz, and one boost code must give at least 9 dB at 4 GHz relative to DC at
       every corner.
     - Row ``ctle_boost`` (``ctle.boost_4ghz_db``) at every corner, and the eye rows.
   * - DR6
     - At 384 bits a lane, with the stretch lanes, training and faults, a run takes about 475 CPU minutes.
     - medium
     - 24 settling and 128 compared symbols, model characterisation within 90 CPU seconds a corner, faults on
       short benches.
     - The wall time that ``.ci/run`` prints, and the CPU seconds that the lane prints for each part.
   * - DR7
     - A tail-biased CTLE under the VGA's 0.28 V common mode has 66 mV for its tail at ss_cold, under Vdsat, so
       the outer levels compress.
     - medium
     - Every amplifier stage is an inverter stack on vddr at the replica's trip point; only the slicers, with
       PMOS inputs, run on vdd.
     - ``ldo.dropout_mv`` at ss_cold, the least Vds margin printed by each block bench, and the
       ``spacing_ratio`` row.
   * - DR8
     - Class-AB cells draw about 2.3 times their rest current with a 240 mVppd signal, so the VGA's power
       budget and the LDO's heaviest load were both set too low.
     - medium
     - The replica current and the pass device are sized from the supply current with signal, and that current
       is the heaviest load of the LDO's phase-margin run.
     - The ``energy`` row and the ``ldo_phase_margin`` row at the heaviest load.
   * - DR9
     - In weak inversion a gm/gm stage follows asinh(G sinh(x)), so at 120 mVppd and G = 2.1 the spacing ratio
       is 0.77.
     - medium
     - The coarse step keeps the VGA gain near 1.7 at 120 mVppd, the cells run in moderate inversion, and the
       AGC ends on the dithering code nearer its target.
     - Row ``spacing_ratio_120`` beside the ``spacing_ratio`` row, and the logic bench's mission_120 case, which
       checks every decision of the model in mission at 120 mVppd.
   * - DR10
     - A source that sits at its first symbol through the operating point charges the coupling capacitors and
       leaves a -50 mV baseline through the whole run.
     - medium
     - The lane bench holds zero differential through the operating point and the first symbols.
     - ``lane.baseline_mv`` over the compared window, and the eye rows.
   * - DR11
     - An AGC that starts with the coarse step off stops at code 12 to 15 for 120 to 140 mVppd, a VGA gain near
       2.0 to 2.4, which compresses the outer levels. Every eye row runs at 240 mVppd, so nothing catches it.
     - medium
     - Training starts with the coarse step set and clears it only when code 0 is still above target. The lane
       and the spacing bench choose their codes by the same rule.
     - Rows ``spacing_ratio_120`` and ``spacing_ratio_140`` of the project's configuration, on the vga_ctle bench
       with the codes that the rule picks; both miss 0.92 at ff_hot and stand in signoff/pending. rx_seq starts
       every training at code 7 with the coarse step set, and the unit checks mission_120 and mission_coarse of
       ``make logic-units`` and the training row at 120 mVppd cover the rule.
   * - DR12
     - Offsets are trimmed at the starting gain. The AGC then changes the gain that multiplies the offsets of the
       stages ahead (the coarse step alone by 1.41), leaving up to 13 mV at two sigma untrimmed.
     - medium
     - After AGC, mute and calibrate again at the final setting, then repeat AGC until it holds. The model's VGA,
       CTLE and post-amplifier carry input offsets.
     - rx_seq mutes, calibrates again and repeats AGC until the code holds within one step, at most three rounds,
       else the unsettled flag. Unit checks rounds_ahead and rounds_unsettled of ``make logic-units``, and the logic
       bench's mission cases with seeded offsets of 4 to 5 mV sigma in the VGA, CTLE and post-amplifier models.
   * - DR13
     - 2 pF and 20 kohm give a 40 ns coupling corner, so random PAM4 carries 4.4 mV rms of baseline wander at tt
       and 5.5 mV at ff, errors near 1e-4 for an eye that just meets 40 mV. A 127-symbol run can't show it.
     - medium
     - 1 Mohm bias resistors, a 2 us corner and under 1 mV rms of wander.
     - ``rx_term`` with 1 Mohm, ``vga.bias_error_mv`` for the gate leakage through it, and ``lane.baseline_mv``.
       The model's termination carries the 2 us high-pass, and its random program runs 160,000 seeded random
       symbols through it (``make model-random``).

AGC span
--------

The training sequence showed that the AGC can't reach its target at 240 mVppd at the slow corners, because code 0
without the coarse step still puts the outer level above the threshold of the Vo code there. The AGC's real target
at a corner is that threshold, not 150 mV, and the DAC's LSB near Vo moves by 1.8 dB over the corners. Vo now
resets to code 83, which is 150 mV at tt, and with it the model trains at both swings at tt. Three changes inside
the post-amplifier failed (doc/attempts/agc_span.rst). A change of the architecture was then proposed: a
constant-gm reference for the LDO's replica, whose current goes as absolute temperature over R, and coarse cells
with their own degeneration. It was reviewed against the specification by hand calculation, with short runs of
the LDO and slicer benches at the new reference currents, by a reviewer who had no part in it, while Vo
was still code 75. The review's faults follow. The change is not built. With the CTLE whose codes step the peaking, the training row stays pending at 120 mVppd
at ff_hot, and the lane's own training at boost 1 saturates at ss_hot and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Fault
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR14
     - 240 mVppd at ss_hot still saturates. With a) and b), code 0 with coarse clear gives 146.4 mV at 50 MHz,
       about 141 mV at the sampling instant, against the ss_hot code-75 threshold of 125.4 mV (1.0 dB above).
       The AGC walks from code 7 to 0 with coarse set, hands over to code 5, walks back to 0 and ends with
       agc_saturated, so no train_us is printed. In mission the outer level stays near 141 mV, so the upper and
       lower thresholds (82.2 and -75.4 mV) sit 12 and 19 mV from their eye centres (±94 mV). tt keeps only 0.7 dB
       (121 against 131.0 mV, about one code). The other corners close at 240 mVppd, and 120 mVppd closes at every
       corner (at least 212 mV at code 15 with coarse set against 154.9 mV at most).
     - high
     - Take about 2 dB more off the gain at code 0 with coarse clear at ss_hot, relative to its target. A cut of
       2 dB at every corner still leaves 120 mVppd about 1.3 dB above target at ff_cold and ff_hot by the
       proposal's own figures, so a cut at the slow corners alone is safer. Bringing the ss_hot code-75 threshold
       up to 150 mV (the open LSB-spread row) would give 0.5 dB of the margin.
     - Training row at 120 and 240 mVppd at all five corners on the model with the logic bench's seeded offsets,
       with the hits at code 0 with coarse clear printed per corner.
   * - DR15
     - The block benches feed vga_ldo an ideal 4 uA (benches/vga.py and benches/ctle.py, which the vga_ctle bench
       uses, and benches/ldo.py), so a) never reaches the spacing, VGA, CTLE or LDO rows. At ff_hot the LDO deck
       gives vref 0.392 V at 4 uA, while the lane's bias block gives 4.99 uA (0.421 V) today and the beta multiplier
       6.61 uA (0.460 V). The 0.816 spacing at ff_hot was measured at vddr 0.393 V. The ideal source also stands in
       for the bias block, which the specification does not allow.
     - high
     - Each block bench takes the LDO's reference from the bias block, as the slicer bench and the model's
       characterisation already do. Every row that depends on vddr is measured again at the five corners before
       a) is judged.
     - Fixed: the vga, ldo, ctle and vga_ctle benches take the LDO's reference from the bias block on its
       10 uA master, as the lane and the characterisation do, and print the reference current
       (``ldo_reference_ua``) and vddr. The comparison with the characterisation's operating point within 1 mV is
       not made, because benches share no results.
   * - DR16
     - b) makes the coarse step 4.1 to 4.7 dB while rx_seq keeps HandoverSteps at 5 (2.25 to 3.25 dB). At the
       handover the gain falls by 0.85 to 2.45 dB instead of holding. Training still converges, because code 15
       with coarse clear lies at least 3.4 dB above code 0 with coarse set, and it costs at most about five more steps
       a round. The cost is where the AGC lands. At ff_hot and 240 mVppd code 0 with coarse set gives 177 to
       190 mV against 154.9, so the AGC ends near code 5 with coarse clear and 2.8 dB more gain sits in the VGA.
       The proposal's own spacing at ff_hot falls from 0.864 (a alone) to 0.836, and tt from 0.934 to 0.929.
     - medium
     - Build b) only if a) and the DR14 re-centring leave a span fault, with the step no larger than that fault
       needs. Set HandoverSteps to the step over the VGA step (7 or 8 for 4.4 dB) and change the plan's 3 dB
       figure and the AGC text with it.
     - A logic bench case with a 4.4 dB step that checks the gain after the handover within one VGA step of the
       gain before it. The three spacing rows at the codes that the AGC picks.
   * - DR17
     - The DAC's asymmetry puts the lower mission threshold off its eye centre at every corner. At ff_cold codes
       +75, +50 and -50 give 139.5, 90.7 and -75.4 mV. With the outer level at the code-75 threshold the eye
       centres are ±93.0 mV, so the upper threshold sits 2.3 mV low and the lower one 17.6 mV high. The lower
       offset is 14.8 mV at ff_hot, 11.4 mV at tt, 11.0 mV at ss_cold and 8.2 mV at ss_hot. A lower eye at the
       40 mV limit would keep 2.4 mV on one side at ff_cold. The proposal leaves this as it is.
     - medium
     - rx_seq places the lower slicers by their own count (four lower slicers at trim minus the Vo code, hits
       below it driven to 1/8) and takes each side's mission step as two thirds of its own code. The cause in
       thdac or slicer should be found as well, because it also costs DAC span.
     - A logic bench case on the tt characterisation that checks both outer thresholds within 3 mV of their eye
       centres. The lane prints each threshold's distance from its eye centre.
   * - DR18
     - The span was judged at 50 MHz against 150 mV, and the per-corner targets from the average LSB are wrong
       as well. The LSB averaged over the whole span is not the LSB near code 75, so ss_cold's code 75 is at
       137.7 mV and not 175 mV (2.33 times 75). Against 150 mV ss_hot looks closed at 146.4 mV (attempt 3 was
       judged that way), and against 175 mV ss_cold 120 mVppd looks about 2 dB tighter than it is.
     - low
     - The slicer bench prints the thresholds at the Vo code and at two thirds of it on both signs at each
       corner. The span is judged on the model's outer level at the sampling instant against them.
     - Slicer bench figures for the code-75 and code-50 thresholds, and the model characterisation's threshold
       table with codes ±50 and ±75.

The review found the constant-gm reference sound. The LDO keeps 52.6 degrees or more of phase margin at the new
currents, the slicers' common mode moves by less than 18 mV, and the energy at tt is unchanged. The coarse cells
with their own degeneration were not recommended, because they leave ss_hot open and cost linearity at ff_hot.
The order of work that the review gives is the bench fix of DR15, the reference with its start-up checks, the
span centred on the measured thresholds, and only then any change of the coarse step.

CTLE codes
----------

The first CTLE's codes placed the zero at 0.15 to 1 GHz, so every code above 0 lifted the whole band and the lane
used code 0 at every corner. The codes were moved to step the peaking at 4 GHz with smaller boost capacitors, and
boost2 now also bypasses the CTLE's input divider through a switched capacitor (doc/attempts/ctle_codes.rst). That
adds a path at the block's input, so the change was read against the specification by a reviewer who had no part in
it, with AC runs of the chain of the ctle bench at tt, ss_hot and ff_hot, PRBS7 transients at ff_hot, and the ctle
bench at two crossed corners. The reviewer found no fault in the bypass switch's on-resistance (49 to 84 ohm against
110 to 133 ohm of reactance at 4 GHz), in the off switch's node (within 0.4 mV of the gate), in the low band (at most
0.10 dB from 1 to 300 MHz) or in the gate swing at 240 mVppd.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - With boost2 on, the bypass loads the VGA's output and halves the VGA's bandwidth in the chain (18.8 to
       8.9 GHz at tt, code 0). The ctle bench measured from the VGA's output and the model took the VGA's pole at
       boost 0, so neither saw the 0.4 to 0.7 dB the VGA loses at 4 GHz. Code 7 at ff_hot then gave about 9.3 dB
       to the chain against 9.7 dB printed, and the model overstated codes 4 to 7 by about 0.6 dB at 4 GHz.
     - medium
     - The ctle bench counts the boost from the VGA's output at boost 0, and the model's CTLE is fitted to the
       same referred response. Bit 2's boost capacitor went from 200 to 300 fF, for 9.55 dB at ff_hot.
     - Row ``ctle_boost`` at every corner; tests of the referral in tests/test_ctle.py and
       tests/test_characterise.py.
   * - CR2
     - Codes with boost2 stay high far above 4 GHz: the CTLE alone is 9.2 dB up at 16 GHz at tt on code 7, and the
       chain 3.2 dB up against 0.2 dB on code 3. That widens the noise bandwidth. No harm was shown, and the noise
       budget was not run at those codes.
     - low
     - None yet. The noise budget takes its .noise run at boost 0, and says so. In the sign-off run of 4d6a916
       only ff_cold through the 9 dB channel picks a boost2 code (code 4).
     - Not covered. The noise at boost codes other than 0 is not simulated (cr2_boost_noise in signoff/pending).
