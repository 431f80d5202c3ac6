Design notes
============

Each entry is a failure met while the lane was built, with its cause and the fix. Figures come from the
schematic, at the corner named.

Package channel
---------------

Trace too long to discretize. The first values were those of a wide trace (0.115 ohm/mm at DC), which put the 7 dB
length at 64 mm and the 9 dB length at 82 mm, about 500 ps of delay that needed over 100 sections for 16 GHz. The
budget's 0.5 dB of DC loss fixes the total series resistance, not the length, so the per-unit-length resistance was
raised to 0.2 ohm/mm with a lower skin onset, which gives 29 and 37 mm for the same loss.

Dispersion limited the section count. With one L-C cell per section, 40 sections at the 9 dB length left 0.2 dB of
error at 8 GHz and 1 dB and 16 degrees at 16 GHz, and 60 sections were needed for 0.1 dB to 8 GHz. The loss networks
hold most of the nodes, while the phase error comes from the backbone. Two L-C cells now share each loss network, and
40 sections reach 0.1 dB and 0.5 degrees to 8 GHz with fewer nodes than 50 plain sections.

DC resistance off by the skin fit. A free series resistance in the skin fit landed 1.4% above the DC target. The
series resistor is now fixed at the DC value and only the branches are fitted.

Pulse tolerance too loose. At 3% of the peak the comparison passed a pulse whose start was moved by 2 ps (2.8%). The
transient lands within 0.05% of the FFT pulse, so the tolerance is 1%.

Coarse frequency grid accepted. The FFT pulse accepted a sweep that stopped at 1.2 GHz and returned a pulse sampled
every 400 ps without complaint. It now fails unless the sweep reaches 2 / ramp.

Termination and VGA
-------------------

Bandwidth spread over the codes.
   The first cut with 16-fin mute gates and no neutralisation fell from 25.6 GHz at code 0 to 18.1 GHz at code 15
   (42% spread). The gate node, fed through about 400 ohm, carried the input cells' gate-drain capacitance times
   one plus the gain, and at low codes the same capacitance fed the output forward. The cross-coupled disabled cell
   and 32-fin mute gates brought the spread to 3% at tt.

Gain fell with the CTLE's input divider.
   When the CTLE took a resistive divider at its input, the VGA's gain fell by 1.8 dB at every code, because the
   VGA's output resistance (about 0.4 kohm a side) drives the divider's 5.1 kohm. The load cells were cut from 26 to
   21 fins, which restored code 0 to -1 dB at tt and left the steps and the bandwidth as they were.

Transient stalls on the control sources.
   The transient stopped with "timestep too small" at a PWL breakpoint (8 ns), naming the branch of a code source.
   Ideal sources that drive only gates carry picoampere currents that do not converge at the default abstol. The
   transient decks wire the controls to vdd or ground instead, and only the AC deck, which alters the codes, keeps
   the sources.

Supply current read 2.6 times too high.
   At ff_hot the live run first gave 652 uA. ngspice repeats each breakpoint time with wild source currents (up to
   10 A), and the trapezoidal integrator rings point to point in the ammeter's current after it. Interpolating the
   window onto its own sample times picked the wild values. The average now integrates the raw samples, in which
   each pair of ringing neighbours averages to the true current.

PWL corners collapsed.
   Source corners 1 fs apart, written with four significant digits, fell on the same time and ngspice warned of
   non-increasing PWL points. The times are now written with ten digits.

Supply current with signal.
   With a 240 mVppd PRBS at the pads the VGA draws 7% to 19% more than muted. The cells are class AB near weak
   inversion, so the current follows the gate swing. Mute itself moves no current (the muted figure is the rest
   current), and the LDO's heaviest VGA load is the live figure.

VGA supply regulator
--------------------

Second stage in triode at light load. With an slvt pass device of 3600 fins, the light-load step left 9.3 mV of
ripple at tt, and the light-load loop had 43 dB of gain at DC against 56 dB at the heavy load. At 0.2 mA the pass gate
sat only 110 mV below vdd, so the second stage's PMOS ran in triode and the amplifier's high-frequency gain fell to
about 4. The pass device became pmos_rvt (6000 fins), whose gate sits about 0.21 V below vdd at light load at tt
(0.13 V at ff_hot), and the second-stage device was widened to 2 uA per fin.

Noise from an inductor and capacitor loop break. With 1 MH and 1 F, and again with 100 H, the light-load loop gain
jumped by tens of dB and wrapped in phase between neighbouring points above 1 MHz, and one run reported a phase
margin of 444 degrees. The break's admittances span more than 20 decades, which is the likely cause. The bench now injects
with a voltage source in series with the sense gate, which is exact here because the gate's impedance is far above
that of vddr.

Light-load ripple against heavy-load margin. With 1 nF of decoupling and 40 kohm in the Miller network, the heavy-load
margin was 61 degrees at tt, but the light-load step left 5.5 mV at tt. With 60 kohm and 1.5 nF it still left
6.2 mV at ff_hot. The ripple is about the
pass gate's swing for the step divided by the amplifier's high-frequency gain, and that gain times the pass device's
gm over the capacitor sets the heavy-load crossover. For a given margin the ripple therefore falls only as the
capacitor grows or the pass gate pole moves up. The decoupling became 2 nF with 100 kohm, and the second stage went
from 24 to 96 uA.

Slow recovery after a step. With a 2 pF Miller capacitor the amplifier's zero sat at 0.8 MHz, and vddr had not
recovered from the first edge of the light-load step when the second came 250 ns later. At 0.5 pF the zero moved to
3 MHz, the ripple at ff_hot fell from 3.9 to 3.5 mV, and the light-load margin fell from 83 to 69 degrees.

Transient step. At a 1 ps maximum step the load-step run took 187 CPU seconds. The loop moves in nanoseconds, and at
10 ps the ripple agreed to 1 uV, so the bench uses 10 ps.

CTLE and post-amplifier
-----------------------

Boost against bandwidth. The first CTLE took all of its boost from source degeneration (gm*R near 2.5, load 112/80
of the input cell). The boost at 4 GHz stayed under 9.4 dB at ff_hot because in weak inversion the resistor's drop
lowers the current density exponentially, so the output pole fell as gm*R rose. A gate resistor on the load cell now
gives part of the boost as inductive peaking, with no drop.

Headroom at the hot corners. With about 100 mV across each source resistor on a 0.39 V vddr the CTLE's drains left
saturation at the outer levels, and its DC spacing ratio was 0.71 at ff_hot. The degeneration was cut to about 40 mV.
The attempts at the spacing ratio are in doc/attempts/spacing_ratio.rst.

Cell ratio compresses. A load of 1.4 times the input cell gave -3 dB but compressed the outer levels by 5% at tt,
because the two cells then run at different current densities and their curvatures no longer cancel. The load is now a
copy of the input cell, and the -3 dB comes from a resistive divider at the input, which also halves the cells' swing.

Trip point. With equal source resistors the degenerated cells tripped 12 mV above the VGA's common mode, and the
post-amplifier's loads then carried DC into vbias. The PMOS-side resistors are 25% higher in the CTLE, and higher
in the post-amplifier too.

vbias moved with the signal. The VGA's replica holds vbias with about 5 kohm, so the post-amplifier's loads set it
instead, and its common mode followed the CTLE's at the post-amplifier's open-loop gain (vbias fell 32 mV at the outer
levels). A copy of the replica cell in the post-amplifier now holds vbias.

Coarse step too small. Switching extra cells onto the shared source resistors gave 1.9 dB, because the shared
resistor's gm*R rose with the extra current. The coarse cells now have their own source switches, whose on-resistance
degenerates them as the resistors do the fixed cells.

Post-amplifier compression at hot corners. An slvt inverter swinging 75 mV on each output from a 0.39 V vddr
compresses by 12% (output conductance rises as vds falls). An lvt part in parallel, which runs in weak inversion,
expands and offsets part of it.

