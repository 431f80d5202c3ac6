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
     - The logic centres every threshold on its eye after the AGC (Thresholds at the eye centres, below), which
       replaces the counts proposed here. The cause was the drive of the DAC's sign switches, now matched
       (doc/attempts/dac_span.rst, attempt 4). Row ``threshold_error`` (lane bench, every corner, 3.52 mV at most)
       and row ``dac_step_asymmetry`` (slicer bench, 0.37% at tt) in the whole sign-off run of a229747; logic bench
       cases centre_step_above and centre_step_below, with DAC steps 10% apart, every threshold within one code of
       its eye's centre; unit case centre_asymmetric.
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
     - The noise budget takes its .noise at the VGA code, post-amplifier state and boost that training ends on,
       and the post-amplifier's feedback capacitors roll the chain off above the Nyquist frequency (Noise at the
       weak end of the input range).
     - The noise bench's ``noise.noise_mv`` and ``noise.ser_estimate`` at the trained setting at every corner at
       120 mVppd, and the lane bench's ``lane.noise_mv`` and ``lane.ser_estimate`` at its own codes at 240 mVppd,
       in the whole sign-off run of a229747 (boost 2 or 3 at every corner and swing).
   * - NR1
     - The noise budget was taken at VGA code 0, state 1, boost 0, the strongest input's setting. At the codes that
       120 mVppd trains to the noise at the slicer inputs is 10.2 mV rms at tt and 10.75 mV at ss_hot, against 6.7
       and 7.4 mV, and the estimate on the model's eye falls from about 1e-10 to 7.5e-6 and 1.9e-5.
     - high
     - The noise and the estimate are taken at the trained setting at both ends of the input range, the estimate adds
       the slicers' own noise, and the post-amplifier's bandwidth is cut to the eye's needs (Noise at the weak end of
       the input range). The estimate still misses 1e-12 at the weak end at four corners, with three recorded
       attempts (doc/attempts/noise_margin.rst).
     - Project rows ``ser_estimate_120`` on the noise bench and ``ser_estimate_240`` on the lane bench at every
       corner (signoff/pending where missed), the datasheet's noise referred to the pads and sensitivity (``make
       sensitivity``, doc/runs/sensitivity.txt).

Linearity and AGC window
------------------------

Built as planned, the chain misses the spacing ratio at both hot corners and the AGC window does not hold over the
corners (signoff/pending, spacing_ratio and training). Every amplifier cell is a self-biased inverter on vddr, so each
device keeps only vgs - V* of rest margin for the signal, and at the hot corners that is less than the outer
levels need. The levers of doc/attempts/spacing_ratio.rst (Levers across the chain) show that no single change of a
block closes the rows. With the headroom raised, the VGA's input cells become the largest loss, and they lose with
the 240 mVppd input itself. The change below acts on the headroom, the VGA's input swing and the post-amplifier's
gain at once. It is written here to be read before it is built.

The change
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - Block
     - Change
     - Ports
   * - bias
     - The LDO's reference comes from a constant-gm reference (a beta multiplier on a kit resistor, with a start-up
       path), so the replica's current goes as absolute temperature over R: 4.30 uA at tt, 2.80 uA at ss_cold,
       4.55 uA at ss_hot, 4.20 uA at ff_cold and 6.82 uA at ff_hot. The cold current falls, which pays for the
       higher threshold of the cells below, and the hot current rises, which lifts vddr where the margin is least.
       A clamp on the replica's node takes current from the replica once vref nears 0.575 V, so resistors 20% low
       at the slow corners can't push vref above what the LDO can give (LR1). The DAC's reference and the cell copy
       that sets its common mode stay as they are (LR5).
     - unchanged
   * - vga_cell, vga, ctle, vga_ldo replica
     - lvt PMOS in every signal device on vddr (switches stay slvt). At one current density V* hardly depends on
       the flavour, so the PMOS gains about 60 mV of rest margin. The NMOS stays slvt, so the trip point, and with it
       the common mode at the slicers, moves by less than 30 mV.
     - unchanged
   * - rx_term
     - 0.8 pF from each coupling node to vss. With the 2 pF coupling capacitor it divides the input by about 0.7
       at every frequency, with no DC path, so the VGA's input cells see 30% less swing.
     - unchanged
   * - postamp
     - A shunt-feedback inverter on each side in place of the degenerated cells into resistive loads: the gain is
       the ratio of the feedback resistor to the input resistor, so it holds over the corners, and the loop divides
       the stage's own compression. The coarse control becomes four gain states 3 dB apart, set by switched input
       resistors through transmission gates at the virtual ground, with values chosen for measured 3 dB steps at a
       loop gain of at least 3 in every state (LR3). The output sits at the inverter's trip point, so the vbias
       holder goes.
     - coarse[1:0] for coarse; vbias dropped
   * - vga_ldo
     - The pass device doubles to 12000 fins for the higher vddr at the slow corners. The sink doubles with it, so
       the pass-gate pole stays where it is, and the Miller network is sized again for at least 50 degrees at every
       corner and crossing (LR2).
     - unchanged
   * - rx_seq, rx_regs, rx_logic
     - The AGC steps the coarse state up when the code pins at 15 below target and down when it pins at 0 above it,
       moving the code five steps back, and reports saturation only at state 3 and code 15 or at state 0 and code 0.
       The register's coarse field is two bits.
     - coarse_o[1:0]
   * - model
     - The post-amplifier's coarse step is one of four characterised gains, and the characterisation measures each.
     - parameters only

Budgets
~~~~~~~

The figures below were measured on copies of the netlists at 39d16f3, run outside CI on the schematic, with the
reference as an ideal current of the values above (its circuit is not drawn yet). The post-amplifier on them has an
80-fin inverter (lvt PMOS, slvt NMOS), 1.5 kohm input and 6.2 kohm feedback resistors, and one switched 3.75 kohm
input resistor for the coarse step.

.. list-table:: Headroom at the slow corners (ldo bench, 12000-fin pass device)
   :header-rows: 1

   * - Corner
     - reference (uA)
     - vddr (mV)
     - dropout margin (mV)
     - phase margin (deg)
   * - ss_cold
     - 2.80
     - 573
     - 20.0
     - 46.4
   * - ss_hot
     - 4.55
     - 543
     - 11.0
     - 63.9
   * - ff_cold
     - 4.20
     - 557
     - 114.2
     - **43.4**
   * - tt
     - 4.30
     - 547
     - 68.9
     - 50.4

vddr stays under the 0.58 V that the LDO can give at ss_cold. The wider pass device is what keeps ss_hot out of
dropout: with the present 6000 fins its margin is -2.5 mV, because the pass device's V* is largest at 105 C. The
present compensation leaves ff_cold under the 45 degree row with the larger pass gate, so it must be sized again.

At ff_hot one diode-connected fin at the reference's 3.41 uA keeps 95 mV of rest margin for the slvt NMOS and 140 mV
for the lvt PMOS (DC operating point, V* as 2 Id/gm), against 86 and 70 mV for the present slvt cells at 2 uA a fin.
The post-amplifier's output swings 75 mV on each side, so the NMOS keeps 20 mV beyond it and the loop takes the rest
of the curvature. Each stage's own ratio at the codes that the bench picks at 240 mVppd, VGA, CTLE and
post-amplifier, is 0.980, 0.986 and 0.971 at ss_hot and 0.983, 0.989 and 0.966 at ff_hot, against 0.946, 0.948 and
0.958 and 0.951, 0.957 and 0.943 today. The post-amplifier is now the largest loss, because its loop gain is only
about three.

.. list-table:: Rows that the change acts on, measured on the copies (vga_ctle, ctle, vga and ldo benches)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - spacing ratio at 240, 120 and 140 mVppd
     - 0.965, 0.980, 0.980
     - 0.936, 0.959, 0.955
     - 0.966, 0.989, 0.985
     - 0.974, 0.989, 0.987
     - 0.937, 0.949, 0.945
   * - CTLE boost at 4 GHz (dB)
     - 10.91
     - 11.04
     - 11.33
     - 10.16
     - 9.96
   * - VGA range (dB), smallest and largest step (dB), lowest bandwidth (GHz)
     - 8.34, 0.46, 0.65, 18.7
     - 8.23, 0.46, 0.64, 15.7
     - 8.43, 0.47, 0.65, 16.8
     - 8.39, 0.46, 0.65, 22.7
     - 8.18, 0.45, 0.64, 20.9
   * - post-amplifier gain (dB), coarse step (dB), bandwidth (GHz)
     - 10.07, 2.19, 8.6
     - 9.64, 2.08, 7.8
     - 10.40, 2.25, **7.4**
     - 10.22, 2.23, 9.8
     - 9.47, 2.06, 10.3

The three crossed corners of the spacing rows gave 0.929 (ff_hot, resistors and capacitors 20% high, 240 mVppd),
0.958 (ss_hot, 20% low, 120 mVppd) and 0.949 (ff_hot at 0.665 V, 120 mVppd), against 0.784, 0.911 and 0.867 today,
but the first two held the reference at the locked corner's current. At the current that the reference's law gives
for the crossed resistors, ff_hot with resistors 20% high gives 0.914, and ss_hot and ss_cold with resistors 20% low
lift vref to 611 and 614 mV, out of the LDO's reach (LR1).

