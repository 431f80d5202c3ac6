Spacing ratio: attempts in the CTLE and post-amplifier
======================================================

The specification's spacing_ratio row takes the smallest over the largest PAM4 level spacing at the post-amplifier
output with 240 mVppd launched (``vga_ctle.spacing_ratio``) and requires at least 0.92 at every corner. The
project's rows spacing_ratio_120 and spacing_ratio_140 ask the same at 120 and 140 mVppd, with the VGA code chosen
with the coarse step set first (DR9 and DR11 in doc/design_review.rst), and three more rows hold the limit at one
crossed corner each. The rows miss wherever the chain runs hot. The VGA compresses by about 6% at the hot corners,
and the CTLE and the post-amplifier add 6 to 12%, most of it from drain headroom on the low vddr. The three attempts
below changed the CTLE and the post-amplifier and were judged at 240 mV launched. The third is the present design.
Every figure is from the schematic, because no block is drawn.

Present figures
---------------

.. list-table:: vga_ctle bench at each corner, whole sign-off run of .ci/run on a clean clone of 4d6a916 on 2026-12-20, vddr from vga_ldo on the bias block (schematic)
   :header-rows: 1

   * - Corner
     - vddr (mV)
     - least vds - vdsat (mV)
     - 240 mV (VGA code, coarse)
     - 120 mV (code, coarse)
     - 140 mV (code, coarse)
   * - tt
     - 485
     - 95
     - 0.930 (0, off)
     - 0.968 (5, on)
     - 0.966 (2, on)
   * - ss_hot
     - 475
     - 31
     - **0.858** (0, off)
     - 0.929 (4, on)
     - 0.921 (2, on)
   * - ss_cold
     - 538
     - 145
     - 0.945 (0, off)
     - 0.987 (1, on)
     - 0.990 (4, off)
   * - ff_cold
     - 495
     - 138
     - 0.983 (3, off)
     - 0.996 (8, on)
     - 0.997 (6, on)
   * - ff_hot
     - 421
     - 35
     - **0.856** (1, on)
     - **0.877** (12, on)
     - **0.884** (9, on)

The two hot corners are the only ones that miss, and they keep 31 and 35 mV of drain headroom against 95 mV or more
at the other corners. The VGA alone, on the VGA bench of the same run at code 4, gives 0.931 at ss_hot and 0.940 at
ff_hot, and the datasheet traces that loss to drain headroom as well.

.. list-table:: Spacing rows at crossed corners, ``make crossed`` on 2026-12-20 at b5b38c5, vga_ctle bench (schematic)
   :header-rows: 1

   * - Row
     - Case
     - Figure
     - Cause
   * - spacing_ratio_slow_passives
     - ff_hot, every resistor and capacitor 20% high
     - 0.784 at 240 mV
     - the higher resistors put 2.4 dB more gain into the post-amplifier on the same low vddr
   * - spacing_ratio_120_fast_passives
     - ss_hot, every resistor and capacitor 20% low
     - 0.911 at 120 mV
     - the post-amplifier loses gain with its load resistors and the bench's AGC moves the gain into the VGA, probably
       where the VGA's 58 mV of headroom compresses it (not traced)
   * - spacing_ratio_120_low_supply
     - ff_hot at 0.665 V
     - 0.867 at 120 mV
     - the bias block's reference falls with vdd (4.66 against 4.99 uA), and vddr with it

Attempt 1: degenerated CTLE and slvt post-amplifier
---------------------------------------------------

The first CTLE took all of its boost from source degeneration (gm*R near 2.5) with a load cell of 112/80 of the
input cell, and the post-amplifier was a degenerated slvt stage. It gave 0.89 at tt, and the CTLE and
post-amplifier alone gave 0.60 at ff_hot. The design notes record two failures of heavy degeneration. With about
100 mV across each source resistor on a 0.39 V vddr the CTLE's drains left saturation at the outer levels, and its
DC spacing ratio was 0.71 at ff_hot, so the degeneration was cut to about 40 mV. The first CTLE's boost at 4 GHz
also stayed under 9.4 dB at ff_hot, because in weak inversion the resistor's drop lowers the current density and
the output pole falls as gm*R rises. Not kept.

Attempt 2: matched load cell, inductive load, slvt and lvt post-amplifier
-------------------------------------------------------------------------

The CTLE's load cell became a copy of the input cell, with low degeneration and a gate resistor that makes the load
inductive above a few GHz, so part of the boost comes as peaking with no drop across a resistor. The post-amplifier
took an lvt part in parallel with each slvt input device. An slvt inverter swinging 75 mV on each output from a
0.39 V vddr compresses by 12%, and the lvt part, which runs in weak inversion, expands and offsets part of it. The
ratio was 0.90 at tt, 0.79 at ss_hot and 0.73 at ff_hot. The hot corners stayed far below the row. Attempt 3 keeps
these changes and adds the divider.

Attempt 3: input divider and 600 ohm loads
------------------------------------------

A resistive divider of 0.71 ahead of the CTLE cells sets the CTLE's DC gain near -3 dB, so the load cell can copy
the input cell and cancel its curvature. A load of 1.4 times the input cell had given the same -3 dB but
compressed the outer levels by 5% at tt, because the two cells then run at different current densities. The
post-amplifier has 600 ohm loads. With the bench's LDO on an ideal 4 uA this gave 0.93 at tt, 0.86 at ss_hot and
0.82 at ff_hot. These figures carry no run, and they predate both the block benches' move to the bias block's
reference (46a407c) and the present CTLE codes (doc/attempts/ctle_codes.rst). The design review gives the ff_hot
figure as 0.816 at a vddr of 0.393 V (DR15). On the bias block the same design gives the 0.858 and 0.856 of the
table above.

