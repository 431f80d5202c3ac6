VGA supply regulator
====================

Design
------

The replica 1X vga_cell (fins=2, input tied to output, enabled) runs from the ibias pin at the 4 uA that the bias
block delivers, so vref is the voltage on ibias. A two-stage amplifier compares vref with vddr and drives a PMOS pass
device from vdd to vddr. Every bias current in the amplifier is a copy of the replica's NMOS half (input device and
enable switch at the same fin ratio), so the block needs nothing besides the 4 uA and tracks the replica over corners.

The decoupling capacitor makes vddr the loop's dominant pole. The resistor in series with the Miller capacitor puts
the amplifier's zero near 3 MHz, so from there through the crossover the amplifier's gain is flat at about
gm1 times Rcomp (about 25) and the loop falls at 20 dB per decade. The pass gate pole sets the upper end. Because the
pass device's gm follows the load current, the crossover moves by about ten times between the lightest and the
heaviest load, and the heaviest load at ff_cold (capacitor 20% low) has the least margin.

The loop gain is measured with a voltage source in series with the sense gate (Middlebrook's voltage injection). The
load step is a 0.5 mA resistor switched in by an NMOS whose gate is driven through 50 ohm with 100 ps edges, held for
250 ns and then released, and ripple is the peak-to-peak of vddr over both edges.

Sizes
-----

The block is specified for a vddr load of 0.2 to 3 mA. The pass device is sized so that it stays in saturation at
ss_cold, where vref is highest and vdd lowest. At 5 mA it still keeps 23 mV of dropout at ss_cold, but the phase
margin at ff_cold falls to 45 degrees, and 3 nF of decoupling would bring it back to 54 degrees. Over 0.05 to 5 mA
vddr stays within 4 mV of vref at every corner.

.. list-table:: Sizes
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - pass device
     - pmos_rvt, 6000 fins
     - 0.5 uA per fin at 3 mA, so its vdsat is about 80 mV at ss_cold and 34 mV of dropout is left
   * - decoupling
     - 2 nF
     - keeps the heavy-load crossover below the pass gate pole and the light-load step ripple near 3.5 mV
   * - Miller network
     - 0.5 pF with 100 kohm
     - zero near 3 MHz, below the light-load crossover (6 to 27 MHz)
   * - input stage
     - 32 uA tail, 8-fin slvt pair
     - moderate inversion at vref, with the tail's headroom kept at ff_hot (vref 0.39 V)
   * - second stage
     - 96 uA, 48-fin slvt PMOS
     - drives the pass gate (about 0.2 pF) fast enough for 54 degrees at ff_cold
   * - supply current
     - 131 to 143 uA
     - amplifier only, the load and the 4 uA excluded

Design failures
---------------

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