Transient stall. The staircase runs stopped with "timestep too small" at the LDO's bias node under trapezoidal
integration, and under gear integration with a step ceiling of 1 or 5 ps at a corner of the source. The vga_ctle bench
uses gear integration with a 20 ps ceiling and reads only levels that have settled for over a nanosecond.

Boost codes lifted the whole band. Capacitors of 0.4 to 1.6 pF put the zero at 0.15 to 1 GHz, so every code above 0
lifted 1 to 2 GHz by 5 to 9 dB and the lane used code 0. The capacitors are now 100, 200 and 300 fF. Degeneration
alone then reached at most 8.9 dB at ff_hot, so boost2 also bypasses the input divider through 300 fF. The runs are in
doc/attempts/ctle_codes.rst.

Bypass switch too large. With a 432-fin bypass switch the VGA's bandwidth at ss_hot fell from 16.4 to 11.1 GHz, since
the off switch loads the VGA's output through the bypass capacitor, and the on switch's capacitance on the cells' gates
took back part of the bypass. A 108-fin switch gives 14.7 GHz and 0.6 dB more boost at ff_hot.

Open bypass node at ff_cold. With its switch off, the node between the bypass capacitor and the switch had no DC path,
and the ctle bench lost its operating point at ff_cold. 50 kohm from that node to the gate now holds it.

Boost counted without the VGA's loss. The bypass loads the VGA's output when boost2 is on, and the VGA then loses
0.3 to 0.8 dB at 4 GHz. The ctle bench measured the boost from the VGA's output and printed 9.70 dB at ff_hot, while
the chain gained 9.30 dB. The bench and the model's CTLE fit now refer the CTLE to the VGA's output at boost 0, and
bit 2's boost capacitor is 300 fF rather than 200 fF.

Slicer, threshold DAC, clock buffer and bias
--------------------------------------------

DAC read through the reset level. With one-fin reset switches the DAC's full-scale current held the integration node
0.2 V above vss through the reset, and at code -128 the slicer decided 1 at any input down to -600 mV. The
input-referred step then followed the reset switch's resistance rather than the pair. The node resets became 12 fins
with an 8-fin equalizer between them.

Leakage from the open bus. The open bus floats to vdd, and with slvt sign switches its leakage set code 0 at -5 mV and
code -1 at +2 mV at tt. The sign and bit switches became lvt, which left 0.1 uA of imbalance at ff_hot.

Connected bus on one side. With the bus switched onto one node only, code 0 sat near -10 mV and code -1 13 mV above
it. Output cascodes with a keep-alive current were tried first, but at two units of current their sources sat 70 mV
above the integration node, so they isolated nothing and cost headroom. A dummy switch and bus on each node fixed it,
and code 0 now sits within 0.2 mV of zero.

DAC headroom. With an NMOS sign switch and a cascode in the path, 56 mV was left across the source stack at code
-128, and the full-scale current fell 30% at ss_cold. The path is now a PMOS bit switch and a PMOS sign switch, with
about 0.2 V left across the stack at ss_cold.

LSB spread over corners. With a reference copied from the master current, the LSB went from 0.63 mV at ff_cold to 1.83
mV at ss_hot, because the pair's gm moves with process and temperature. A reference copied from one input device's
current tracked process but overshot at hot, from 1.17 mV at ss_cold to 3.04 mV at ff_hot. The present gm replica with
a temperature-dependent step gives the figures in the table. The remaining spread follows ss_cold, where the large
codes compress most. These three references are the attempts of the dac_span and dac_lsb_spread rows, recorded in
doc/attempts/dac_span.rst.

Offset. With a 4-fin input pair and a 2-fin latch PMOS pair the untrimmed sigma was 26 mV over eight seeds. Shifting
one device at a time showed the latch PMOS referring 0.6 of its threshold to the input. Both became 10 fins, and sigma
fell to 14 to 21 mV over the corners.

Operating point at ss_cold. Some runs failed their operating point at the bias block's nodes, with the DAC's open bus
floating. The bench adds a 1 Gohm shunt to every node, which is 0.7 nA at vdd against a DAC unit of at least 0.7 uA. A
transient at ff_cold stalled on timestep at ibias until the master line got 100 fF.

Bench run time. Staircase inputs over tens of clocks cost 70 CPU seconds for 25 evaluations of three slicers, and the
whole bench took 156 s at tt. Each threshold is now a bisection of single evaluations with all seeds in one run, and
the operating point is tried first without gmin stepping, which halves its cost. A maximum step of 3 ps gave the same
thresholds and timing as 1 ps at ss_cold and saved nothing, so the bench keeps 1 ps. A corner now takes 65 to 100 CPU
seconds on a quiet machine, and 96 to 127 s while other simulations share it, so ff_hot can exceed the 2 minute budget
under load.

Thresholds move with the other DACs in a run. A slicer's threshold moves by a few tenths of a millivolt with the codes
and decisions of the other DACs on the shared iref in the same run. At tt code -50, found to 31 uV, sat at -83.58 mV
beside the other eight middle codes, at -83.63 mV alone or beside eight bare slicers, and at -83.82 to -83.95 mV beside
code +50 (decks outside the benches, schematic). Bare slicers on the same clock buffers changed nothing. The decisions
are also not monotonic within about 50 uV of a threshold, and the bias block's operating point settles up to 0.45 mV
apart at its sense node, within the solver's tolerance, depending on how the solver is started. A threshold that sits
that close to a point of its bisection grid lands in either neighbouring cell whenever the runs around it change. Three
ways to cut the slicer runs' CPU moved figures this way and were not kept. Running codes 127, 0 and +50 apart from -128
and -50 in the span moved code 0 by five cells (0.63 mV) at tt with fast passives, and lsb_asymmetry_pct went from 0.07
to 1.40%. Leaving out the operating point's first direct iteration (noopiter) moved three of the five span thresholds
at ff_cold by one or two cells. Searching the characterisation's codes +-50, +-65 and +-80 after 0 and +-25, each pair
alone in windows of 16 cells about the line through the two codes inside it, halved the slicer part's CPU under
fault_slicer (63.8 against 29.9 s) and cut it to 63% at tt, but moved code -50 at tt from -83.38 to -84.31 mV and four
codes at ff_cold by a cell each, and the model bench's training at ff_cold and 120 mVppd then took 3.443 us in place of
3.587 us, its middle slicers trained at code +1 in place of -1. The span's five slicers and the characterisation's
codes are therefore still searched together, and the operating point keeps its start.

Bench run time, second pass. In the whole sign-off run of a229747 the slicer bench took 99 to 150 CPU seconds a corner
for its characterisation and 159 to 361 s for its mismatch runs, and the slicer part of the characterisation, which
every model, noise and lane run makes, took 34 s at tt and about twice that under fault_slicer. A run costs about 0.25
s for each slicer with its DAC and 0.18 s for the rest of the deck at tt. These changes cut time points and runs, and
none changes which slicers share a run.

- A decision run now ends 190 ps after the edge and reads q 180 ps after it, where q and qb must be apart. Until the
  strongarm decides both nand outputs sit high, so q alone would read an undecided slicer as 1. A run with any pair not
  apart is made again to the logic's read at 240 ps. The latest pair apart came 108 ps after the edge at tt and 160 ps
  at ss_hot, no run was made again at any corner, and the waves match the longer run's point for point. A run has 234
  time points in place of 297.
- The trim search starts from the code that the untrimmed offset and the span's step predict, and steps out by 1, 2 and
  4 codes before it halves. It gave the codes of the logic's binary search at every corner, in 4 to 6 runs in place of
  8, and runs only the seeds still searching.
- The residual starts in 8 cells of its grid just below zero (3 runs in place of 6), and the sampling delay in 64 cells
  about 40 ps in the bench and 16 in the characterisation (one run fewer each). A threshold outside its window is
  searched again over the whole window.
- The power run ends with its power window (2,379 time points in place of 2,887). Its last evaluation only repeated the
  first rise's clock to q.