AGC window. The settled outer level at the post-amplifier output, with 240 mVppd at code 0 and the coarse step
clear, and with 120 mVppd at code 15 and the coarse step set, is held against the threshold of the Vo code (83) that
the present DAC gives at each corner (doc/attempts/agc_span.rst). The top margin is the threshold over the first
level and the bottom margin the second level over the threshold, and both must be positive.

.. list-table:: AGC window on the copies, two coarse states (schematic, settled levels)
   :header-rows: 1

   * - Corner
     - 240 mVppd, code 0 (mV)
     - 120 mVppd, code 15 (mV)
     - threshold of code 83 (mV)
     - top margin (dB)
     - bottom margin (dB)
   * - tt
     - 136.4
     - 219.6
     - 150.5
     - 0.85
     - 3.28
   * - ss_hot
     - 135.2
     - 209.0
     - 139.2
     - 0.25
     - 3.54
   * - ss_cold
     - 158.3
     - 261.2
     - 167.8
     - 0.51
     - 3.84
   * - ff_cold
     - 125.5
     - 205.8
     - 159.5
     - 2.08
     - 2.21
   * - ff_hot
     - 107.2
     - 165.9
     - 174.9
     - 4.27
     - **-0.46**

Each corner has 3.8 to 4.4 dB of window beyond the input range, but the windows sit 4.0 dB apart from ss_cold to
ff_hot, from the termination's 2 dB, the DAC's threshold at the Vo code (0.7 dB low at ss_hot and 1.3 dB high at
ff_hot) and the rest of the chain. The four coarse states add a state below and one above. With the resistors of
the copies the coarse step is 2.06 to 2.25 dB, and a second switched resistor for state 3 at ff_hot adds only
1.41 dB more, because the loop gain falls as the input resistance falls, so the bottom margin there reaches only
0.95 dB and the top margin at ss_hot about 2.3 dB (LR3). A threshold whose step at the Vo code holds over the corners
would centre the windows further, and belongs to the DAC's own change.

Weighed and not taken
~~~~~~~~~~~~~~~~~~~~~

A lower outer-level target shrinks every stage's swing, but the spacing row is taken at a 150 mV outer level, the
VGA's input loss does not fall with it, and it costs the eyes in proportion. The constant-gm reference alone moves
the spacing by less than 0.01. Less fixed gain in the post-amplifier moves the gain into the VGA and costs ff_hot
0.03. lvt PMOS without the reference drops the present LDO out at ss_cold (-6.0 mV at vddr 588 mV). The slvt cells with
the shunt-feedback post-amplifier and the attenuator give 0.919 at ss_hot and 0.895 at ff_hot, so the lvt PMOS is
needed. The shunt-feedback post-amplifier without the attenuator (with 4.65 kohm feedback) gives 0.905 at ss_hot and
0.915 at ff_hot, so the attenuator is needed too.

As built
~~~~~~~~

The blocks follow the table above, with four departures where the build answered what the review left open.

The post-amplifier has two shunt-feedback stages on each side rather than one. An inverter's open-loop gain near 15
can't hold a loop gain of 3 at the 16 dB of the top state, and one stage gave only 7.4 to 10.3 GHz. The first stage
(1.6 kohm in, 72 and 56 fins) takes the 6 dB step on coarse1 and the second (2 kohm in, 112 and 64 fins) the 3 dB
step on coarse0. Each step shorts part of a feedback resistor through a 16-fin transmission gate at the virtual
ground, so the CTLE sees the same input resistor in every state. A small cross-coupled pair on the first stage's
output raises its loop gain, and 0.55 and 0.8 fF from each virtual ground to the opposite output cancel most of the
inverters' gate-drain capacitance. The loop gain, taken as the return ratio at 1 MHz with each stage's loop broken at
the inverter gates and the chain and slicers attached, is 3.3 to 6.3 in the first stage and 4.0 to 8.6 in the
second over the corners and states (a deck outside the benches, with the ideal reference of the budgets).

The reference is a weak-inversion beta multiplier on 60.5 kohm with a four-fold output into the replica, a start-up
path of 0.35 uA and a clamp. A clamp at a fixed 0.575 V kept ss_cold with fast passives in regulation but not
ss_hot, where the pass device's saturation voltage is largest. The clamp's knee sits a drop proportional to absolute
temperature below vdd (92 mV at tt, 114 mV at ss_hot, 68 mV at ss_cold), as the pass device's saturation voltage
does, and a pair that compares vref with the knee steers an 8-fin PMOS that takes current from the replica. The
master mirror's LDO leg goes, and the cell copy and the DAC's reference are as they were (LR5). The current follows
the law of the table within -6% (ss_cold) and +6.5% (ff_hot), mostly through the output's drain-induced shift with
the supply.

The LDO keeps the doubled sink and driver. Its margin was lost not at the pass gate but at the sink's gate node, which
also biases the tail and the replica, where the sink's gate-drain capacitance coupled the pass gate's swing back.
0.2 pF on that node and 110 kohm in the Miller network (from 100) give at least 56.8 degrees at every corner and
crossing run, at both loads (LR2).

The vga_ctle bench prints the spacing at a 180 mV outer level (spacing_ratio_180mv) and the settled outer levels at
both ends of the AGC window (state 0 at code 0 with 240 mVppd, state 3 at code 15 with 120 mVppd), and the ctle
bench prints the post-amplifier's gain, bandwidth and output level in each state and the three steps. A project row
holds spacing_ratio_180mv at 0.92 at every corner, and another holds the transistor lane at 120 mVppd at ff_hot to
zero errors (LR4).

Review
~~~~~~

The change was read against the specification by a reviewer who had no part in it, with short runs of the ldo,
vga_ctle, ctle and slicer benches on copies of the measured netlists. The reviewer found no peaking in the
post-amplifier's loop at any corner or coarse state with the twelve slicers and the route, found that five codes
(2.69 to 2.77 dB at ff_hot) overlap the coarse step so the AGC can't bounce between states, and that the longest
AGC path to state 3 takes about 21 of its 32 steps. Eye height and width on transistors, the slicer's trimmed
offset, the real reference's start-up and the lane's CPU time were not checked. The faults follow, with the changes
above that answer them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - The crossed-corner runs held the reference at the locked corner's current. At 4.30 uA times T/298.15 K over
       rscale, ss_hot with resistors 20% low takes 6.82 uA, vref reaches 611 mV at 0.665 V, and the LDO leaves
       regulation (649 mV at light load, -69 mV of dropout margin at heavy load). ss_cold with resistors 20% low gives
       614 mV and -20.7 mV. ff_hot with resistors 20% high falls to 4.55 uA, vddr to 466 mV, and the spacing to
       0.914.
     - high
     - A clamp on the replica's node limits vref near 0.575 V, and the copies write the reference as an expression
       of rscale and temperature. The spacing at ff_hot with slow passives must be met at its true current.
     - ldo bench at ss_hot and ss_cold with resistors and capacitors 20% low, vga_ctle at ff_hot with them 20% high
       (make crossed), and the spacing row of that crossing.
   * - LR2
     - The 12000-fin pass device halves the pass-gate pole, and the LDO's phase margin falls to 43.4 degrees at
       ff_cold (45 required) and 46.4 at ss_cold.
     - high
     - The sink current doubles with the pass device and the Miller network is sized again, for at least 50 degrees.
     - ldo_phase_margin at the five corners and the crossed corners, at both loads.
   * - LR3
     - The coarse step on the copies is 2.06 to 2.25 dB, and a state 3 resistor for a nominal 3 dB adds 1.41 dB at
       ff_hot, so 120 mVppd at code 15 gives 195.1 mV against the 174.9 mV threshold, 0.95 dB, not 2.5. The window
       was also taken on settled levels at boost 0, while the lane picks boost 1 at ss_hot and ss_cold.
     - medium
     - Input resistors chosen for measured 3 dB steps, with the loop gain held at 3 or more in every state, and the
       window taken at the sampling instant at the boost that the lane picks.
     - The ctle bench prints every coarse step. Training at 120 and 240 mVppd at every corner on the model, and the
       lane's own training at its boost.
   * - LR4
     - The AGC aims at the threshold of the Vo code, 174.9 mV at ff_hot, not at the bench's 150 mV, so each side
       swings 87.5 mV against 95 mV of NMOS rest margin. There the spacing is 0.930 at code 13 (177 mV) and 0.914 if
       training pins at code 15 (195 mV), and the vga_ctle rows, taken at 150 mV, do not see it.
     - medium
     - The vga_ctle bench also prints the spacing at a 180 mV outer level, above every corner's Vo threshold, and
       the lane prints its own outer level and spacing at the sampling instant. A DAC step that holds at the Vo code
       removes the cause.
     - The project row spacing_ratio_180mv at every corner, and the lane's printed outer level and spacing, which
       the sign-off run of 9fa817e gave as 178.1 mV and 0.852 at ff_hot before the change.
   * - LR5
     - The copies moved the bias block's cell copy to lvt PMOS, which shifts the DAC replica's common node: the LSB
       goes from 2.171 to 2.213 mV at ff_hot, and the LSB spread there from 8.5 to 10.6%.
     - low
     - The cell copy stays slvt, so the DAC and its reference are unchanged by this change.
     - slicer bench, with its mismatch run, on the built tree.

