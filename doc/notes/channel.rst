Package channel
===============

Ladder
------

The package (channel/package.sp) is two uncoupled 50 ohm substrate traces, so the pair is 100 ohm differential and
the odd and even modes travel alike. Each end of each side carries 200 fF of pad and ESD capacitance and a 0.8 nH
bond wire with 0.1 ohm. Each trace is a ladder of 40 sections of plain R, L and C. A section holds one series loss
network (the DC resistance and four parallel R-L skin branches), two L-C cells of the lossless backbone, and two
series R-C branches for dielectric loss. The trace length follows lossdb linearly between the two calibrated points.

.. list-table:: Per-unit-length values
   :header-rows: 1

   * - Quantity
     - Value
   * - DC resistance
     - 0.2 ohm/mm
   * - skin impedance fitted by the branches
     - 0.2 sqrt(1 + jf/10 MHz) ohm/mm, within 6% from 5 MHz to 30 GHz
   * - resistance at 4 GHz
     - 2.7 ohm/mm
   * - outer inductance
     - 0.209 nH/mm
   * - capacitance at high frequency
     - 0.127 pF/mm
   * - dielectric loss tangent
     - 0.02, within 14% from 0.5 to 30 GHz (branch corners 1 and 17 GHz)
   * - characteristic impedance
     - 58 ohm at 1 GHz, 50 ohm at 4 GHz, 45 ohm at 16 GHz (real part)
   * - delay at 4 GHz
     - 6.6 ps/mm

.. list-table:: Calibrated package, SDD21 loss between 100 ohm ports
   :header-rows: 1

   * - lossdb
     - Trace length
     - DC
     - 2 GHz
     - 4 GHz
     - 8 GHz
     - 16 GHz
     - Delay at 4 GHz
   * - 7
     - 29.10 mm
     - 0.51 dB
     - 4.80 dB
     - 7.00 dB
     - 11.89 dB
     - 22.36 dB
     - 218 ps
   * - 9
     - 36.96 mm
     - 0.64 dB
     - 6.18 dB
     - 9.00 dB
     - 15.01 dB
     - 27.47 dB
     - 270 ps

At the 9 dB length a section is 0.92 mm. Against the distributed line with the same per-unit-length impedances the
ladder stays within 0.1 dB and 0.5 degrees to 8 GHz and within 0.5 dB and 4 degrees to 16 GHz, and its pulse
response within 0.2% of the peak. At 7 dB the errors are about half. Outside 7 to 9 dB the length is extrapolated
and the loss at 4 GHz can miss lossdb by about 0.2 dB (5.2 dB at lossdb 5). A 20 ns transient of the package alone
at a 1 ps step takes about 5 CPU seconds.

The channel bench (benches/channel.py) prints the loss at 4 GHz and at DC, and the peak at the 2 x 50 ohm
load of a one-UI pulse with 30 ps edges (10 to 90%) and an open-circuit height of 2 vinppd, which launches vinppd into
100 ohm. It checks the
transient pulse against the pulse from an FFT of its own AC response. It fails when they differ by more than 1% of
the peak or when the loss at 4 GHz misses lossdb by more than 0.1 dB.

.. list-table:: Channel bench at tt
   :header-rows: 1

   * - lossdb
     - loss_db
     - dc_loss_db
     - pulse_peak_mv
     - pulse_error_pct
   * - 7
     - 7.000
     - 0.508
     - 150.60
     - 0.040
   * - 9
     - 9.000
     - 0.636
     - 130.93
     - 0.036

Design notes
------------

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
