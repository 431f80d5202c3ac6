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

Result
------

The third attempt is the best and stays as the design. It misses at ss_hot and ff_hot at 240 mV, and at ff_hot at
120 and 140 mV, where the low vddr leaves the least drain headroom. The datasheet estimates that moving the CTLE's
input division into the VGA, with a gain table about 3 dB lower and a larger load cell, would cut the VGA's own
compression by about two thirds. That change is not built.