Status after the build
~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the whole sign-off run of .ci/run on a clean clone of fd6b4be (schematic, training on the
model), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Fault
     - Result
   * - LR1
     - The clamp holds vref at 547.9 mV at ss_hot and 582.2 mV at ss_cold with every resistor and capacitor 20% low,
       where the reference gives 4.72 and 3.08 uA, and the LDO keeps 5.0 and 11.4 mV of dropout margin (ldo bench in
       ``make crossed`` on the built tree, doc/runs/crossed_corners.csv). The spacing at ff_hot with them 20% high is
       0.927 (spacing_ratio_slow_passives), at the reference's own current there (4.86 uA).
   * - LR2
     - The phase margin is at least 58.6 degrees at the five corners (ff_cold) and 56.8 degrees at the eight
       crossings (ff_cold with resistors and capacitors 20% high, ``make crossed``), at both loads.
   * - LR3
     - The coarse steps are 3.02 to 3.23 dB at every corner (ctle bench), with loop gains of 3.3 to 8.6 (a deck
       outside the benches). Training ends clean at 120 and 240 mVppd at every corner in 1.35 to 3.08 us, and the
       lane's own training at the boost it picks ends with no flag at every corner. 120 mVppd at ff_hot ends in state 3
       at code 13.
   * - LR4
     - spacing_ratio_180mv is 0.923 at ss_hot and 0.926 at ff_hot, and at least 0.960 elsewhere. The lane's outer level
       at its sampling instant is 139 to 182 mV, and its spacing there is 0.916 at ff_hot (182 mV) and at least 0.941
       elsewhere. That lane figure is no row. It lies under 0.92 at the largest outer level of the corners, and why it
       falls below the settled figure at 180 mV (0.926) was not traced.
   * - LR5
     - The cell copy and the DAC's reference are as they were. The LSB at tt is 1.880 mV before and after. The spread
       moved with the post-amplifier's output level and the lvt replica cell, to 12.1% at ss_hot and 9.3% at ss_cold
       (signoff/pending, dac_lsb_spread).

Found after the build and not yet answered: the noise at the slicer inputs rose from 3.6 to 6.7 mV rms at tt and the
budget's error-rate estimate from 2e-29 to 6e-10 (signoff/pending, noise_margin). The attenuator lowers the signal
against the VGA's input noise by 3 dB, as the review's open items had said without a run, and the share of the
post-amplifier was not traced.

Noise at the weak end of the input range
----------------------------------------

The linearity change moved the chain's gain toward its back: 3 dB of attenuation before the VGA, the CTLE's 3 dB
input divider, and up to 16 dB in the post-amplifier. The noise budget was taken at VGA code 0, post-amplifier state
1 and boost 0 only, the setting of the strongest input, so it did not see what that costs at the weak end (NR1). At
the codes that the logic trains to, the noise at the slicer inputs and the error-rate estimate on the model's eye
are as below (model bench of branch 8fbe055 with the noise at the trained setting, every corner, schematic blocks;
1 ps rms of assumed jitter, thresholds at the eye centres). Over the band the CTLE gives 39 to 52% of the noise
power, its two 14 kohm active-inductor gate resistors and its input divider most, the post-amplifier 28 to 54% and
the VGA 9 to 27%, and 45% of the power lies above 8 GHz.

.. list-table:: Before the change (model bench, noise at the trained setting)
   :header-rows: 1

   * - Corner
     - 120 mVppd: setting, noise (mV rms), estimate
     - 240 mVppd: setting, noise (mV rms), estimate
   * - tt
     - (9, 2, 2), 10.20, 7.5e-6
     - (5, 1, 2), 7.34, 7.0e-9
   * - ss_hot
     - (10, 2, 1), 10.75, 1.9e-5
     - (4, 1, 1), 7.91, 1.2e-7
   * - ss_cold
     - (8, 2, 1), 9.72, 6.7e-7
     - (3, 1, 1), 6.96, 3.1e-10
   * - ff_cold
     - (12, 2, 3), 9.17, 2.0e-7
     - (2, 2, 3), 8.46, 1.0e-8
   * - ff_hot
     - (13, 3, 3), 13.07, 4.6e-5
     - (7, 2, 3), 9.49, 3.4e-8

A setting is (VGA code, post-amplifier state, boost). The change below acts on the noise bandwidth and on where the
chain takes its gain. It is written here to be read before it is built.

The change
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Block
     - Change
     - Ports
   * - postamp
     - A capacitor across each feedback resistor, at one time constant per stage (6 ps in the first, 20 ps in the
       second), so the closed loop rolls off above the Nyquist frequency and a stage's pole does not move with its
       switch. The post-amplifier's bandwidth falls from 15 to 19 GHz to 5.1 to 5.7 GHz at tt.
     - unchanged
   * - model
     - The harness places the phases at the linear eye's best instant for the boost and the post-amplifier state that
       training ends in. With the post-amplifier's poles near 5 GHz the eye's centre moves by up to 5 ps between states.
     - parameters only
   * - budget
     - The noise is taken from a .noise run at the setting that training ends in, and the estimate adds the slicers'
       own noise from a run (kT/C of the integration nodes through the pair's gain at the latch's take-over).
     - none

An input attenuator that leaves the path in the upper coarse states was written down and reviewed with this change,
and withdrawn after it was measured (Withdrawn, below).

Budgets
~~~~~~~

The figures below were measured on copies of the netlists of the change (schematic), with the model characterised
at each corner and the real logic trained on it by the boost program (scripts outside the benches). The noise is the
.noise at the slicer inputs from 1 MHz to 40 GHz at the trained setting, and the estimate leaves out the slicers' own
noise, which adds 0.4 to 1.2 mV in quadrature.

.. list-table:: Noise and estimate before and after the change, on the model with the real logic
   :header-rows: 1

   * - Corner
     - 120 mVppd: setting, noise (mV rms), estimate
     - 240 mVppd: setting, noise (mV rms), estimate
   * - tt
     - (9, 2, 2), 6.76, **7.6e-11**
     - (3, 1, 3), 5.10, 9.7e-15
   * - ss_hot
     - (9, 2, 2), 6.86, **1.7e-9**
     - (4, 1, 2), 5.21, 1.3e-14
   * - ss_cold
     - (7, 2, 2), 6.07, 2.4e-13
     - (2, 1, 2), 4.49, 2.3e-21
   * - ff_cold
     - (12, 2, 3), 6.48, **3.0e-12**
     - (1, 2, 3), 6.16, **1.5e-12**
   * - ff_hot
     - (12, 3, 3), 9.63, **3.4e-8**
     - (7, 2, 3), 6.98, 6.8e-13

Against the figures before the change, the noise at the weak end falls by a third to 6.1 to 9.6 mV and the
estimate by four to six decades, and at the strong end the estimate meets 1e-12 at four corners. The gain comes
from the noise bandwidth: at tt at 120 mVppd the chain's gain from the pads at 8 GHz falls to two thirds of that at
4 GHz, and the share of the noise power above 8 GHz from 45% to 10%. The weak end still misses 1e-12 at four corners,
because the chain takes most of its gain behind the VGA at the codes that 120 mVppd trains to: the CTLE gives 56 to
59% of the noise power there, its gate resistors and input divider most, and the post-amplifier 26 to 28%. ff_hot is the widest corner: its feedback time constants are
0.64 of tt's with resistors and capacitors 20% low, so the post-amplifier's poles sit at 6.8 to 8 GHz, and it runs
at 105 C in state 3 at boost 3.

Swing and headroom. The feedback capacitors carry no current, so vddr, vref, the LDO's load, the rest margins of
every stage and the settled levels of the spacing rows are as before. The copies that the budgets above were taken on
also had the mute's series gates at 64 fins, which halved their 7% share of the noise at 120 mVppd at tt. They were
set back to 32 fins, because the ctle bench's operating point then failed at ff_cold.

Withdrawn
~~~~~~~~~

The first form of the change also opened the input attenuator in coarse states 2 and 3, through a 1600-fin rvt switch
on coarse1, with coarse1's step in the post-amplifier's first stage cut to 3 dB, and gave state 2 a lowest code of 8,
so that an input that state 1 can serve never reached the VGA undivided. On the model it met 1e-12 at 120 mVppd at
every corner but ff_hot (1.4e-16 at tt, 7.0e-13 at ss_hot, 6.6e-12 at ff_hot). The vga_ctle bench on its copy at
ff_hot gave 0.909 for spacing_ratio_180mv (0.926 before), 0.933 at 120 mVppd (0.954) and 0.9205 with slow passives
(0.927), and its AGC moved back and forth between states 1 and 2 at 0.665 V. The lowest code pushes an input that needs
more gain at a low-gain corner, such as 240 mVppd with a 180 mV target at ff_hot, onto VGA code 10 in state 1, where
the VGA compresses, and without it that input would reach the VGA undivided in state 2. The AGC judges by gain
alone, so it can't tell a strong input at a low-gain corner from a weaker one at a high-gain corner, and the switch
was withdrawn. The measurements are in doc/attempts/noise_margin.rst.

