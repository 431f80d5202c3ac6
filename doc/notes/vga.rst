Termination and VGA
===================

Design
------

The termination (rx_term) places 50 ohm from each pad to a centre tap that is decoupled to vss by 5 pF, and couples
each pad through 2 pF to the VGA input. A 1 Mohm resistor from each input to vbias sets the input common mode and
gives a 2 us coupling constant. Random PAM4 at +-150 mV outer levels then wanders by about 0.6 mV rms (0.8 mV with
resistors and capacitors 20% low), against 4.4 mV rms with 20 kohm. The gate leakage of the VGA inputs through
1 Mohm moves the inputs off vbias by less than 10 uV at every corner, ff_hot included.

The VGA is a pseudo-differential gm/gm stage on vddr. Each side has an always-on input cell, fifteen
thermometer-coded input cells (code0 to code5 1X, code6 to code9 1.5X, code10 to code14 2X) and a fixed
diode-connected load cell, all vga_cell instances. The gain is the ratio of the enabled input transconductance to the
output conductance, which is the load cell's together with the CTLE's input divider. The side driven by inp drives
outn and the other drives outp, so the differential gain from the coupling nodes to the outputs is positive. A
diode-connected cell of 4 fins makes vbias, the trip point of the cells, and every cell runs at about 2 uA a fin
because vddr is the LDO's copy of the 1X replica's vref.

Each code bit drives an inverter on vddr that makes enb, and a second inverter that makes en, so the switches of
the code cells see the same gate drive as those of the always-on and load cells. Mute opens a transmission gate
between each coupling node and its cell gates and ties the gates to vbias through a second, small gate. Every cell
then stays biased at its mission-mode current, pole and offset while no signal passes.

Each side also carries a disabled cell of 69 fins, the sum of its input fins, with its gate on that side's gate node
and its output on the opposite output. Its gate-drain capacitance cancels that of the input cells, which otherwise
loads the gate node in proportion to the gain and adds a feed-forward path that lifts the bandwidth of the low
codes.

Sizing
------

The always-on input cell has 25 fins and the load cell 21 fins. With the CTLE's input divider (750 ohm in each leg,
3.6 kohm across) they set code 0 near -1 dB and code 15 (69 input fins) near +7.3 dB at tt. The first step of each
group of equal cells is the largest, 20 log(27/25), 20 log(40/37) and 20 log(53/49), about 0.67 dB before the
output conductance takes a little off, and the last 2X step is the smallest at about 0.46 dB. The 32-fin mute gates
put the gate-node pole near 55 GHz, so the bandwidth is set at the output by the load cells against the CTLE input
and varies by 3% at most over the codes. The cells run at a gm/Id near 20 /V at tt, close to weak inversion. The VGA
draws about 0.22 mA from vddr at rest at every corner, because the replica fixes the current density.

The absolute gain follows the divider's resistor spread, because the divider takes about a sixth of the output
conductance. Code 0 lies between -0.5 dB (ss_cold) and -2.0 dB (ff_hot), where the cell ratio alone held it within
0.4 dB.

.. list-table:: VGA bench at every corner (schematic, CTLE at boost code 0 and postamp as load, vddr from vga_ldo)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - gain at code 0 (dB)
     - -1.06
     - -1.48
     - -0.53
     - -0.91
     - -2.02
   * - gain at code 15 (dB)
     - 7.29
     - 6.70
     - 7.91
     - 7.50
     - 6.14
   * - range (dB)
     - 8.35
     - 8.17
     - 8.44
     - 8.41
     - 8.16
   * - smallest and largest step (dB)
     - 0.46, 0.65
     - 0.45, 0.64
     - 0.47, 0.65
     - 0.46, 0.65
     - 0.45, 0.64
   * - lowest bandwidth (GHz)
     - 20.0
     - 15.8
     - 22.2
     - 24.0
     - 16.6
   * - bandwidth spread (%)
     - 0.2
     - 2.3
     - 1.0
     - 1.3
     - 2.6
   * - mute leak (uV peak-to-peak)
     - 0.1
     - 5
     - 0.001
     - 0.003
     - 14
   * - vddr current muted, live (uA)
     - 222, 251
     - 227, 241
     - 223, 262
     - 222, 265
     - 229, 244
   * - least vds above vdsat (mV)
     - 117
     - 57
     - 165
     - 152
     - 55
   * - inputs off vbias (uV)
     - 3
     - 7
     - 4
     - 1
     - 3
   * - spacing ratio at code 4
     - 0.951
     - 0.929
     - 0.967
     - 0.973
     - 0.935

Linearity
---------

At code 4 with 240 mVppd at the pads the VGA output carries the outer levels at about +-135 mV, and its spacing
ratio falls to 0.929 at ss_hot and 0.935 at ff_hot. The compression is nearly the same at code 1 (0.939 at ss_hot),
where the input and load cells match, so it comes from drain headroom and not from the cell ratio. The input
devices keep only about 55 mV of vds above vdsat at rest at the hot corners, and the output swing takes that away at
the outer levels. Larger enable switches do not help, because vref falls by the drop they save and the devices keep
their bias. At 0.6 times the swing the ratio is 0.978 at both hot corners, so moving the CTLE's input division into
the VGA (a gain table about 3 dB lower with a larger load cell) would cut the VGA's compression by about two thirds.

Design failures
---------------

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
