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
     - ``postamp`` coarse step, printed as ``ctle.coarse_step_db``. The training row and the logic bench's
       saturating case are pending until the model and logic exist.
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
     - Rows ``dac_span`` and ``dac_lsb_spread`` on the slicer bench. The status flag is pending with the logic.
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
     - Row ``spacing_ratio_120`` beside the ``spacing_ratio`` row. The model's eye at 120 mVppd is pending with the
       model.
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
       with the codes that the rule picks; both miss 0.92 at ff_hot and stand in signoff/pending. The rule in rx_seq
       is pending with the logic.
   * - DR12
     - Offsets are trimmed at the starting gain. The AGC then changes the gain that multiplies the offsets of the
       stages ahead (the coarse step alone by 1.41), leaving up to 13 mV at two sigma untrimmed.
     - medium
     - After AGC, mute and calibrate again at the final setting, then repeat AGC until it holds. The model's VGA,
       CTLE and post-amplifier carry input offsets.
     - Pending: rx_seq and the model are not built yet.
   * - DR13
     - 2 pF and 20 kohm give a 40 ns coupling corner, so random PAM4 carries 4.4 mV rms of baseline wander at tt
       and 5.5 mV at ff, errors near 1e-4 for an eye that just meets 40 mV. A 127-symbol run can't show it.
     - medium
     - 1 Mohm bias resistors, a 2 us corner and under 1 mV rms of wander.
     - ``rx_term`` with 1 Mohm, ``vga.bias_error_mv`` for the gate leakage through it, and ``lane.baseline_mv``.
       The model's high-pass and its long random run are pending with the model.