Counted as slicers and DACs times their time points, the work fell to 79% for the characterisation's slicer part at tt
and at ff_cold, to 79% under fault_slicer, and to 78% and 46% for the bench's characterisation and mismatch runs at tt.
The table gives CPU seconds on the schematic. The rows marked one core come from runs made in turn on one core, a229747
and this change alternately; the others from pairs of runs made side by side on two cores. The machine was shared with
other work, and the same run of a229747 took from 30 to 50 s at different times.

.. list-table:: CPU seconds before and after (schematic, shared machine)
   :header-rows: 1

   * - Run
     - a229747
     - This change
   * - characterise.py, slicer part, tt, one core (mean of two)
     - 31.9
     - 27.1
   * - slicer part under fault_slicer, tt, one core
     - 68.0
     - 53.0
   * - slicer bench characterisation, tt, one core
     - 35.2
     - 32.7
   * - slicer bench mismatch, tt, one core
     - 71.7
     - 31.3
   * - slicer bench characterisation, ss_hot
     - 37.3
     - 30.9
   * - slicer bench mismatch, ss_hot
     - 64.8
     - 30.5
   * - slicer bench characterisation, ff_cold
     - 45.9
     - 44.1
   * - slicer bench mismatch, ff_cold
     - 120.7
     - 66.6
   * - slicer bench characterisation, ff_hot
     - 29.7
     - 23.9
   * - slicer bench mismatch, ff_hot
     - 61.2
     - 28.9
   * - slicer bench characterisation, ss_cold
     - 56.3
     - 52.8
   * - slicer bench mismatch, ss_cold
     - 134.3
     - 67.8

Every figure that the slicer bench prints, with its rows, came out the same at tt and its two crossings, at ff_hot and
at ss_cold. At ss_hot clk_to_q_rise_ps moved by 0.0001 ps, and at ff_cold seed 1204's residual moved one cell, from
-0.94 to -0.31 mV, while offset_trimmed_mv stayed at 3.44 mV. The characterisation's thresholds, clock to q and noise
came out the same at tt, at ff_cold and under fault_slicer, and the sampling delay moved by 0.008 to 0.026 ps against
its 3 ps cells. The model bench at tt (signoff sim) printed the same figures at both swings, and under fault_slicer it
still printed no train_us at either swing, so the training row still catches the fault. The slicer part of the
characterisation fell to about 85% at tt and 78% under fault_slicer, short of half, and the bench's characterisation to
83 to 94%, while its mismatch runs fell to about half. Half the slicer part needs the codes searched apart, with the
moves above. How far the bench now sits under 2 CPU minutes a corner in a whole sign-off run, where the same runs took
about three times as long, is not known until such a run.

Lane
----

Lane supply lost on the long instance line.
   The first transistor lane drew only the 10 uA reference from vdd, and every internal supply sat at 0 V. On the
   rx_lane instance line, 141 nodes long, ngspice 45 turned the node vdd into the expression ``{vdd}``, because a
   parameter of the same name exists, so the lane's supply port went to a new, floating node. Short instance lines
   are not affected. The lane deck names its supply node ``supply``.

Outer thresholds 30% low at ss_cold.
   The first full run at ss_cold gave 8 errors in 128 symbols with every eye at least 82 mV open. Each error was a
   -1 or +1 symbol near 70 mV decided as an outer level, so the outer slicers sat near +-70 mV and not +-100 mV. The
   DAC codes had come from the average LSB over the whole span (2.33 mV at ss_cold), but the input pair compresses at
   large codes, so the LSB near the operating codes is about 1.75 mV. The lane now searches each threshold's code on
   the slicer itself, by bisection on the code with single evaluations (57 in place of 43 for +100 mV at ss_cold).

Transient stopped on a DAC control source.
   With the searched codes the transient stopped at 0.28 ns with "timestep too small" on the branch of a DAC bit's
   source. An ideal source that drives only gates carries picoamperes that do not converge at the default abstol.
   The lane deck ties every static control to the supply or to ground, and keeps sources only for the codes that an
   AC deck alters.

PWL corners collapsed.
   The source's corners were written with five significant digits, and two corners 1 fs apart fell on one time, so
   ngspice warned of non-increasing PWL points and went on. The pattern generator no longer writes a repeated
   corner, the times carry eleven digits, and the runner fails on that warning.

Boost code 0 at every corner.
   The lane chooses the CTLE boost code that gives the widest linear eye from the chain's pulse response, and it
   chose code 0 at every corner and at 9 dB. The boost capacitors place the zero at 0.15 to 1 GHz, so every code
   above 0 lifts the chain by 5 to 9 dB at 1 to 2 GHz against DC and leaves a long first post-cursor. Code 0, with the
   load's inductive peaking alone, leaves the chain about 2 dB down at 4 GHz and gives the widest eye. The boost row
   (at least 9 dB at 4 GHz) is met by code 7 on the CTLE bench, but that code is not the one the lane uses.

Higher boosts scanned closed.
   The boost scan trained at boost 0 and scanned every other code with those thresholds. The eye's levels at the
   sampling instant grow with the boost, so the thresholds sat off the centres of the other codes' eyes: at tt codes 4
   to 7 of the new CTLE gave 24 to 36 errors at every threshold code while the model's eye at code 4 was 78.5 mV
   high, and at ss_hot the first CTLE's codes 1 to 7 scanned closed. Each code is now trained before its scan.

Boost codes tied in the scan.
   With a scan step of 4 DAC codes (about 6.5 mV), codes 0 to 3 tied at ff_cold and codes 0 to 2 at ff_hot, and the
   lowest code won, although the linear eyes of codes 2 and 3 were 6 to 9% wider. The scan now takes each edge of the
   error-free run again code by code between its coarse points.

Upper edge ran to the end of its window.
   The code-by-code pass above a coarse edge indexed its results from the edge it was moving, so one clean code
   carried the edge to the end of the window. At ss_cold it put the upper slicer's edge at 85 where a scan of every
   code puts it at 80. The logic bench's scan_edges case now holds the refined edges to a scan of every code.

Scan points saw half the pattern.
   A point of 16 words gives each slicer of a phase 64 symbols, about half of the PRBS7 period, so a point next to an
   edge passed or failed with the data it happened to see, and two scans of the same slicer differed by a code at
   the edge. The boost program and the scan_edges case take 32 words a point.

Boost chosen on the width of the run.
   With every code trained, the widest run chose boost 2 at ss_hot, where the AGC saturates and the mission codes sit
   off the eye centres. The model's upper run held the mission code only 15 codes above its lower edge, and the
   transistor lane made 1 error in 128 symbols with a 64.7 mV eye. The program now takes the mission codes' margin to
   the nearer edge first, with margins within one code as a tie that the width settles, and chose boost 1 there.

Transient stopped at ff_cold on the logic's codes.
   With the codes that the logic found (code 1 with the coarse step, boost 0, DAC codes -55, 0 and +55), the ff_cold
   lane stopped at 8.5 ns with "timestep too small" on the branch of the ideal supply, at the end of a ramp of the
   data source. Gear integration stopped earlier (7.0 ns). The supply now comes through 10 mohm of package
   resistance, which drops 30 uV at the lane's 3 mA, and the same deck runs to its end with no error (0 errors,
   smallest eye 84.8 mV).

Monitor's code ran away after its last step.
   The first lane with the monitor made 6 errors in 128 symbols at tt, all among the last nine symbols, with its
   eyes as open as before (79.0 mV smallest). ngspice's pwl() carries its last slope on past its last point, and
   each bit of the monitor's code ended on an edge, so from the last step on the bits ran out to several volts. In a
   deck of the bias block and thirteen DACs at tt the bits reached -6.8 and +3.4 V within 0.9 ns, the shared iref line
   fell from 0.32 V to 0 V, and a data DAC's current at code 56 rose by 225%. Each bit now ends on a flat point past
   the end of the transient, and the test of the sources checks it. In the same deck with the fix, the monitor's steps
   move iref by at most 0.8 mV and a data DAC's current by at most 1.0% for about 50 ps. The lane then runs without
   error at tt, its smallest eye 0.35 mV below the lane's without the monitor.