Weighed and not taken
~~~~~~~~~~~~~~~~~~~~~

One capacitor across each whole feedback path, 2.5 fF, gave the same noise, but a stage's pole then moved with its
switch (5.4 to 7.8 GHz at tt) and the logic's instant, taken in state 0, sat 5 to 10 ps before the eye's centre in
the other states. 4 fF across each whole path closed the ss_hot eye at 120 mVppd to 62 mV. The CTLE's gate resistor
halved, with 4 fF more at its gate for the same zero, cut the low-frequency noise at tt from 66 to 56 nV/sqrt(Hz) at
the slicers, but the load peaked more, the boost program chose other codes and the estimate got worse at four corners
on the same copies. A lower impedance in the CTLE and post-amplifier from the energy margin, and the CTLE's divider
replaced by a cell ratio, were not tried, because each moves every gain of the AGC window and the second gives the
CTLE's cells 1.4 times their swing.

Review
~~~~~~

The change, in its first form with the attenuator's switch and state 2's lowest code, was read against the
specification by a reviewer who had no part in it, with the logic's unit checks, the vga_ctle bench on a copy at
ff_hot, the model on the copies' characterisations and AC runs of the front end in both switch positions. The reviewer
found the noise figures reproduced (7.35 mV rms and the same shares at ff_hot at (12, 3, 3)), the feedback
capacitors' time constants as stated, the harness's instant table indexed as the testbench reads it, and the
switch's closed resistance and open node sound at ff_hot. The four faults below all concern the switch and the lowest
code, and were answered by withdrawing both. The switch's charge injection at a handover and its operating point away
from ff_hot were not checked.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NR2
     - State 2 code 10 gives 0.45 to 0.51 dB more than state 1 code 15, so with state 2's lowest code at 10 a target
       between them has no end point: at tt at 150 mVppd the train program ends unsettled after 96 AGC steps, and the
       boost program at tt at 120 mVppd ends at (15, 1, 2) with the same flags, which the model bench did not print.
     - high
     - The lowest code is withdrawn, so every handover again keeps five codes of overlap. The noise bench prints the
       boost program's flags and ``noise.boost_clean``, and the sensitivity counts a flagged training as missing.
     - The training row at 120 and 240 mVppd at every corner, ``noise.boost_clean``, tests/test_sensitivity.py.
   * - NR3
     - With the switch open about 0.6 pF leaves each pad, and the pads' response changes (state 2 over state 1 at
       ss_cold: +15% at 4 GHz, +55% at 8 GHz, the pulse 10 ps earlier), while the model scaled state 1's pulse by one
       gain. The instant then kept 58 to 82% of the linear eye in states 2 and 3 (ss_cold state 3: 362.9 ps against
       340.7 ps).
     - high
     - The switch is withdrawn, so the pads' load is the same in every state.
     - Not applicable after the withdrawal. The instant by state remains and is covered by the eye rows and
       ``lane.model_eye_error_pct``.
   * - NR4
     - spacing_ratio_180mv at ff_hot falls to 0.9096 (0.9263 before), because the lowest code puts 240 mVppd with a
       180 mV target onto state 1 code 10; spacing_ratio_120 falls from 0.9537 to 0.9334.
     - high
     - The switch and the lowest code are withdrawn, so the AGC's states are as before.
     - The spacing rows at every corner and crossing (vga_ctle bench).
   * - NR5
     - The bench's check of state 2's entry was taken at a 150 mV target. At ff_hot's real target, 153 and 162 mVppd at
       state 2 code 10 give 0.910 and 0.901.
     - medium
     - Withdrawn with the switch; the check is gone from the vga_ctle bench.
     - Not applicable after the withdrawal.

Status after the build
~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the whole sign-off run of .ci/run on a clean clone of 774dbea (schematic, model for the
estimates).

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Fault
     - Result
   * - NR1
     - The noise at the trained setting is 6.2 to 10.0 mV rms at 120 mVppd and 4.5 to 7.1 mV at 240 mVppd, against 9.2
       to 13.1 and 7.0 to 9.5 before. The estimate meets 1e-12 at 240 mVppd at four corners (ff_hot 3.0e-12) and at
       120 mVppd at ss_cold only (tt 2.0e-10, ss_hot 3.8e-9, ff_cold 4.9e-12, ff_hot 2.3e-8), so both rows stand in
       signoff/pending with the attempts of doc/attempts/noise_margin.rst.
   * - CR2
     - The model bench takes its noise at the boost that training ends on: boost 2 or 3 at every corner and swing.
   * - NR2 to NR5
     - Withdrawn with the attenuator's switch. Training ends clean at 120 and 240 mVppd at every corner in 1.49 to
       3.22 us, and the boost program's training is clean at every corner and swing (``model.boost_clean``).

The whole sign-off run of 294edd9, in which the estimate at 120 mVppd comes from a noise bench and the one at 240
mVppd from the lane bench's own estimate at its codes (the same code on the same codes), gave the same noise at every
corner and swing, the same settings and the same estimates but at tt (1.9e-10 and 2.7e-17, after the slicer-noise
run was centred on the code-0 threshold); the boost program's training is clean at every corner (``noise.boost_clean``).

The lane keeps every row it met before. Its eyes are 72.3 to 98.6 mV high against 76.3 to 97.9 mV before, and their
smallest width falls from 0.616 to 0.464 UI at the slow corners, where the feedback capacitors' time constants are
1.44 times tt's. The spacing rows, the VGA's rows, the CTLE's boost and the LDO's phase margin are as before, since
the capacitors move no DC level and sit behind the vga_ctle bench's settled levels.

Thresholds at the eye centres
-----------------------------