Three variants were tried around it:

#. A divider of 0.5 with more post-amplifier gain gave 0.83 at ss_hot.
#. A stronger vbias holder added 0.01.
#. An NMOS to PMOS fin ratio that nulls the CTLE's common-mode sensitivity moved its trip point by 36 mV.

Loads of 510 ohm, tried to centre the training span, lowered the ratio at both hot corners (datasheet, CTLE open
items). Two of the AGC span attempts that changed the post-amplifier also lowered it at ff_hot
(doc/attempts/agc_span.rst).

Levers across the chain
-----------------------

Four changes that act on every stage at once were measured on copies of the tree at 39d16f3, as groundwork for a
change of the architecture. None was kept. Every figure is from the schematic, on the vga_ctle, ctle, vga and ldo
benches run outside CI, and the stage figures come from the same decks with the VGA and CTLE outputs saved as well
("own" is a stage's output ratio over its input's).

#. Constant-gm reference. The bias block's reference for the LDO is replaced by an ideal 4.30 uA times absolute
   temperature over 298.15 K, over rscale.
#. The same, with lvt PMOS in every amplifier cell: the VGA cells and its replicas, the CTLE's input and load cells,
   the post-amplifier (its weakly inverted part rvt) and its vbias holder, and the bias block's cell copy.
#. The second, with the post-amplifier's fixed cells at 0.71 of their fins, 3 dB less fixed gain.
#. The second, with a shunt-feedback post-amplifier: 80-fin inverters (lvt PMOS, slvt NMOS), 1.5 kohm input and
   4.65 kohm feedback resistors, and the coarse step as a 3.75 kohm input resistor through a transmission gate.

.. list-table:: Spacing ratio at 240 mVppd at the code that the bench picks, outer level in mV where it is not near 150 (schematic, copies outside CI)
   :header-rows: 1

   * - Design
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ff_hot, 120 and 140 mVppd
   * - present (sign-off run of 7dc1cf5)
     - 0.930
     - 0.858
     - 0.945
     - 0.983
     - 0.856
     - 0.877, 0.884
   * - 1
     - 0.928
     - 0.855 (167)
     - 0.971
     - 0.979
     - 0.865
     - 0.920, 0.913
   * - 2
     - 0.942 (161)
     - 0.880 (179)
     - 0.980 (158)
     - 0.988
     - 0.910
     - 0.942, 0.934
   * - 3
     -
     - 0.896
     -
     -
     - 0.881
     - 0.933, 0.936
   * - 4
     - 0.938
     - 0.905
     - 0.936 (164)
     - 0.952
     - 0.915
     - 0.938, 0.933

.. list-table:: Each stage's own ratio at 240 mVppd, VGA, CTLE and post-amplifier (schematic, copies outside CI)
   :header-rows: 1

   * - Design
     - ss_hot
     - ff_hot
   * - present
     - 0.946, 0.948, 0.958
     - 0.951, 0.957, 0.943
   * - 1
     -
     - 0.952, 0.959, 0.950
   * - 2
     - 0.954, 0.973, 0.949 (at 179 mV)
     - 0.963, 0.979, 0.967
   * - 3
     - 0.952, 0.970, 0.971
     - 0.951, 0.967, 0.961
   * - 4
     - 0.955, 0.974, 0.975
     - 0.964, 0.982, 0.969

The reference alone moves the ratio by less than 0.01, and it leaves the post-amplifier's gain spread at 2.3 dB
(7.38, 8.23, 5.95, 5.91 and 8.14 dB from tt to ff_hot), because the post-amplifier's weakly inverted part does not
follow it. The lvt PMOS is the largest single step (0.045 at ff_hot), but with the reference's current it raises vddr
to 547, 542, 573, 557 and 522 mV (36 to 101 mV above the present design's), so the chain at code 0 sits above 150 mV
at tt and at both slow corners, and the LDO at ss_hot runs out of headroom: its dropout margin is -2.5 mV with the
present 6000-fin pass device, 6.2 mV with 9000 fins and 11.0 mV with 12000 fins, where ss_cold keeps 20.0 mV at a
phase margin of 46.4 degrees. Less fixed gain in the post-amplifier brings ss_hot to 150 mV but moves the gain into
the VGA and costs ff_hot 0.03. Shunt feedback holds the post-amplifier's gain within 0.63 dB (tt 7.75, ss_hot 7.38,
ff_cold 7.87 and ff_hot 7.24 dB), but its 1.5 kohm inputs take 1.3 dB off the CTLE, its coarse step is only 2.15 to
2.29 dB, its bandwidth falls to 9.9 GHz at ss_hot, and its operating point failed at ss_cold in the ctle bench. Its
loop gain of about three leaves it 2.5 to 3% of loss.

With the headroom raised, the VGA is the largest loss at both hot corners. It grows with its input swing and its
output swing alike, so it is set by the 240 mVppd input and not by the outer level alone. With the fourth design at
ss_hot it loses 4.3% with 130 mV of outer level in and 109 mV out (code 0), 5.4% at 141 mV out (code 4) and 8.0% at
178 mV out (code 8), against 2.4% with 98 mV in and 102 mV out and 0.9% with 65 mV in and 81 mV out. None of the
four designs meets 0.92 at both hot corners, and the best, the fourth, is 0.005 short at ff_hot and 0.015 at ss_hot.

Result
------

The third attempt is the best and stays as the design. It misses at ss_hot and ff_hot at 240 mV, and at ff_hot at
120 and 140 mV, where the low vddr leaves the least drain headroom. The datasheet estimates that moving the CTLE's
input division into the VGA, with a gain table about 3 dB lower and a larger load cell, would cut the VGA's own
compression by about two thirds. That change is not built.