Logic
-----

Recalibration biased by the AGC's counts.
   The per-slicer counts of ones kept counting while the AGC ran, so the first decision of the second calibration
   started from a stale count, the trims moved by up to 8 codes and the run ended unsettled. Each count now runs only
   in its own state and is cleared at every step.

Code held on a near tie.
   With the second round required to end on exactly the code of the first, a near tie between the two dithering codes
   flipped with noise and forced a third round. The code now holds when a round ends at the same coarse setting and
   within one code of the round before, so training always runs two rounds and at most three.

Icarus language gaps.
   Icarus 13 rejects ``'{default: ...}``, ``inside``, and ``before`` and ``expect`` as names (both are keywords), and
   a case statement on a string crashed vvp. The testbenches use loops and if chains instead. Icarus also prints
   "sorry" notes for constant selects in always_comb and for unique case, which are not errors.

Reset check passed by accident.
   The unit check that status resets to 0 read the checker's lock bit too, and passed only while the stand-in's
   thresholds made wrong decisions. When Vo moved to code 83 the thresholds became right, the checker locked within
   the check's eleven word clocks, and the check failed. It now leaves out the lock bit, which follows the data.

Planted DR4 slip not caught.
   The logic bench's calibration case put 250 mV on one slicer, so the trim railed at -128, which both the right and
   the slipped bound catch. The case cal_no_room puts -120 mV on an upper slicer, so its trim lands at 64, inside the
   room that only the bound 127 - Vo catches.

Thresholds centred at the wrong instant.
   The harness moved the phases to the trained state's sampling instant only after training, so the first centring
   ran at the instant of the starting state, and on the logic bench's model the outer thresholds ended 1.3 to 2.5
   codes toward zero from the centres of the eye at the trained instant. The harness now moves the phases when the
   centre state begins, and the misses fell below 1.5 codes.

Middle threshold off with unequal DAC steps.
   The midpoint in codes of a middle slicer's eye is not its midpoint in volts when the eye spans the DAC's sign
   change and the steps on either side differ. With steps 10% apart the middle slicers ended 0.9 to 1.9 codes off
   in the unit testbench. A shift of a quarter of the difference between the phase's outer eye heights fixed the
   case where the sign change sits mid-eye, but on the regenerated tt characterisation a middle slicer with its trim
   at -14 took 1.33 codes too much. The shift now takes the share of the eye on the sign change's shorter side, and
   the logic bench's misses are 0.61 to 0.71 codes on both characterisations.

Eye centres taken from a later run.
   The logic bench first compared the trained codes with the centres of a separate eye run, whose baseline had
   settled from another start, and up to two slicers a case missed by 1.0 to 1.2 codes. The train program now dumps
   the 32 mission words that follow training, and the comparison uses them.

Centring logic half again as large as the rest.
   An adder for every slicer's trial code, upper edge, centre and end check took rx_logic from 1040 to 1578 um2 in
   the stock flow. The trial and centred codes are now registered and computed one slicer a clock through one adder,
   which adds 12 clocks to each step, and the logic is 1476 um2. Detailed routing still took 69 CPU minutes against
   46 in the last whole sign-off run, so the flow now places at 24% utilisation and a density of 0.34 (1488 um2,
   65 CPU minutes, slow setup slack 0.070 ns; flow runs outside CI).

Unreachable offset reached.
   The logic bench's cal_fail case put 250 mV of offset on one slicer, beyond the DAC's -205 mV at code -128. With
   the matched sign drivers code -128 reaches about -250 mV, the trim settled inside the range and the case failed.
   It now puts 320 mV.

Upper threshold off its centre after the monitor was added.
   In the whole sign-off run of b744fc9 the lane's upper thresholds at ff_hot sat 5.82 mV below their eye's centre
   on transistors (4.90 mV in the model), against the threshold_error row's 5 mV and 3.52 mV in the run of 7fb8be0.
   The thirteenth slicer's load moved the operating point there to VGA code 6, state 2, boost 3, where the upper
   eye's clean codes were 34 to 77 during training. Their midpoint, 55.5, was taken down to 55 by the floor of the
   halving, while the DAC's step grows with the code's size, so the eye's centre in volts lies above the midpoint in
   codes. An upper slicer's half code now rounds up, through the carry into the adder of the two edges, and a lower
   or middle slicer's rounds down as before. On that run's characterisations and transistor waveforms the boost
   program's codes then leave every threshold within 3.72 mV of its centre at the five corners (ff_hot upper eye).
   A first form rounded every positive half code up after the adder. It moved a middle slicer 1.02 codes off its
   centre in the logic bench's centre_step_below case, where the DAC steps less above zero, and its second adder
   left the centring's trial codes 52 ps short of the flow's setup margin after the clock tree, so repair took
   967 seconds of global routing and the flow 1644 s (whole sign-off run of c422d77, stopped after its spec part).

Closed eye seen open by the monitor.
   The monitor compares its decisions with the data decisions, and at an eye's centre it sits at the data slicer's
   own threshold, so in the noiseless model it agrees there even when the eye is closed. A channel with an echo of 0.9
   one UI after the main cursor closed every eye, and the monitor still reported openings of 1 to 5 codes, made by
   the samples nearest the data threshold. An eye whose edges lie fewer than mon_cfg[31:27] codes apart (8 at reset,
   about 16 mV) now counts as closed, and the logic bench's monitor_closed case runs that channel.

Monitor results unknown after reset.
   The monitor's edge and lag registers were first left without reset, as registers that a scan sets before it
   reports them, but software can read them at any time, and the reset test counted 63 unknown bits. They now reset
   to 0, and the test counts none.

Logic layout
------------

Error counters missed the word clock.
   The first run of the stock flow missed setup on clk_i by 0.49 ns at the slow corner, after the clock tree, on
   the path from the PRBS generator through the checker's mismatch count into the margin scan's error sum. The
   platform maps every adder onto the kit's full-adder cells, a ripple chain that ABC can't restructure, and the
   count was written as a chain of 32 additions. The flow now leaves adders to ABC (ADDER_MAP_FILE empty), and the
   checker counts in a tree of pair sums, which Yosys's equivalence check proves equal to the chain. The worst
   register path on clk_i before placement then had 0.35 ns of slack.

Carry select folded away.
   An error sum split into a low adder for the count and a select between the high bits and their increment gave
   exactly the old slack, because Yosys folds a select between x and x + 1 back into one adder. It was dropped.

Hold buffers on the word hand-over.
   clk_i took the word straight from the ph0 shift register, with the same edge at both ends. Against the 60 ps of
   divider delay that the constraints allow and the word clock's larger tree, the fast corner needed 538 to 576 hold
   buffers on those 48 paths. clk_i now takes the word from a ph2 copy, which leaves a quarter period of margin on
   either side of its edge and delivers the same word, and the flow inserts no hold buffer.

Phase trees' parasitics dropped.
   Clock tree synthesis names each buffer after its clock net, so the buffers of the phase trees ended in a bus
   index (clkbuf_0_ph_i[2]). OpenSTA's SPEF reader took each such name for a bus bit and dropped 130 resistor and
   capacitor references at their pins, in the flow's own final report too, with only a warning. A hook after clock
   tree synthesis (flow/clock_names.tcl) now replaces the brackets with underscores, and the bench fails on any
   parasitic reference that OpenSTA can't find.

