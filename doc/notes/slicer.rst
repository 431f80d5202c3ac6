Slicer, threshold DAC, clock buffer and bias
============================================

Design
------

The slicer is a PMOS-input StrongARM on vdd, followed by two inverters and a NAND SR latch. A local inverter turns ck
into ckb, which drives the tail and the resets, so the slicer evaluates while ck is high. Each input device drains
into an integration node (dacp for inp, dacn for inn) that carries 4 fF besides its devices. The node that rises first
turns on its latch PMOS, and dacn drives op, which sets q, so q goes high when v(inp) - v(inn) is above the threshold.
During reset both integration nodes are held at vss by 12-fin switches and an 8-fin equalizer, and both latch outputs
fall, so the SR latch holds the last decision until the next evaluation.

The thdac injects current into the integration nodes. A current into dacp slows the inp side and raises the threshold,
so positive codes feed dacp and negative codes feed dacn. The DAC is sign and magnitude. Each bit below code7 has a
binary-weighted source, a two-high stack of one-fin rvt units on the line iref. A set bit joins bus setp and a clear
one bus setn. code7 connects setp to dacp for positive codes and setn to dacn for negative ones, and the sources left
on the open bus turn off. One more unit joins setn, so the injected current is code times one unit on either side of
zero. Code 0 injects nothing, and the step from code 0 to code -1 is one unit rather than a major carry. Each
integration node also takes a dummy switch and a dummy bus while its own bus is open, so both nodes see one bus at
every code.

The bias block mirrors the master 10 uA into the 4 uA for the LDO's replica cell (ildo) and into its own copy of that
cell, whose trip point is the chain's common mode. Two copies of a slicer input device with its share of the tail sit
at that common mode and a step above it. Their current difference is the input pair's gm times the step, and it feeds
a 19-fin copy of the DAC's unit stack, whose gate is the line iref shared by all twelve DACs. The step is a fifth of
the gate-source voltage of a weakly inverted PMOS at 1 uA, which falls with temperature.

The clock buffer is two inverters (2/2 and 6/5 fins, PMOS/NMOS) from the bench phase to ckout, which carries three
slicers' ck, the capture flop's clock and 8 fF of route.

.. list-table:: Ports
   :header-rows: 1

   * - Block
     - Port
     - Function
   * - slicer
     - inp, inn
     - differential input at about vddr/2
   * - slicer
     - ck
     - evaluates while high, from clkbuf
   * - slicer
     - q, qb
     - SR-latch outputs, valid from clk_to_q after the phase edge until the next evaluation
   * - slicer
     - dacp, dacn
     - integration nodes, driven by thdac
   * - thdac
     - code0 ... code7
     - two's complement threshold code, static levels
   * - thdac
     - iref
     - bias line from the bias block
   * - bias
     - ibias
     - master 10 uA in
   * - bias
     - ildo
     - 4 uA out to the LDO's replica cell
   * - clkbuf
     - ckin, ckout
     - bench phase in, buffered clock out

Sizes
-----

The input pair has 10 slvt fins a side for about 8 mV of offset from each device, and the latch PMOS pair, which
refers about 0.6 of its offset to the input, has 10 fins as well. The tail has 20 fins and the latch NMOS pair 3. The
DAC unit is a two-high stack of one-fin rvt devices at 1.2 uA at tt (0.7 to 2.0 uA over the corners), and the largest
bit has 64 units. The bias block draws 124 uA from vdd at tt (79 uA at ss_cold, 188 uA at ff_hot), mostly in the two
replica devices. A slicer with its DAC at code -128 and a third of its clock buffer draws 54 to 122 uW over the
corners (79 uW at tt).

Testbench
---------

benches/slicer.py places the slicer with its thdac, the bias block (with the LDO's replica cell on ildo, whose trip
point sets the input common mode) and a clock buffer that drives three slicers and a 1 fF capture clock from a 50 ohm
bench phase with 20 ps edges. Inputs come through 1 kohm with the 8 fF route, and q carries 1 fF. Every threshold is
found by bisection, one evaluation a run, because the simulation has no noise. The mismatch part draws delvtrand for
every device of the slicer and the thdac (sigma 25 mV / sqrt(nfin), numpy generator with seeds 1201 to 1208), runs all
eight seeds in each run, finds the untrimmed offset at code 0 (to 3 mV), trims with the logic's binary search (one
decision a step in place of 64) and measures the residual at the final code (to 0.6 mV). clk_to_q_ps uses a +-10 mV
input about the code-0 threshold, sample_delay_ps a 10 mV step about it swept against the phase (mean of both step
directions), and power_uw code -128.

.. list-table:: Results, eight seeds
   :header-rows: 1

   * - Corner
     - offset_trimmed_mv
     - offset_sigma_mv
     - dac_span_mv
     - lsb_mv
     - lsb_spread_pct
     - sample_delay_ps
     - clk_to_q_ps
     - power_uw
   * - tt
     - 1.56
     - 16.3
     - 479
     - 1.880
     - 6.0
     - 48.3
     - 91.2
     - 79
   * - ss_hot
     - 1.56
     - 17.3
     - 445
     - 1.746
     - 12.7
     - 63.9
     - 128.6
     - 54
   * - ss_cold
     - 1.56
     - 13.7
     - 595
     - 2.332
     - 16.6
     - 61.9
     - 122.6
     - 63
   * - ff_cold
     - 1.56
     - 15.4
     - 530
     - 2.079
     - 3.9
     - 36.5
     - 65.8
     - 122
   * - ff_hot
     - 3.44
     - 20.8
     - 554
     - 2.171
     - 8.5
     - 40.6
     - 73.8
     - 109

Open items
----------

The LSB spread over corners is above the 10% of the plan at ss_cold and ss_hot, and the span is below 500 mV at tt and
ss_hot. A larger reference current lifts the span at ss_hot but pushes ss_cold further out, because the large codes
compress there first. The best figures are in the table above, and the three attempts are listed under design
failures. The threshold at code 127 lies about 15% further from zero than the one at code -128, and the large codes
compress, because the input pair is close to fully steered at 250 mV. The untrimmed offset is above the 12 mV sigma of
the budget at every corner, mainly from the input pair and the latch PMOS pair. The 4 uA on ildo moves with the
replica's voltage, from about 3.6 uA at ss_cold to 4.9 uA at ff_hot, because the output device has 85 mV across it at
ss_cold and no room for a cascode.

Design failures
---------------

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
codes compress most.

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
