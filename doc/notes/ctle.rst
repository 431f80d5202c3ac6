CTLE and post-amplifier
=======================

Design
------

The CTLE is a pseudo-differential pair of inverter cells on vddr. Each half has an input cell and a load cell of the
same size, both with a resistor in each source, and the load cell is diode-connected through a gate resistor. A
resistive divider of 0.71 at the input sets the DC gain near -3 dB, because a load that copies the input cell cancels the
cell's own curvature. The boost comes from two parts: capacitors switched across the source resistors of the input cell
by boost0 to boost2, and the gate resistor, which makes the load inductive above a few GHz. The PMOS-side capacitors
return to vss rather than vddr, because the block has no vdd to drive a PMOS switch, and vddr is an AC ground through
the LDO's decoupling. There is no tail device.

The post-amplifier is a pair of inverter cells into resistive loads returned to vbias. Each input cell is an slvt part
with an lvt part in parallel. A second, smaller set of cells is enabled by coarse through switches in their sources,
which add 3 dB of transconductance while the load resistors and the output node stay the same. A copy of the VGA's
replica cell holds vbias locally.

Sizes
-----

For the datasheet: the CTLE cells are 160 fins of slvt per device, with 390 ohm (PMOS side) and 311 ohm (NMOS side)
source resistors, 30 kohm gate resistors and an input divider of 750 ohm in each leg and 3.6 kohm across. The boost
capacitors are 0.4, 0.8 and 1.6 pF at each source, 11.2 pF in all, switched by NMOS devices of 128, 256 and 512 fins.
The CTLE draws about 0.53 mA from vddr at tt. The post-amplifier's fixed cells are 24 slvt and 95 lvt fins per device,
its coarse cells 10 slvt and 42 lvt fins, with 63 and 51 ohm source resistors, 600 ohm loads and a 96-fin vbias holder.
It draws about 0.45 mA from vddr at tt with coarse on, 0.19 mA of it in the holder.

.. list-table:: Bench figures (schematic, benches ctle and vga_ctle, 240 mV launched unless marked)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - boost at 4 GHz over DC, dB (code 7)
     - 10.10
     - 9.24
     - 10.66
     - 10.60
     - 9.10
   * - frequency of the peak, GHz
     - 2.72
     - 2.33
     - 2.39
     - 3.31
     - 3.17
   * - CTLE DC gain, dB
     - -3.62
     - -3.93
     - -3.45
     - -3.53
     - -4.05
   * - post-amplifier DC gain, coarse off, dB
     - 6.90
     - 7.49
     - 8.43
     - 5.56
     - 4.86
   * - coarse step, dB
     - 2.90
     - 2.73
     - 3.01
     - 2.97
     - 2.75
   * - post-amplifier bandwidth, GHz
     - 14.4
     - 13.4
     - 12.8
     - 16.1
     - 16.7
   * - least vds - vdsat, mV
     - 94
     - 30
     - 146
     - 138
     - 31
   * - spacing ratio (VGA code, coarse)
     - 0.934 (0, off)
     - 0.860 (0, off)
     - 0.935 (0, off)
     - 0.984 (3, off)
     - 0.816 (4, on)
   * - outer level, mV
     - 148
     - 154
     - 208
     - 147
     - 149
   * - spacing ratio at 120 mV (code, coarse)
     - 0.971 (5, on)
     - 0.923 (5, on)
     - 0.990 (5, off)
     - 0.996 (9, on)
     - 0.844 (15, on)
   * - spacing ratio at 140 mV (code, coarse)
     - 0.965 (3, on)
     - 0.924 (2, on)
     - 0.984 (3, off)
     - 0.998 (6, on)
     - 0.846 (12, on)

Design failures
---------------

Boost against bandwidth. The first CTLE took all of its boost from source degeneration (gm*R near 2.5, load 112/80
of the input cell). The boost at 4 GHz stayed under 9.4 dB at ff_hot because in weak inversion the resistor's drop
lowers the current density exponentially, so the output pole fell as gm*R rose. A gate resistor on the load cell now
gives part of the boost as inductive peaking, with no drop.

Headroom at the hot corners. With about 100 mV across each source resistor on a 0.39 V vddr the CTLE's drains left
saturation at the outer levels, and its DC spacing ratio was 0.71 at ff_hot. The degeneration was cut to about 40 mV.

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

Open
----

The spacing ratio misses 0.92 at the hot corners. The VGA itself compresses by about 6% there, and the CTLE and the
post-amplifier add 6 to 12%, most of it from drain headroom on the low vddr (0.39 V at ff_hot). Attempts, each at
240 mV launched:

#. Degenerated CTLE with the 112/80 load and a degenerated slvt post-amplifier: 0.89 at tt, 0.60 for the CTLE and
   post-amplifier alone at ff_hot.
#. CTLE load equal to the input cell, low degeneration and the inductive load, post-amplifier with slvt and lvt parts:
   0.90 at tt, 0.79 at ss_hot, 0.73 at ff_hot.
#. Input divider of 0.71 ahead of the CTLE cells and 600 ohm post-amplifier loads (this design): 0.93 at tt, 0.86 at
   ss_hot, 0.82 at ff_hot. A divider of 0.5 with more post-amplifier gain gave 0.83 at ss_hot, a stronger vbias holder
   added 0.01, and an NMOS to PMOS fin ratio that nulls the CTLE's common-mode sensitivity moved its trip point by 36 mV.

The chain's gain also moves too much over corners for the training span. With 600 ohm loads, 240 mV at ss_cold ends
at code 0 with the outer level at 208 mV, and 120 mV at ff_hot needs code 15 with the coarse step. The post-amplifier
alone moves 3.6 dB between those corners, because its gain is a transconductance into a resistor, and the degeneration
that would make it a resistor ratio does not fit under vddr. 510 ohm loads center the spread (tt at code 2) but give
0.84 at ss_hot and 0.78 at ff_hot, and leave ff_hot at 131 mV for 120 mV launched.