Flow time.
   The flow takes about 15 minutes on four cores, and detailed routing about 33 of its 50 CPU minutes, because the
   router's first pass leaves about 1400 violations (2004 in its report, with rechecks), mostly on M2 and the largest
   share end-of-line keep-outs, and the second pass costs as much again to clear them. One cell site of padding, a
   core at 30% with a placement density of 0.35, and global-routing layer adjustments of 0.45, or 0.6 on M2, left 1141
   to 1359 violations and the same CPU time. The flow now runs on every core. The stages' metrics reports, which
   nothing here reads, took about 100 of the 300 seconds before routing; with SKIP_REPORT_METRICS every stage from
   synthesis to routing wrote the same database (the same hashes in the flow's log) and the five figures were the
   same, at four threads against the eight of the sign-off run of 108ec6a (flow run outside CI). In the whole sign-off
   run of 7dc1cf5 the flow bench took 869 s among the lanes and fault_layout 492 s alone, against 1063 and 567 s
   before.

A tie cell on every flop.
   Every register took an active-low asynchronous reset, and the kit's only flop with one (DFFASRHQNx1) has both a
   set and a reset pin, so the flow's repair_tie_fanout gave each of the 1171 flops its own TIEHI cell for the pin it
   leaves unused. 643 of them are datapath registers that a search, a step or a scan writes before it reads them, and
   they now take no reset: rx_centre's edges, trials and heights (302), rx_seq's counts, clocks and last-step figures
   (154), margin_scan's point settings, counts and open run (91), and rx_demux's shift register and its ph2 copy (96).
   Registers that software reads back, state, flags, the data word and the analog controls keep theirs. Synthesis
   maps the others onto DFFHQx4, which needs no tie. rx_seq also drives its upper slicers through one adder in place
   of two. The reset test still counts 0 unknown bits, the logic bench and the model bench at tt print the same lines
   as before, and the unit testbenches pass the same 2610 checks.

   .. list-table:: Flow bench on four cores (taskset 4-7), flow runs outside CI
      :header-rows: 1

      * - run
        - CPU s
        - wall
        - CTS, global, detailed routing CPU s
        - first pass violations
        - flops with reset, ties
        - cell area um2
        - setup slow, fast ns
        - hold slow, fast ns
      * - a299547, before, beside other benches
        - 2625
        - 15:59
        - 101, 361, 1925
        - 2851
        - 1171, 1171
        - 1526
        - 0.055, 0.085
        - 0.046, 0.015
      * - a299547, before, alone
        - 2358
        - 12:59
        - 83, 300, 1772
        - 2851
        - 1171, 1171
        - 1526
        - 0.055, 0.085
        - 0.046, 0.015
      * - 855ac10, resets, beside short syntheses
        - 2168
        - 12:30
        - 18, 222, 1709
        - 2468
        - 528, 528
        - 1440
        - 0.069, 0.087
        - 0.053, 0.020
      * - 654bd6b, resets, alone
        - 2294
        - 12:53
        - 25, 247, 1793
        - 2468
        - 528, 528
        - 1440
        - 0.069, 0.087
        - 0.053, 0.020

   Every run ended with 0 routing violations, and each pair gave the same netlist, violations, area and slacks, so
   the flow is repeatable but its CPU time is not. Between the two runs with nothing else on the cores the flow
   took 3% less CPU. Clock tree synthesis and global routing took 111 s less, but detailed routing did not move. Its second pass costs as much as its first whatever
   count the first leaves (673 s after 2851 violations, 719 s after 2468 in the runs alone), because it reroutes
   every net of each window as the first does. The resets removed 9% of the instances and 7% of the pins before
   placement (11574 and 37608 left) and 9% of the routed nets (10934 left), which is within the router's spread
   from run to run. With the planted fault_layout, which stops routing after the first pass, this logic keeps 2468
   violations (flow run on a copy of 855ac10, 1282 CPU s). The flow stays well short of half its CPU time, and no
   change that keeps the logic's function and the routing clean came near it.

Duplicate hit count kept.
   rx_seq holds the last AGC step's hit count twice, once for software and once for the dither check, and both are
   written on every step. With the check reading the software copy, synthesis gave 10464 cells against 10296 (1364
   against 1343 um2), detailed routing needed a fifth pass and the flow took 2443 CPU s and 13:57, alone on the cores (9c28020),
   against 2294 s and 12:53 without the change. The copy is back.

Flow settings that did not pay.
   Two settings were tried on the registers without reset, both flows at once on the same four cores, so their CPU
   times carry the contention and compare only with each other. Removing ABC's 752 buffers at floorplan
   (REMOVE_ABC_BUFFERS) left 2581 violations after the first pass in 678 CPU s, and one tie cell for all 528 unused
   pins (SKIP_REPAIR_TIE_FANOUT) left 2487 in 681 s, against 2468 in 615 s and 643 s for the same logic without another flow beside it. Both runs were
   stopped there and neither setting was kept, and the single tie would drive 528 pins with no buffer. ABC's area
   script gave 10689 cells against 10296, and the clock period as ABC's delay target (ABC_CLOCK_PERIOD_IN_PS = 2000)
   gave the same 10296, so neither went past synthesis.

Sign-off time with the monitor.
   The whole sign-off run of 9c103d2 took 3154 s (spec 1857 s, faults 1294 s) against 1636 s for 7fb8be0. The flow's
   timing repair after global routing took 534 s on rx_centre's trial codes, on a path from the finishing slicer's
   index through the twelve-way choice of its edges into the centring arithmetic, which the rounding's carry
   lengthened (65 s before it, 967 s with a second adder). The tt lane's search for the monitor's height took four
   sequential transistor runs, 856 CPU seconds of its 1173. fault_slicer reran the training row at the model bench's
   ten points one after another, 74 to 171 CPU seconds each, most of it the characterisation of the planted DAC's
   slicers (51 to 126 s), and the monitor's scan 10 to 27 s at the five 240 mVppd points. The monitor's row also ran
   the model bench at the five base corners, the same runs as the training row's 240 mVppd points under other names.
   The centring now picks a slicer's edges into registers at one clock and works out its code from them at the next,
   and the repair after global routing took 8 s in the whole sign-off run of f00f16d (slow setup slack 0.072 ns,
   the flow bench 12.3 minutes against 22). The search halves three times in a window of 8 codes and found the same edges. The monitor's row
   names 240 mVppd and shares the training row's runs, and the model bench scans only after a clean training.
   fault_slicer was first aimed at the DAC's span at 0.665 V on the slicer bench, one run, where the planted DAC
   measured 121.9 mV against 500 once the span's end codes were searched in a window from 0 V (before that the bench
   stopped with no threshold inside its windows). The whole sign-off run of f00f16d took 1900 s (spec 1362 s, faults
   535 s), inside the 45 minutes and 100 s over the 30 minute aim. A span row is a block row, though, and one circuit
   fault must move a row of the model, so fault_slicer now reruns the project row training_typical, the training
   row's point at tt and 240 mVppd, which shares its run. There the model trains to agc_saturated with no clean
   mission and prints no train_us (77 CPU seconds, signoff sim of the model bench on a patched copy of f00f16d). The
   whole sign-off run of 3de4b5e caught it so and took 2161 s (spec 1646 s, faults 513 s), with other simulations
   sharing the machine.

Monitor's lag and walk missed the word clock.
   The first flow run with rx_monitor missed setup at the slow corner by 0.494 ns (stock flow on 02a7d17, 2027 um2),
   on the path from the demultiplexer's word through the decoder of phase 0's levels, the eight lags' disagreement
   sums, their counters and the choice of the fewest into the lag register. Each word's disagreements are now
   registered before they are summed, a point closes one clock after its last word, the lag is chosen from the
   registered counts at the next clock, and its counters are 8 bits. The flow then met setup with 0.052 ns at the
   slow corner and hold with 0.020 ns at the fast one, at 1943 um2 (signoff sim of the flow bench on a27909c).

Model
-----

Eye 29% low at UI/4.
   With each pole integrated for an input that is linear between steps, the tt eye came out 29% below the
   transistors' at a step of UI/4. Each pole is now exact for the Catmull-Rom cubic through its samples and lags one
   step, and the source launches four steps early to take out the chain's four steps of lag. The eye is within 2% of
   the transistors' at tt, with true sampling times.