In mission the thresholds are placed by arithmetic on DAC codes (trim - round(2 Vo / 3), trim, trim + round(2 Vo /
3)), and the DAC's step is not even over its codes. At tt codes +50 and -50 give +86.2 and -75.9 mV about a code-0
threshold of +0.5 mV, so the step above zero is 13% larger than below it, and the large codes expand. The lane now
prints each eye's threshold error, the largest distance over the four phases between a slicer's threshold at its
mission code (read through the slicer bench's measured threshold curve of the corner) and the eye's vertical centre
at the sampling instant (the midpoint of the lowest sample above the eye and the highest below it, over the compared
symbols). The table gives the figures before any change, from the waveforms and characterisations that the whole
sign-off run of ddf3c37 left in its lane folders, measured again with this code (schematic).

.. list-table:: Threshold error before the change, mV (lane bench, transistors; model in brackets)
   :header-rows: 1

   * - Corner
     - lower
     - middle
     - upper
   * - tt
     - 12.2 (12.6)
     - 3.9 (3.4)
     - 2.5 (5.1)
   * - ss_hot
     - 12.6 (13.2)
     - 0.7 (0.7)
     - 6.9 (7.3)
   * - ss_cold
     - 11.9 (14.2)
     - 1.7 (1.1)
     - 9.2 (10.9)
   * - ff_cold
     - 20.8 (20.9)
     - 2.1 (2.0)
     - 2.7 (4.1)
   * - ff_hot
     - 24.0 (21.7)
     - 2.6 (2.0)
     - 10.7 (9.5)
   * - ff_hot, 120 mVppd
     - 28.7 (27.8)
     - 2.4 (2.6)
     - 15.5 (15.2)

Every lower threshold sits above its eye centre and every upper one below it. The four phases' thresholds are equal,
because the lane deck has no mismatch.

The change
~~~~~~~~~~

Training gains a centring step between the AGC and mission, in which the logic finds both edges of every slicer's
eye at once and places each threshold midway between them. It needs the PRBS7 training pattern that the checker
already expects. The table and the paragraphs below are the change as built, after the review that follows them.

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Block
     - Change
     - Ports
   * - rx_seq
     - A centre state (5) follows the AGC wherever mission followed it before, including the saturated, unsettled and
       step-limited endings. It counts as training (training_o), so register writes to the trims and gain are dropped
       and the margin scan can't start. It holds the arithmetic mission codes on its DAC outputs and ends in mission
       when rx_centre is done, or with centre_timeout set when a step outlasts the timeout register. Two thirds of
       Vo is registered, which takes the divider off the DAC and register-read paths.
     - centre_step_i, centre_done_i, centre_timeout_o
   * - rx_centre (new)
     - Reference, compare, edge search and check, below. Its DAC outputs follow rx_seq's except while it searches,
       and in mission after a search that finished, when each slicer takes its centred code.
     - clear_i, enable_i, apply_i, valid_i, therm_i, data_i, dac_i, dac_o, step_o, done_o, nolock_o, fail_o
   * - rx_regs
     - status[3:0] = 5 while centring, status[18] centre_timeout, [19] centre_nolock, [20] centre_fail. status[8]
       also needs all three clear.
     - centre_timeout_i, centre_nolock_i, centre_fail_i
   * - rx_logic
     - The margin scan's mission codes are rx_centre's output. The dac register still reads the codes driven.
     - none outside

Reference. A word whose 32 bits all follow from the 7 bits before it (bit t is bit t-7 xor bit t-6), and whose last
seven bits are not all zero, seeds a PRBS7 register. The seed holds when the next 8 words each differ from the
register's prediction in at most 2 bits, and the register then runs on its own, 32 bits a word, so that errors made
while a threshold is moved do not reach it. A word that differs in more bits sends the block back to seeding. If no
seed holds within 64 words the step ends with centre_nolock set.

Compare. Each expected word gives 16 expected levels (Gray-decoded as the data path decodes) and from them the bit
that each slicer must decide: slicer 3k + j, of phase k, sees symbols 4m + k of the word and must decide 1 when the
expected level lies above its eye (level index above j). A slicer is dirty for a step when any of its decisions in the
counted words disagrees.

Edge search. Each slicer holds an upper and a lower edge code. The upper pass starts from the arithmetic code c0 and
tries the edge plus 32, 16, 8, 4, 2 and 1 in turn, keeping a trial that is clean, so the upper edge ends at most 63
above c0. The lower pass starts from the upper edge and walks down in the same way. Trial codes are clamped to -128
and 127. The clean codes of one slicer form one run about its eye, because moving the threshold away from the eye only
adds errors of one kind, so halving from a clean start finds the run's edges. The next trial codes are loaded one
slicer a clock through one adder, and each step then waits 8 words and counts 32 words, in which each slicer sees
all 127 symbols of the PRBS7 period once, so the edges are those of the whole pattern's eye for that slicer.

Centre. The centred codes are loaded one slicer a clock as well, each phase's lower and upper slicers ahead of its
middle one. A slicer's code is (upper edge + lower edge) / 2, a half code rounded up for an upper slicer and down for the others, toward the side where the DAC's step is the larger (every half code was rounded down until the monitor's load moved ff_hot's upper eye, doc/design_notes.rst). A middle slicer's eye can span the DAC's sign
change, where the step above zero can differ from the step below it. The outer eyes are equal in volts, so their
heights in codes (h_lower, h_upper) differ as the two steps do, and the middle code moves by (h_lower - h_upper) m /
(2 h), rounded and at most 4 codes, where m is the part of the middle eye on the sign change's shorter side and h its
height. A lower slicer whose lower edge is -128 is marked, because that edge is the DAC's end and not the eye's, and
the middle slicer of its phase takes no shift.

Check. The centred codes are held for one more step of 8 and 32 words. A slicer that is marked, or dirty at its
centred code, keeps its arithmetic code in mission and sets centre_fail.

Time-out. The reference wait and every step restart the step clock, and a step that does not end within the timeout
register's count of word clocks ends centring with centre_timeout set. Training then goes to mission at the arithmetic
codes, as an unsettled AGC does. Every centring flag leaves status[8] clear.

Budgets
~~~~~~~

The step takes 9 to 64 words for the reference, then 13 steps of 12 loading clocks and 40 words, about 1.4 us at
2 ns a word. On the committed tt characterisation training takes 3.0 to 4.9 us in the logic bench's cases against
50 us. The boost program trains at each of the eight boosts, so its simulated time grows by about 11 us. rx_centre
holds about 320 flip-flops (three 8-bit codes and a dirty bit a slicer, the reference, two heights and the counters).
A first form of the block with an adder for every slicer's trial and centre grew the logic's area from 1040 to
1578 um2 (stock flow, 32% utilisation). Loading one slicer a clock keeps one adder for all of them, and the logic is
1488 um2 at the flow's new 24% utilisation (flow runs outside CI; design notes).

The transistor lane gives its threshold errors at the codes that the logic ends on in the model, so what the lane
prints depends on how well the model's eye stands for the transistor eye at the sampling instant. The model's DAC
curve is the slicer bench's measurement at a few codes, interpolated between them, so the characterisation now
measures 11 codes (-128, -80, -65, -50, -25, 0, 25, 50, 65, 80, 127) where it measured 7. The search places each
threshold at the middle of its eye in codes, which is the middle in volts where the DAC's step is even across the eye.
Where the step changes across the eye, as at large codes on today's DAC, the threshold moves by about the step's
change times the eye's height in codes over 8 (0.6 code at tt on the upper eye).

The harness now moves the phases to the trained state's sampling instant when centring starts, rather than after
training, so that the thresholds are centred at the instant at which the lane then samples.

Weighed and not taken
~~~~~~~~~~~~~~~~~~~~~

A count of the lower slicers' hits toward 7/8 (the outer-level search that the AGC runs on the upper slicers), with
each mission step taken as two thirds of its own side's code, was proposed by DR17. It centres on the levels' medians,
which move with the ISI of the outer levels, and leaves the middle thresholds at the trims, which miss the middle eye's
centre by up to 3.9 mV in the table above. A margin scan of each slicer in turn through the checker takes twelve scans
of two edges, about 25 us, because the checker's mismatches cannot be told apart by slicer.

Review
~~~~~~

The change, in the form first written (a reference locked on 8 words that agree in every bit, no check of the
centred codes, a time-out as the only flag and no change to training_o), was read against the specification, the plan
and the logic by a reviewer who had no part in it, with short checks of the PRBS7 recurrence, the phases' coverage of
the pattern and the search's halving. The reviewer found the alignment of the expected word with the slicers, the
coverage, the single clean run from a clean start, the upper slicers near code 127, the middle slicer, the 63-code
range, the fall-back to arithmetic codes after a time-out, the training time and the counter widths sound. The five
faults below were answered before the change was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TC1
     - Nothing confirmed that the start code or the result is clean. A start that errs once a PRBS period blocks a
       lock that needs 8 clean words, and on silicon a dirty c0 on one phase lets the reference lock and the halving
       returns offset 0 (a clean run 9 to 14 codes below c0 is missed by trials 32, 16, 8, 4, 2 and 1), with
       status[8] set.
     - high
     - The seed needs one self-consistent word and then at most 2 bits off in each of 8 words. A check step at the
       centred codes returns every dirty slicer to its arithmetic code and sets centre_fail.
     - Unit cases centre_clamp (a marked slicer returns to its arithmetic code), mission cases of tb/rx_logic_tb.sv;
       the lane's threshold_error row.
   * - TC2
     - All-zero data (light lost after the AGC) satisfy the recurrence, so the reference locks on zeros and every
       middle slicer ends near trim + 31.
     - medium
     - A seed whose last seven bits are all zero is refused, so zeros never lock and the step ends with
       centre_nolock.
     - Unit case centre_no_pattern and logic bench case centre_no_pattern (data that never lock).
   * - TC3
     - The centre state was outside training_o: a scan pulse during centring started the margin scan on slicer 1
       at code -128, trim writes could move c0 between the passes, rx_seq's step clock stopped, and nothing cleared a
       finished search at a new training.
     - medium
     - The centre state counts as training. rx_centre is cleared by a train pulse and returns to idle when its state
       is left. The dac register stays on the codes driven.
     - Unit cases timeout_calibrate, timeout_agc, centre_timeout, scan and manual.
   * - TC4
     - Data that are not PRBS7 (scrambled traffic, or swapped P and N, 125 of 256 bits off) never lock, so training
       waited the whole timeout register (131 us at 65536 word clocks) and reported a time-out.
     - medium
     - The reference wait is bounded at 64 words and ends with its own flag, centre_nolock, apart from
       centre_timeout (phases stopped). Both clear status[8].
     - Unit cases centre_no_pattern and centre_timeout, logic bench case centre_no_pattern.
   * - TC5
     - A lower slicer whose trials reach the clamp at -128 reads that clean code as its lower edge (ss_hot, trim -55:
       code -128 lies above the -3 level's top), so its centre lands a few codes high.
     - low
     - A lower edge at -128 marks the slicer, which keeps its arithmetic code with centre_fail set, and its phase's
       middle slicer takes no shift.
     - Unit case centre_clamp.


Status after the build
~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the whole sign-off run of .ci/run on a clean clone of a229747 (lane bench on the
schematic, model in brackets), with the DAC's matched sign drivers (doc/attempts/dac_span.rst, attempt 4) and the
centring logic.

.. list-table:: Threshold error after the change, mV (lane bench, transistors; model in brackets)
   :header-rows: 1

   * - Corner
     - lower
     - middle
     - upper
   * - tt
     - 0.00 (0.44)
     - 2.51 (2.02)
     - 0.91 (3.55)
   * - ss_hot
     - 0.57 (0.03)
     - 0.65 (0.68)
     - 2.62 (2.87)
   * - ss_cold
     - 0.95 (1.24)
     - 1.80 (1.25)
     - 2.94 (4.65)
   * - ff_cold
     - 0.47 (0.52)
     - 2.10 (1.95)
     - 2.46 (3.91)
   * - ff_hot
     - 0.33 (1.31)
     - 2.68 (2.06)
     - 3.52 (3.06)
   * - ff_hot, 120 mVppd
     - 1.72 (0.88)
     - 2.42 (2.65)
     - 3.07 (2.82)

Every threshold now lies within 3.52 mV of its eye's centre on transistors, against 2.5 to 28.7 mV before, and the
row ``threshold_error`` (at most 5 mV) is met at every corner. The lanes are error-free at every corner and swing.
Training ends clean in 2.58 to 4.45 us. The noise bench's model figures at 120 mVppd are 2.49 to 5.12 mV
(``noise.model_threshold_error_mv``, worst at ss_cold), where the transistor lane is not run. The upper thresholds
miss most, by up to 1.3 mV more in the model than on transistors, because the DAC's step changes across the upper
eye (Budgets, above). The slicer bench gives the step above and below code 0 within 0.37% of each other at tt
(``dac_step_asymmetry``) and within 1.8% at every corner and crossing. Of the four DAC rows, dac_span_low_supply is
now met (511.5 mV), and dac_span (461.7 mV at ss_hot), dac_lsb_spread (15.8% at ss_cold) and
dac_lsb_spread_fast_passives (25.2%) stay open in signoff/pending with the attempts of doc/attempts/dac_span.rst.

In-service monitor slicer
-------------------------

The only view of the eye inside the chip has been the vertical margin scan, which moves a data slicer's threshold and
counts the checker's mismatches, so it needs the PRBS pattern and takes the lane out of service. A thirteenth slicer,
the monitor, sits beside the data slicers on the post-amplifier's outputs with its own threshold DAC, and the logic
compares its decisions with the data decisions of the same symbols. It maps the eye's vertical edges on live traffic
and leaves the data untouched. The data slicers, their clocks and the logic's data path stay as they are. The
monitor's clock ckm is taken from ph0 through a buffer of its own, the connection that the phase interpolator replaces
later, so at home the monitor samples the symbols of phase 0 at phase 0's instant. The table and the paragraphs below
are the change as built, after the review that follows them.

The change
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Block
     - Change
     - Ports
   * - rx_lane
     - The slicer and thdac cells as the thirteenth slicer (xs12, xt12) on sp, sn, clocked by ckm from a monitor
       buffer (monbuf) on ph0. Its output m and ckm go to the logic.
     - adds m, ckm, mon0 to mon7
   * - monbuf (new cell)
     - Two inverters, 1 and 2 fins a side, sized for one slicer, two capture flops and 3 fF of route at the fan-out
       of clkbuf, which drives three slicers.
     - ckin, ckout, vdd, vss
   * - rx_seq
     - Calibration trims thirteen slicers. The monitor's ones are its four bits a word, so it sees 64 decisions a
       step like a data slicer. Its trim does not enter the cal_fail check, because the data lane must not fail on
       the monitor.
     - mon_i[3:0], trims 104 bits
   * - rx_monitor (new)
     - Captures m, aligns it with phase 0's symbols, drives the monitor's code, counts disagreements and walks each
       eye's edges, below.
     - see the datasheet
   * - rx_regs
     - ctrl[8] starts a monitor scan. Trim word 3 holds the monitor's trim, dac word 3 its code. mon_cfg, mon_lag and
       three mon_eye registers, status[21] to status[25].
     - monitor fields
   * - rx_logic
     - ckm_i and mon_i in, mon_code_o[7:0] out. The margin scan and the monitor scan exclude each other.
     - ckm_i, mon_i, mon_code_o
   * - flow
     - ckm is a fifth clock at ph0's waveform, and m arrives on it as the data bits arrive on their phases.
     - none

Capture. m is captured on the falling edge of ckm (ckmb), again on its rising edge, and then retimed on ph0, the
phase that begins the sampling edge's quadrant, two cycles after the sample. From there four monitor bits a word pass
a ph0 shift register and a ph2 copy into the word clock's domain, as the data do in rx_demux, which is unchanged. The
monitor's pipeline is longer than the data's, and the interpolator will change it with its quadrant, so the lag
between the monitor's bits and the data's symbols is found by the logic, never assumed. A lag search parks the
monitor at the middle eye's centre and counts, over one point of mon_cfg's words, the disagreements of the middle
eye's rule at each of lags 0 to 7 phase-0 symbols at once, and keeps the lag of fewest. A scan starts with one, and
mon_lag reports it with its count.

Code. In calibration, and in manual raw mode, the monitor's code is its trim, as a data slicer's is. Otherwise it
is its trim plus an offset. Idle, the offset parks the monitor at the middle eye's centre. For eye k (0 lower,
1 middle, 2 upper) the centre offset is phase 0's slicer k's mission code less that slicer's trim, taken from the
mission codes that training left, never from the codes driven, so that a margin scan cannot move it. The monitor's
own offset drops out through its trim.

Compare rule. While eye k is scanned, a phase-0 symbol counts as a disagreement when the monitor's bit differs from
(ones >= k + 1), where ones is the number of phase 0's slicers that decided 1 on that symbol, the level that the
decoder takes.

Scan. A start in mission, with no margin scan running, finds the lag and then runs the eyes set in mon_cfg, lower
first. For each eye the monitor first counts at the centre. From there it steps one code up at a time until the count
over 2^n words (after s settling words, at least 4) reaches the target. The last code below the target is the upper
edge. It then steps down from the centre in the same way for the lower edge. A step never goes beyond half of
round(2 Vo / 3) from the centre, which is the next level's expected centre, so the data decision stays a valid
reference. An eye whose centre already reaches the target is closed and gets no edges, and so is an eye whose edges
lie fewer than mon_cfg[31:27] codes apart (8 at reset). The second rule was added in the build: in the noiseless model
a closed eye still showed openings of 1 to 5 codes, because the monitor at the centre sits at the data slicer's own
threshold and decides as it does, so only the samples nearest that threshold disagree. An edge that reaches that
limit, or code -128 or 127, is kept with a limit flag. The edges are reported in codes. The in-service height of eye
k is the threshold at half a code above its upper edge less the threshold at half a code below its lower edge, which
is midway to the first codes that reached the target, read through the slicer bench's measured DAC curve of the
corner. On silicon the corner's curve is not known, so the height is also given against the AGC's Vo code, which
does not depend on the corner.

Time-out. Every point restarts a clock count, and a point that does not end within its own 2^n + s words plus the
timeout register's count of word clocks ends the scan with mon_timeout set and the monitor parked. A train pulse
aborts a scan.

Budgets
~~~~~~~

Load and kickback. The monitor adds one slicer's input pair to sp, sn, a thirteenth of the slicers' gate load. The
benches that load the post-amplifier with its next stage (ctle, vga_ctle and the characterisation's front end) now
load it with thirteen slicers. At home the monitor evaluates with phase 0's slicers, so phase 0's instant carries four
kickbacks instead of three, and the other phases' instants none from the monitor. Budget: at most 2 mV of data eye
lost at any corner, taken from the lane's eye heights against the whole sign-off run before the change.

Power. The slicer with its DAC takes about 0.125 mW and clkbuf about 0.375 mW at tt. monbuf drives a third of
clkbuf's load, so the monitor's share is about 0.25 mW against its 0.3 mW line, and the lane (0.116 pJ/bit) stays
far inside 0.75 pJ/bit. The lane bench's energy includes the monitor.

Scan time. With the reset mon_cfg (32 words a point, 4 settling words, a target of 1) a point takes 36 words, 72 ns.
At 240 mVppd the edges lie about 15 to 20 codes from each centre, so an eye takes about 40 points and three eyes about
9 us. 32 words give each phase-0 symbol of the PRBS7 period once, because 127 is odd, so with a target of 1 the edges
in the model are those of the whole pattern's eye at phase 0's instant.

Height against the waveform. In the model, which is noiseless, the reported height differs from the waveform's
smallest eye at phase 0's instant by the half-code rounding of each edge and the DAC curve's interpolation, a few
millivolts. The model's monitor row holds it within 10 mV at every corner. On silicon the front end's noise (4.5 to
7 mV rms at the slicer inputs) moves each edge inward by about the noise's quantile at the target over the symbols
counted, so a reading depends on n and the target and is smaller than the noiseless eye.

Counters. A point counts at most four disagreements a word over at most 2^15 words, 2^17, in an 18-bit counter; the
target is 16 bits.

On transistors. The transistor lane carries 152 symbols, 32 of them phase 0's in the compared window, at about
2 CPU seconds a symbol, while a scan with the reset mon_cfg takes about 4300 words. The lane therefore steps the
monitor's code through a staircase of nine codes, one a word, across the three eyes, checks every decision against
its threshold on the waveform, and counts the data errors made meanwhile. At tt the stimulus is deterministic, so
three more runs of the same stimulus put the monitor at a code of its own for each phase-0 sample and halve each
sample's flip code, the highest code at which the monitor decides 1, starting from the code of its sample in the
first run. The walk's edges with a target of 1 follow from the flip codes and phase 0's data levels, as they would
from a walk over those 32 symbols. The monitor's clock, its DAC and its decisions are the transistors' own; what the
search leaves out is the walk's order of codes.

Review
~~~~~~

The change, in the form first written (m captured on ph2 with phase 0's bits in rx_demux, a fixed alignment, no
interlock with the margin scan, the shared time-out and a free settle field), was read against the specification and
the plan by a reviewer who had no part in it. The reviewer found the compare rule at all three eyes with bubbles, the
walk's limit against the edges, the counters, the words a point, the scan time, the calibration's room and the power
sound, and ran no simulation. The five faults below were answered before the change was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IM1
     - The margin scan and the monitor scan could run together. The reset scan_cfg sweeps slicer 1, phase 0's middle
       slicer, and a point held at code -128 makes it decide 1 on every symbol, so a level -3 symbol decodes as one
       and eye 0's rule expects 1 where the monitor decides 0. A healthy lane reports two eyes closed.
     - medium
     - Each scan's start is refused while the other runs, and the centre offsets come from the mission codes that
       training left, not from the codes driven.
     - Unit case monitor_interlock.
   * - IM2
     - m captured on ph2 beside phase 0's bits cannot survive the interpolator. With d = 150 ps at home, m changes 200
       to 300 ps after ph0 against a ph2 edge at 250 ps, so whether a bit makes that edge depends on corner and
       overdrive, and a lag search cannot mend a setup violation. ckm also clocked nothing, and m had no input delay
       in the constraints.
     - medium
     - The capture of the plan (ckmb, ckm, then ph0) is built now in rx_monitor, rx_demux stays as it is, and the
       lag is found by the logic. ckm is a clock of the flow and m is constrained on it.
     - Flow slack; logic bench case monitor_mission; unit case monitor_scan, which finds the lag of 1.
   * - IM3
     - The 10 mV agreement with the waveform had no support. At ss_cold a 35-code middle eye read through tt's 1.97 mV
       a code is 13.9 mV low; the last code below the target on both sides reads up to 2 codes low; on silicon noise
       moves each edge inward by about 1.9 sigma with 32 looks at each symbol and a target of 1.
     - medium
     - Edges are reported in codes and the height is taken between the half codes beyond them through the corner's
       measured curve, and against Vo as well. The 10 mV row is held in the model at each corner's curve. Noise on
       silicon is stated under the budgets.
     - Model bench row monitor_height_error at every corner.
   * - IM4
     - The shared time-out of 1024 word clocks is shorter than a point of 2^10 + 4 words, so every first point timed
       out, and a larger register also loosened every training step.
     - low
     - A point's time-out is its own word count plus the timeout register.
     - Unit case monitor_timeout.
   * - IM5
     - With fewer than 3 settling words the samples taken at the previous code reach the count. From park at the
       middle eye's centre, eye 0's first point judges about 3 stale samples at 0 mV, and any level -1 symbol among
       them (58%) closes the eye.
     - low
     - At least 4 settling words, whatever mon_cfg holds.
     - Unit case monitor_settle, a settle field of 0.

Status after the build
~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the whole sign-off run of .ci/run on a clean clone of 9c103d2 (model bench on the model,
lane bench on the schematic), with the monitor in the lane deck, its load on every bench that loads the
post-amplifier, and its scan in the model bench at 240 mVppd.

.. list-table:: Monitor
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - in-service height less the waveform's opening, model (mV, row at most 10)
     - 0.00
     - 0.31
     - 1.03
     - 0.64
     - 0.16
   * - smallest in-service height, model (mV)
     - 82.8
     - 71.1
     - 82.9
     - 87.6
     - 90.9
   * - scan time with the reset mon_cfg, model (us)
     - 11.3
     - 10.1
     - 10.7
     - 11.2
     - 10.8
   * - lag found (phase-0 symbols)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - data errors while the monitor steps, transistors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - monitor decisions against their thresholds, transistors (errors of 32)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ckm after ck0, transistors (ps)
     - 4.95
     - 7.33
     - 6.05
     - 3.27
     - 3.86

On transistors at tt the search runs gave in-service heights of 85.4, 83.3 and 81.1 mV against openings of 76.9,
83.1 and 78.3 mV at the sampling instant, so the row ``monitor_height_transistor`` is met with 4.23 mV. The monitor
sees phase 0's 32 symbols against the waveform's 128, which is most of the difference on the lower eye. The search
cost 856 CPU seconds of the tt lane's 1173 with four halvings, and 550 of 824 with three in the run of f00f16d,
which gave the same edges. The smallest data eye moved by -0.4 mV at tt, +4.4 at ss_hot (where the AGC now ends one code higher), +0.7 at
ss_cold, -0.3 at ff_cold and -1.0 at ff_hot against the run of 7fb8be0, inside the 2 mV budget wherever it fell. The
energy at tt rose from 0.1162 to 0.1188 pJ/bit, 0.042 mW for the monitor against its 0.3 mW line. The threshold
error rose to 5.82 mV at ff_hot in the run of b744fc9, where the new load moved that corner's upper eye, and the
centring's rounding now takes an upper slicer's half code up (doc/design_notes.rst), which gives 3.72 mV. The
error-rate estimate at 240 mVppd moved from 7.5e-13 to 1.006e-12 at ff_cold, past 1e-12 (signoff/pending), and the
cause was not isolated. The logic's area grew from 1440 to 1952 um2 in the stock flow, with setup slack of 0.058 ns
at the slow corner and hold slack of 0.019 ns at the fast one.

Phase interpolator and horizontal scan
--------------------------------------

The monitor sees the eye only at phase 0's instant, so it measures heights but no widths. A phase interpolator (pi)
in place of monbuf's input moves the monitor's clock across the whole 500 ps period in 128 steps while the data
slicers stay on their phases, and rx_monitor then walks each eye's left and right edges in pi codes with the monitor's
threshold at the eye's centre, as it walks the upper and lower edges in DAC codes today. Stepping both gives the
two-dimensional eye from the chip's own counters. The table and the paragraphs below are the change as planned after
the review that follows them.

The change
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Block
     - Change
     - Ports
   * - pi (new cell)
     - A quadrant selector passes ph q as the early phase and ph q+1 as the late one. A current-starved inverter
       slows each to an edge of about 175 ps. Two banks of full-drive tri-state inverters, 32 on the early edge and
       31 on the late one, drive one mixing node, and a restoring pair squares its edge for monbuf.
       A copy of bias's master mirror inside the cell makes its p and n bias lines. The slicer DACs' iref line is not
       shared, because the pi's switching would kick their reference.
     - ph0 to ph3, quad0, quad1, fine0 to fine30, ibias, ckout, vdd, vss
   * - rx_lane
     - xckm takes ckout of the pi in place of ph0, and the pi's code lines come from the logic.
     - adds quad0, quad1, fine0 to fine30
   * - rx_monitor
     - Retime on the quadrant's phase, the home search, the horizontal scan and the map mode, below.
     - adds the pi code
   * - rx_regs
     - pi_cfg, mon_home, three mon_width registers, mon_map, status bits for the new steps.
     - new fields
   * - rx_logic
     - pi_quad_o[1:0] and pi_fine_o[30:0], registered together on the word clock.
     - adds pi_quad_o, pi_fine_o
   * - flow
     - ckm is timed as four clocks, one a quadrant, each with its own waveform and the pi's delay range as latency.
     - none
   * - pi bench (new)
     - The pi at all 128 codes at every corner, from phase sources with the lane's edges, into monbuf and its load,
       and a mismatch run of fixed seeds at tt.
     - none

Codes. Code c = 32 q + f puts the monitor f/32 of the way from ph q to ph q+1, 3.906 ps a step, so the 128 codes
cover 500 ps. Early unit i is on while fine i is low and late unit i while it is high, and early unit 31 is always
on, so 32 - f early units and f late units drive the node at every code. At f = 0 the late bank is off, so the code
after 32 q + 31 is 32 (q + 1) with the whole early bank on the phase that the late bank held, and the circle has no
seam.

Mixing. The selected phases reach the banks as slow ramps from the two current-starved inverters, so both ramps are
in flight at once, and the tri-state units, at full drive, average them as conductances. The mix is close to linear
while each ramp lasts longer than the 125 ps between them, so the ramps' 20 to 80% edge is held between 125 and 250
ps at every corner, centred near 175 ps at tt. An inverter into a gate load spreads about 2.3 times over the corners,
more than that window. The slowing inverters take their current from a copy of the external 10 uA on the master
mirror's line ibias, through bias devices two high with their input devices, so the edge spreads only with the banks' gate capacitance and the mirror's
accuracy. Their bias lines are decoupled to their own rails, so that supply noise moves the gate and source of each
bias device together.

Units. A unit is a p enable device, a p input device, an n input device and an n enable device. The fine lines and
their complements, made in the cell, drive the enables. An off unit leaves its input devices on the ramp and its
output off the node, the same load at every code. Full-drive units keep the node's current from depending on a few
weak devices, so their mismatch moves a step by a few percent of a unit's conductance.

Selector and polarity. quad is decoded in the cell, and a NAND-NAND selector of equal depth makes the early and late
phases, so both banks see the same gate delay at every quadrant and the unselected phases see one gate each at every
code. The slowing inverter and the units each invert once, and the restoring pair and monbuf do not, so ckm rises
with the rising edge of ph q.

Delay. With d the pi's delay beyond a clkbuf, from the rising edge of the early phase to ckout's at f = 0, code c
samples at ph0 + 3.906 c + d + clkbuf's delay. The 50% point of a ramp comes 0.83 of its 20 to 80% edge after its
start, so d is expected between 120 and 260 ps over the corners. The pi bench prints d and fails a pi that inverts or
whose d reaches 250 ps plus a step, and the flow's latency range for ckm takes it. The logic never assumes d: home,
the code whose instant is phase 0's, is found.

Capture. m is captured on ckm's falling edge and again on its rising edge as now, and then retimed on ph q of the
next cycle in place of ph0, where q is the quadrant of the code in use. rx_monitor keeps one retime flop on each phase
and reads the one of the current quadrant, and each is timed only against its own quadrant's clock. The hop from
ckm's rising edge to that ph q edge is 500 - 3.906 f - d ps, at least 119 ps for d up to 260 ps. From ph q the bit
joins the ph0 shift register at the next ph0 edge. Within home +-16 every code reaches that register at the same edge,
but a scan still finds the lag again whenever it enters a quadrant, at the cost of one point.

Home. With the monitor at the middle eye's centre, the home search steps the code from pi_cfg's start code (reset:
the code that the pi bench puts at phase 0's instant at tt) by half of pi_cfg's minimum width, finding the lag at
each, until a code with a count below the target is found. From there it steps one code at a time to the right and to
the left until the count reaches the target, and home is the midpoint of the last codes below it. A wide eye agrees
over a plateau of about 16 codes, so the code of most agreement is no home. At phase 0's own instant the monitor at
the middle eye's centre decides as phase 0's middle slicer does, so even a closed eye agrees over one to three codes
there. A plateau narrower than the minimum width (8 codes at reset) is therefore taken as closed, and the search goes
on. mon_home reports home with a valid bit, and only a whole round of the circle with no open plateau ends with
mon_closed.

Horizontal scan. For eye k the monitor's threshold is held at the eye's centre and the code steps from home, one at a
time, to the right until the count over 2^n words after s settling words reaches the target, then to the left. Each
edge is the last code below the target, at most 16 codes (half a UI) from home, so the monitor still samples the
symbols of phase 0's slot and the data decision stays its reference. An edge that reaches that bound is kept with the
limit flag, and an eye whose edges lie fewer than the minimum width apart is closed. The eye's width is the span
between its edges, through the step that the pi bench measures, and the three mon_width registers hold each eye's
edges in codes.

Map. A register-started mode steps the code from home - 16 to home + 16 in a stride that pi_cfg sets and at each
code walks the vertical edges of the eyes that mon_cfg selects, as the vertical scan does. Each code's result waits in
mon_map (code, eye, upper and lower edge, flags, valid) until it is read, which starts the next code, so no result
memory is needed. The logic bench reads the map of the model's eye at tt.

Code moves. quad and the fine lines come from one register bank on the word clock. A step of f turns one unit of
each bank over. The step from 32 q + 31 to 32 (q + 1) turns 31 late units off and the whole early bank onto the
next phase at once, and skew between the lines can pass through states up to 125 ps away for a moment. Either way ckm
can carry one short, long or runt cycle, which the capture flops and the slicer resolve within a cycle. The words of
the settle count (at least 4) discard it, and the data path never sees ckm.

Budgets
~~~~~~~

Linearity. At every corner: 32 steps per 125 ps, DNL at most 0.5 step, INL at most 2 steps against the line through
the circle's first code and its end one step beyond the last, monotonic, and the whole circle within 500 ps plus or
minus one step. The pi bench drives the four phases with the lane's edges, holds each code for one period in one
transient, and measures ckout's rising 50% crossing after each rising edge of the early phase. It prints the step,
DNL, INL, the circle, the ramps' 20 to 80% edge at codes 0 and 16, d and the pi's supply current, and project rows
hold them at every corner. A run of eight fixed seeds at tt, with threshold shifts drawn per device as the slicer
bench draws them, prints the worst DNL and INL, and a project row holds those at tt.

Power. Against 0.4 mW at tt for the pi. The slowing inverters' current flows only during their edges, the units
switch about 32 fF of gate and 15 fF of node at 2 GHz, about 0.05 mW, and the restoring pair and selector add about
as much again. The lane's energy row includes it.

Jitter. The pi runs on vdd. Its delay moves with vdd through the slowing inverters' swing and the restoring pair's
trip point, about 0.3 ps/mV with the bias lines decoupled to their rails, so 1 mV rms of supply noise at the
monitor's instants gives about 0.3 ps rms, inside the 1 ps rms that the estimate assumes for the data clocks. The
monitor's jitter does not enter the data path. The project has no figure for the supply's noise, so this stays an
estimate.

CPU time. The pi and its load are about 300 devices. The bench's transient holds each code for one period, 64 ns
with its settling, about 25,000 time points, so a corner costs about two to three CPU minutes and the mismatch run
at tt about eight more. The model's characterisation takes the pi's law at eight codes, one every 16, in a transient
of about 6 ns of its own and interpolates between them, about 20 CPU seconds in each bench that characterises the
model. Each run prints its CPU seconds, and the whole sign-off run's time is judged against the 45 minutes of CI.

Scan time. With the reset mon_cfg a point takes 36 words, 72 ns. The home search from a start near home takes about
20 points and a horizontal scan of three eyes about 60, so both take about 6 us in mission. A home search that must
go round the circle takes up to 32 more points.

Model. The characterisation's eight-code law gives the monitor's instant at every code, and the lane model's monitor
samples the slicer input there in place of phase 0's instant, with its own offset and DAC curve as now. The model
bench runs the home search and the horizontal scan at 240 mVppd at every corner, and the row holds the width that the
scan reports, through the characterisation's step, within 0.05 UI of the width of the model's waveform eye at the
middle eye's centre threshold.

On transistors. At tt the lane deck runs the pi at a staircase of codes across the middle eye at its centre
threshold, two words a code, and checks each monitor decision against the waveform at ckm's measured crossing plus
the slicer's sample delay. The codes' instants give the waveform's crossing times at that threshold, so the width
that the scan would report follows from the decisions, and the row holds it within 0.05 UI of the waveform's width.
The lane counts the data errors made meanwhile.

Review
~~~~~~

The change, in the form first written (current-starved tri-state units on the mixing node, an inverting chain, a
fixed coarse step and no minimum width in the home search, and CPU times of about a minute a corner), was read against
the specification and the plan by a reviewer who had no part in it, with hand calculations and small numerical
models and no simulation. The reviewer found the quadrant boundary's step, the slew window with a mirrored current,
the retime hop once the polarity is right, the lag across quadrants, the glitches' reach into the settle words, the
power and the supply sensitivity sound, and did not check STA's treatment of four ckm clocks, the supply's noise,
the monitor's kickback at its moving instant, or the model and transistor width rows. The five faults below were
answered in the plan above before the build.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PI1
     - Current-starved tri-state units fight. Between the early and late edges the f late units push the node back
       with their full current, so the net current is (32 - 2 f) units and from f = 16 the node waits for the late
       edge. A ramp model at tt gives steps from 7.3 ps at f = 0 to 1.1 ps at f = 31, DNL +0.87 / -0.73 and INL 9.1
       steps (10.6 at ff_hot), against 0.5 and 2.
     - high
     - The two selected phases are slowed by current-starved inverters, and full-drive tri-state units mix the ramps
       as conductances.
     - pi bench rows for DNL and INL at every corner.
   * - PI2
     - At about 1 uA a unit the bias devices sit near threshold, so a unit's current spreads 35% at 4 fins and 19% at
       16. Each step swaps one unit for another, and 2000 seeds gave a median worst DNL of 2.3 steps at 4 fins and
       1.2 at 16. The bench had no mismatch run.
     - high
     - The fix of PI1 takes the units out of the current's path, and a run of eight fixed seeds at tt holds the worst
       DNL and INL.
     - pi bench mismatch rows at tt.
   * - PI3
     - The chain inverted (non-inverting selector, inverting units, non-inverting restoring pair and monbuf), so ckm
       rose with ph q's falling edge and the retime hop was 250 - 3.906 f - d. At d = 150 ps the hold flop clocked
       1.6 ps after the ph0 retime edge at home itself.
     - medium
     - A slowing inverter ahead of the units makes the chain non-inverting, d is measured from the early phase's
       rising edge, and the bench fails a pi that inverts or whose d reaches 250 ps plus a step.
     - pi bench; the flow's slack in each quadrant's case.
   * - PI4
     - At phase 0's instant a closed middle eye still agrees over a plateau of one to three codes, because the
       monitor decides there as phase 0's middle slicer does. With a plateau of 2 codes, a search stepping 4 codes
       lands on it in two of four grid offsets and reports a 2-code eye as open, and sets mon_closed in the other two,
       and the offset moves with d from corner to corner.
     - medium
     - A plateau narrower than pi_cfg's minimum width (8 codes at reset) is closed, the coarse step is half of that
       width, and mon_closed is set only after a whole round.
     - Logic bench case with a closed eye at four grid offsets.
   * - PI5
     - The CPU times were about ten times low. Against the lane's 32 ms a time point for about 1,400 devices, a pi of
       600 to 750 devices over 128 ns at a 3 ps ceiling costs 10 to 12 CPU minutes a corner, and an eight-code
       transient of 8 ns plus settling about a minute in every characterisation, with sign-off's time already over
       its limit.
     - medium
     - One period a code, a pi of about 300 devices with full-drive units, and a 6 ns law in the characterisation.
       Every run prints its CPU seconds.
     - The CPU seconds that the pi bench and the characterisation print, and CI's time.

The change is not built yet (signoff/pending, phase_interpolator).