Convolution too slow in Icarus.
   Icarus costs about a microsecond a statement, so a tap-by-tap convolution of the 24 UI pulse took 170 CPU seconds
   for 30 us. The channel now adds one table entry for each group of four symbols in flight, six look-ups a step.

Manual mode dropped by a pulse.
   Every write of ctrl sets its held bits too, so a clear pulse written alone dropped manual mode. The harness ORs
   the held bits into every pulse it writes.

Vo 12% low at tt.
   At tt and 240 mVppd training ended saturated at code 0, because the outer level that the AGC seeks is the DAC's
   threshold at the Vo code, 132.5 mV for code 75 at tt (1.77 mV a code near +75), not 150 mV. Vo now resets to
   code 83, the code of 150 mV at tt, and both swings train clean there. No single code serves every corner,
   because the DAC's step near Vo moves by 1.8 dB over the corners (doc/design_review.rst, AGC span).

Model benches
-------------

Slow operating points.
   The front end's operating point needs 450 to 630 Newton steps with gmin or source stepping, 3 to 4 CPU seconds,
   and a DC sweep that steps a VGA code or the coarse bit failed at every step, even in 0.07 V steps. Starting from
   the exact node voltages of the same setting (.nodeset) converges in five steps, and the boost moves no DC level, so
   one operating point for each code and coarse setting serves every boost.

Noise analysis aborted after AC runs.
   After alter and ac in the same ngspice 45 run, .noise aborted with "Internal Error: incomplete CKTunsetup()". It
   runs in a deck of its own. A .noise on a node that does not exist returned zeros without an error, so a zero
   density now fails the run.

Start-up file read half-written.
   Runs started in parallel in one folder read a half-written .spiceinit and failed with "Unknown model type
   bsimcmg_va". The file is written aside and renamed into place.

DAC interpolated across its bend.
   The threshold DAC is asymmetric and compresses toward its ends (-80, +80 and +127 give -124, +142 and +256 mV at
   tt), so interpolating from code 50 to 127 missed code 75 by about 10 mV. The characterisation measures codes
   +-80 as well.

Sampling delay below the search window.
   At ff_hot and ff_cold the sampling delay through clkbuf is under 32 ps, below the window the search started from.
   The window now starts at 0 ps.

VGA pole moved by the boost.
   The VGA's pole falls from 20.4 to 17.4 GHz when any boost capacitor is switched in, because the CTLE's input
   load changes, so the VGA's pole is measured at boost 0 and the CTLE's fit carries the rest.

Post-amplifier gain in two frames.
   The block benches feed the LDO an ideal 4 uA, while the lane's bias block gives 3.58 to 4.99 uA over the corners.
   At ff_hot that moves vddr by 28 mV and the post-amplifier's gain by 1.4 dB, so the ctle bench shows a 3.6 dB
   spread of that gain over corners where the lane has 2.2 dB. The characterisation used the bias block, and now
   the vga, ldo, ctle and vga_ctle benches do as well, through a 0 V probe that prints the reference current
   (``ldo_reference_ua``) beside vddr (doc/design_review.rst, DR15).

Lane transient over its time budget.
   With a 1 ps step ceiling the transistor lane took 950 to 1270 CPU seconds of transient a corner, and the fifteen
   lanes of a sign-off run held it at 72 minutes. Nearly every step sat on the ceiling (22,414 points for 20.7 ns at
   tt). A 2 ps ceiling moved the eye heights by 0.11 mV at tt and 0.03 mV at ff_cold and left the decisions and the
   energy as they were, in 58% of the time. A 4 ps ceiling stopped at ff_cold with "timestep too small" at 0.83 ns
   (0.21 ns with the Sparse solver). The KLU solver gives the same waveform as Sparse in 89% of the time. The lane
   ran KLU with a 2 ps ceiling, and the whole sign-off run took 45 to 50 minutes. A 3 ps ceiling (8,645 points at
   tt against 12,070) took 27% less transient time, and against the 2 ps lanes of the sign-off run of 108ec6a it
   moved the eye heights by at most 0.25 mV (ff_cold with doubled wires) and the widths by at most one 1 ps step
   (ff_cold, 0.608 to 0.600 UI), with the same decisions and energy, at the five corners, with doubled wires at the
   five and at 9 dB at tt, ss_hot and ff_cold (lane runs outside CI). The lane now runs at 3 ps and falls back to
   2 ps. In the whole sign-off run of 7dc1cf5 its transient took 249 to 416 CPU seconds a corner, and the run 38
   minutes. The run of 9fa817e gave the same figures with 294 to 464 CPU seconds a corner, and took 41 minutes.
   The run of fd6b4be, with the two-stage post-amplifier and one lane more (120 mVppd at ff_hot), took 43 minutes
   (2606 s), with 221 to 385 CPU seconds of transient a lane.

Sign-off run over its time after the noise work.
   The whole .ci/run of 774dbea took 4772 s against the 45 minute aim. On a free machine a lane deck with the
   post-amplifier's feedback capacitors and one without them took the same 14,082 time points and 358 and 364 CPU
   seconds at tt, so the capacitors were not the cause: about half the points came from breakpoints, since every
   corner of the pwl source and every edge of the pulse phases restarts the step at a tenth of its ceiling. The
   source and the phases are now behavioural pwl() sources, which set no breakpoints (6,913 points, 222 CPU
   seconds). The model bench also ran the boost program (135 CPU seconds at tt at 120 mVppd) at both swings, on a
   characterisation that the lane bench had made again at the same corner, and the lane bench ran the same boost
   program at 240 mVppd. The model bench now trains alone, a noise bench runs the estimate at 120 mVppd, the lane
   bench's own estimate stands at 240 mVppd, and the characterisation and the boost program are made once for all
   the benches of a corner and swing (benches/shared.py, keyed by every source, netlist and parameter that they
   read). The boost program's scans halve each edge from coarse steps of 16 codes where they walked it code by code
   from steps of 8 (the same edges in 48 simulated us in place of 71). The clean run of ae611d1 took 2990 s: the flow
   bench, which the queue reached eleven minutes in, took 1413 s beside seven simulations and ended the spec check
   at 2095 s, and fault_slicer's ten model runs, two at a time, waited in pairs on one characterisation each, whose
   slicer part needs twice the bisection runs under that fault, and ended the faults check at 892 s. The
   characterisation is now shared in two parts, front end and slicers, which two runs that start together make side
   by side; the flow runs at 30% utilisation and a density of 0.40, where detailed routing takes 35 CPU minutes in
   place of 48 (0.051 ns of slow setup slack in place of 0.071); and the simulations run at niceness 5, so that the
   flow's eight router threads get most of the machine beside seven simulations. A clean run of b60f115 with
   the first two of these reached the flow's detailed routing 19 minutes in and its first pass only 27 minutes in,
   and was stopped. With all three, the clean run of 294edd9 took 2518 s: the flow started 12 minutes in and
   reached detailed routing 5 minutes later, the spec check ended at 1776 s, and the faults check, where
   fault_slicer's pairs now ended last, at 737 s. The clean run of ddf3c37, which adds only docs to it, took 2666 s
   (spec 2030 s, faults 631 s) with the same benches about 15% slower, so the margin to the aim is small.

Sign-off run over its time after the centring.
   The clean run of a229747 took 4184 s (spec 2947 s, faults 1235 s) against 2666 s for ddf3c37. rx_logic grew from
   1040 to 1535 um2 with rx_centre, and the flow bench took 110 CPU minutes against 55, starting 19 minutes into the
   run behind the corner benches. The boost program simulates about 70 us a run against 48, because every boost's
   training now centres its thresholds, and fault_slicer, whose ten model points each characterise the planted DAC,
   ended the faults check at 20.6 minutes. A clean run of 09d77a7, with the same logic, gave the same figures in
   2869 s (spec 2030 s, faults 835 s), so the machine's load moved the first run by a third. Both miss the aim, and
   the row stands in signoff/pending (ci_time).

Results handed from one bench to the next.
   From ae611d1 the characterisation and the boost program were made once for the benches of a corner and swing and
   kept in build/shared under a key of every source, netlist and parameter that they read, so the model bench's
   points took 4 to 9 CPU seconds and read what the lane and noise benches had made. A figure then stood on a
   simulation of another bench, a planted fault reached only the benches that made the shared run, and a file left
   by an earlier run could stand in for a simulation whatever its key. The sharing is gone: every bench that needs
   the model characterises the blocks through signoff's header and netlist in its own run folder, and the lane and
   noise benches run the boost program themselves. The noise bench's estimate stays a bench of its own rather than
   a part of the model bench, because the planted slicer fault reruns the training row at all ten of the model
   bench's points on two cores, and the boost program, .noise and estimate would add about two CPU minutes to five
   of them. The logic bench read the committed tt characterisation, an earlier run's result, and now characterises
   the blocks at tt in its own folder (61 CPU seconds); its fifteen cases printed the same lines as on the committed
   file (signoff sim of the logic bench at tt).

Boost program trained every boost past the peak.
   The boost program trained and scanned all eight boost codes, 65 to 99 CPU seconds a point on the model, at the
   fifteen points of a sign-off run. Its margin rises to a peak at boost 2 or 3 and falls after it, to 7 to 16 codes
   below the peak at boost 7, so the four or five boosts after the peak never won. The sweep now stops after two
   successive boosts whose margin lies more than one code below the best so far, once that best is an open eye
   (margin above 0). A boost whose training fails counts as below. Neither boost could have won the choice, which
   takes margins within one code of the best as a tie. The earliest stop comes after boost 2. Each boost not run
   prints boost_trained -1 and no margin or width. The model check refuses skips that are not a tail after boost 2,
   and the lane bench prints no boost_eye_mv for a skipped boost and says which were skipped. The plusarg
   boost_full=1 trains every boost, and at tt and 120 mVppd it printed every figure of the old program unchanged.

   The table gives the model's boost program on characterisations made by benches/characterise.py at each corner,
   outside the benches, before (a299547) and after the stop (866a4bb). Margins and widths are in DAC codes, and a
   dash marks a boost that was skipped. CPU seconds were taken two runs at a time on a shared machine, and the
   simulated time does not depend on the load.

   ======= ====== =========================================== ==== ======== ========== =========
   corner  mVppd  margin / width at boosts 0 to 7 (after)     best boosts   CPU s      sim. us
                                                                   run
   ======= ====== =========================================== ==== ======== ========== =========
   tt      120    7/19 20/41 22/45 20/41 16/33 - - -          2    8 to 5   71 to 43   61 to 40
   tt      240    7/18 19/38 23/46 21/42 16/32 - - -          2    8 to 5   99 to 47   71 to 45
   ss_hot  120    1/5 17/35 21/43 19/38 13/27 - - -           2    8 to 5   69 to 40   61 to 39
   ss_hot  240    1/5 16/33 21/42 18/37 13/27 - - -           2    8 to 5   77 to 47   73 to 46
   ss_cold 120    1/6 17/35 21/43 18/36 13/26 - - -           2    8 to 5   68 to 40   62 to 39
   ss_cold 240    1/6 17/34 21/43 19/39 12/25 - - -           2    8 to 5   95 to 54   75 to 47
   ff_cold 120    15/31 20/40 21/42 23/46 21/43 18/37 - -     3    8 to 6   66 to 53   63 to 49
   ff_cold 240    15/31 20/40 21/43 23/46 21/42 19/39 - -     3    8 to 6   73 to 62   66 to 50
   ff_hot  120    15/30 19/39 20/41 21/43 21/42 18/36 16/32 - 3    8 to 7   77 to 74   71 to 62
   ff_hot  240    15/31 19/39 21/42 22/44 20/41 18/37 - -     3    8 to 6   68 to 51   60 to 45
   ======= ====== =========================================== ==== ======== ========== =========

   The full program gave the same margins and widths at the boosts that both ran, the same best boost, and the same
   VGA code, coarse state and twelve DAC codes at all ten points. The ten runs took 762 CPU seconds before and 510
   after, and 662 simulated us before and 462 after. The final training starts earlier in the pattern, so at ff_hot
   and 120 mVppd it took 13 AGC steps and 4.019 us in place of 14 and 4.163 us, to the same codes. Replayed on the
   margins and widths of the ten stretch lanes in doc/runs/stretch.csv (294edd9, before the centring), the rule
   skips 0 to 3 boosts and keeps the same best boost in all ten.

Sign-off run within its aim without shared results.
   Without the shared runs every model, noise and lane run characterises the blocks itself, 25 characterisations in
   the spec check in place of 16 parts, and fault_slicer's ten model points make ten in place of five. Against that,
   the boost program stops past its margin's peak (50 to 71 CPU seconds a run in place of about 90), the slicers'
   searches read their decisions at 180 ps and start nearer the answer (the bench's mismatch runs at about half their
   CPU), and 643 datapath registers of rx_logic take no reset, which took 643 tie cells and 86 um2 out of the flow
   bench. The clean run of 7fb8be0 took 1636 s on 8 cores (spec 1088 s, faults 546 s), with the same row figures as
   a229747 but for the flow's slacks and area. The flow started 7 minutes in, against 19 in the run of
   a229747, and took 2173 CPU seconds over 9 minutes 46 seconds. fault_slicer ended the faults check at 545 s, fault_layout at 370 s. A model, noise or lane run's
   characterisation took 43 to 58 CPU seconds at tt and the hot corners and 73 to 96 at the cold corners, so at
   ff_cold it is over the 90 CPU seconds that the architecture gives it. The clean run of fcef48e, whose logic bench
   characterises at tt itself, gave the same figures in 1697 s (spec 1123 s, faults 572 s, fault_logic 149 s in
   place of 72).

VGA bench lost its operating point at a crossed corner.
   At ss_cold with every resistor and capacitor 20% low, the VGA bench's AC run failed gmin and source stepping at
   the operating point of code 11, so the crossed-corner sweep recorded the run as failed. The bench now puts the
   lane's 1 Gohm shunt on every node. It moves the figures at tt by 0.002 dB of range and 0.04 GHz of bandwidth.

Spacing bench stalled in gear with doubled wires.
   With the bias block in the vga_ctle bench, one of its transients at ss_hot with every wire load doubled stopped
   with "timestep too small" on the bias block's master node, in gear with a 20 ps ceiling, and also with a 5 ps
   ceiling, a 1 Gohm node shunt, KLU or a looser abstol. The lane's integration (trapezoidal, KLU, a 1 Gohm shunt and a
   2 ps ceiling) runs it through but takes seven times as long, so only a transient that stalls in gear runs again
   that way, and the bench says so.

Shunt-feedback post-amplifier in one stage.
   A single shunt-feedback inverter (80 fins, 1.5 kohm in, 6.2 kohm back) gave 10 dB at a loop gain near 3.3 but
   only 7.4 to 10.3 GHz of bandwidth, and its coarse step was 2.1 dB against 3. An inverter's open-loop gain near 15
   can't hold a loop gain of 3 at the 16 dB of the top coarse state. The post-amplifier is now two stages of lower
   gain each, with the 6 dB step in the first and the 3 dB step in the second, which gives loop gains of 3.3 to 8.6
   (return ratio at 1 MHz on a deck outside the benches) and at least 13 GHz in every state at every corner (ctle
   bench on the schematic).

Post-amplifier operating point without a start.
   The two-stage post-amplifier's operating point failed to converge in the ctle bench even at tt. The bench's chain,
   which the vga_ctle bench shares, sets nodesets on vddr and the post-amplifier's nodes. The lane's deck converges
   without them, through its 1 Gohm shunt on every node.

LDO phase margin fell with a wider sink.
   With the pass device at 12000 fins the phase margin at ff_cold fell to 44.8 degrees, and widening the sink made it
   worse. The sink's gate node also biases the tail and the replica, and the sink's gate-drain capacitance coupled
   the pass gate's swing onto it. 0.2 pF on that node gives 17 degrees more at ff_cold (ldo bench).

Reference clamp at a fixed level.
   A clamp that held vref at 0.575 V kept ss_cold with fast passives in regulation, but not ss_hot, where the pass
   device's saturation voltage is largest and vref must stay under about 550 mV. The clamp's knee now sits a drop
   proportional to absolute temperature below vdd, as the pass device's saturation voltage does.

Operating points stalled on an ideal reference.
   An ideal current source stood in for the LDO's reference while the blocks were sized. It does not ramp with the
   supply, so every operating point's source stepping failed on the bias node and cost about 50 CPU seconds, and a
   tt characterisation took 760 CPU seconds. With the transistor reference tt took 60, but at ff_cold and ss_cold the
   characterisation's quick start (source stepping alone) still failed on most decks, and its AC runs and curves took
   600 CPU seconds more. The quick start is gone, and the characterisation takes 72 to 115 CPU seconds over the
   corners (lane bench, whole sign-off run of fd6b4be).

Sampling instant early after the two-stage post-amplifier.
   With the two-stage post-amplifier the transistor lane at 120 mVppd at ff_hot made 2 errors in 128 symbols,
   both a -1 after a -3, though its eyes were 101 mV high. The eyes' centres lay 7 to 12 ps after the instant
   that the logic had found on the model, against 1 to 7 ps before. The post-amplifier's group delay below 4 GHz is
   15 to 20 ps over its states, about twice the delay of the one pole that the model gives it. The characterisation
   now measures each state's delay beyond its pole (8.0 to 10.8 ps at tt), and the model delays the channel's pulse
   by their mean, which is exact for a fixed delay because it passes through every stage unchanged.

Noise
-----

Attenuator switch leaked at the hot corners.
   The attenuator's 0.8 pF first returned to vss through a 1600-fin slvt switch. Open at 105 C, an slvt device
   leaks like about 2 kohm at that width, against 4 kohm of the capacitor's reactance at 50 MHz, so the attenuator
   stayed in circuit: the termination's gain from state 1 to state 2 was 1.03 at ff_hot and 1.17 at ss_hot, in
   place of 1.38, and 120 mVppd pinned at state 3 code 15 at ff_hot. An rvt switch of the same width leaks like
   110 kohm there and is 4 ohm when closed.

Sampling instant early with a switched feedback pole.
   One capacitor across each stage's whole feedback path set a closed-loop pole that moved with the stage's switch,
   5.4 to 7.8 GHz at tt. The harness placed the phases at the linear eye's best instant in post-amplifier state 0,
   and in the other states the model eye's centre lay 5 to 10 ps later, where the estimate at 240 mVppd at tt was
   1.2e-10 at the instant and 4e-19 10 ps later. Each feedback resistor now has its own capacitor at one time
   constant per stage, and the harness places the phases for the state that training ends in.

Attenuator switch against the AGC's window.
   Opening the input attenuator in the upper coarse states gave the weak end 3 dB of front gain, but an input that
   needs more gain at a low-gain corner then reached the VGA undivided. A lowest code of 5 in state 2 left ff_hot at
   240 mVppd in state 2 at code 7, and a lowest code of 10 pushed 240 mVppd with a 180 mV target at ff_hot onto
   VGA code 10 in state 1, where spacing_ratio_180mv fell to 0.909, and made the AGC bounce between the states at
   0.665 V. The switch was withdrawn (doc/attempts/noise_margin.rst).

Gate resistor halved in the CTLE.
   Halving the CTLE's 14 kohm active-inductor gate resistor, with 4 fF more at the gate, cut the noise at 1 GHz at
   the slicers from 66 to 56 nV/sqrt(Hz) at tt, but the load peaked more, the boost program trained other codes and
   the estimate got worse at four corners. The resistor stays at 14 kohm.

Clock buffer jitter from a static .noise.
   A .noise of the clock buffer biased where its output sits at vdd/2, divided by the edge's slope, gives 1.4 to
   4.4 ps rms over the corners (benches/sampler.py). At that bias the two inverters have a dc gain of 120 to 670
   that the edge never sees: at tt a 1 uA step drawn from the first stage's output moved the edge by 0.20 ps against
   47 ps predicted by the static transfer (a deck outside the benches). The figure is printed by the sampler bench
   and not used in the estimate.

Operating point lost with wider mute gates.
   With the VGA's mute gates at 64 fins the ctle bench's first operating point at ff_cold failed dynamic and true gmin
   stepping, source stepping and the transient start, and the bench stopped on the error. The gates' share of the
   noise was 7% at 120 mVppd at tt, so they stay at 32 fins, with which the bench converges.

Planted slicer fault stopped the characterisation.
   The slicers' own noise was first measured at +-5 mV about 0 V. Under fault_slicer, whose DAC sign switches at one
   fin, both slicers decided 0 there, the characterisation stopped, and the model bench exited with an error at all
   ten points, so the fault's training row went from pass to no value rather than to fail (whole sign-off run of
   774dbea). The measurement is now centred on the code-0 threshold that the characterisation has just found, and the
   model bench ends cleanly, without the estimate, when the boost program does not reach mission.

Threshold DAC sign and span
---------------------------

Negative codes short by 11%.
   At tt the step below code 0 was 11% smaller than the step above it, and the same held at every corner (DR17 in
   doc/design_review.rst). For positive codes the sign switch Nsp and the dummy Nmn took code7 straight from the pin,
   and for negative codes Nsn and Nmp took the output of a one-fin inverter. As the integration nodes rise in
   evaluation, the gate capacitance of the two 16-fin switches pulled that output up by as much as 126 mV at code -50,
   so the negative-code switch and its dummy conducted less than their positive twins. Both sign nets now come from
   matched eight-fin local inverters, which hold both gates within 22 mV, and the two steps agree within 2% at every
   corner (doc/attempts/dac_span.rst, attempt 4).

Stronger slicer tail cost power.
   A 40 or 80-fin tail raises the input pair's overdrive, and with the replica's tails scaled to match, the large
   codes expand less at tt and ss_hot. At ss_cold the span was still 1.25 times 255 steps near zero, and the 80-fin
   tail, with its larger clock inverter and the larger DAC current, raised the slicer's power at tt from 79 to 108 uW.
   Not kept (attempt 5).

Replica step shaped the wrong corners.
   A step of two or three fifths of the weakly inverted gate-source voltage, in place of one fifth, gave ss_cold about
   20% more DAC current against ss_hot, where the spans need less. A tenth turned the ratio the other way at ss, but
   ff needs less current at ff_hot than at ff_cold, so no step size suits both processes. Not kept (attempt 6).

Split tail linear but not tracked.
   Two 10-fin tails, one for each input device, joined by a 2-fin switch, make the pair close to pseudo-differential
   with each half degenerated by its own tail. The span is then within 1.10 times 255 steps near zero at every
   corner, against 1.11 to 1.43 with the shared tail. The pair's gm falls to about 58%, and the replica does not
   follow it over supply and process, so the step near zero ran from 1.57 mV at ss_cold to 2.29 mV at ff_hot. Not
   kept (attempt 7).

Asymmetry figures in the span runs.
   The span runs carry two more slicers, at codes +50 and -50, for lsb_above_mv, lsb_below_mv and
   lsb_asymmetry_pct, so the bench makes no extra run. Each span run now holds five slicers with their DACs on two
   clock buffers instead of three on one, and costs about twice as much. Run side by side with its parent, the bench
   took 13 to 14 CPU seconds more a corner at tt and ss_hot (156 against 143 s, and 154 against 140 s,
   /work/runs/dac/abfull), about 9%.
