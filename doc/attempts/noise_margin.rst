Noise margin: attempts on the changed chain
===========================================

Two project rows of signoff/grips.toml hold the error-rate estimate at 1e-12 or less at 120 and at 240 mVppd
launched at every corner (``noise.ser_estimate`` at 120 mVppd and the lane bench's own ``lane.ser_estimate`` at
240; until 774dbea both were the model bench's, by the same code). The estimate takes the model's eye at the setting that the
boost program ends on, the front end's .noise at that setting, the slicers' own noise and 1 ps rms of assumed random
jitter at the slicers, with thresholds at the eye centres (doc/datasheet.rst, Noise). The attempts below were
measured on copies of the netlists with the model characterised at each corner and the real logic trained on it,
by scripts outside the benches, and their estimates leave out the slicers' own noise (0.4 to 1.2 mV rms, which adds in
quadrature). A setting is (VGA code, post-amplifier state, boost). Every figure is from the schematic.

Starting point
--------------

At the codes that training ends on, the chain of 8fbe055 gave 10.20 mV rms of noise at the slicer inputs at tt at
120 mVppd and an estimate of 7.5e-6 (model bench with the noise at the trained setting, doc/design_review.rst, Noise
at the weak end of the input range). The worst corner was ff_hot, at 13.07 mV and 4.6e-5.

Attempt 1: noise bandwidth and an attenuator that leaves the path
------------------------------------------------------------------

A 2.5 fF capacitor across each of the post-amplifier's two feedback paths, the input attenuator's switch opened by
coarse1 with coarse1's step in the first stage cut to 3 dB, and state 2's lowest code at 10. An slvt switch first
left the attenuator in at the hot corners (gain 1.03 in place of 1.38 at ff_hot), so the switch is rvt.

.. list-table:: Estimate at 120 mVppd (model on copies)
   :header-rows: 1

   * - Corner
     - Setting
     - Noise (mV rms)
     - Smallest model eye (mV)
     - Estimate
   * - tt
     - (10, 2, 2)
     - 5.62
     - 86.1
     - 3.8e-14
   * - ss_hot
     - (11, 2, 1)
     - 5.60
     - 71.0
     - **2.5e-11**
   * - ss_cold
     - (15, 1, 1)
     - 4.82
     - 71.3
     - **5.4e-12**
   * - ff_cold
     - (13, 2, 3)
     - 5.44
     - 94.0
     - 5.0e-14
   * - ff_hot
     - (13, 3, 1)
     - 7.24
     - 83.7
     - **3.9e-9**

The instant that the harness placed the phases at, the linear eye's best in post-amplifier state 0, sat 5 to 10 ps
before the model eye's centre in the other states: at tt at 240 mVppd the estimate was 1.2e-10 at that instant and
4e-19 10 ps later. A capacitor across a whole feedback path sets a pole that moves with the stage's switch (5.4 to
7.8 GHz at tt), so the eye's centre moves with the state.

Attempt 2: the CTLE's gate resistor and the mute gates
------------------------------------------------------

Attempt 1 with the CTLE's gate resistor at 7 kohm and 4 fF more at its gate, and the VGA's mute gates at 64 fins.
The noise at 1 GHz fell, but the load peaked more, the boost program chose other codes, and the estimate got worse:
8.8e-13 at tt, 2.9e-9 at ss_hot, 4.7e-11 at ss_cold, 1.3e-13 at ff_cold and 2.1e-6 at ff_hot. The gate resistor
was set back to 14 kohm.

Attempt 3: one time constant per stage, and the instant by state
----------------------------------------------------------------

Each feedback resistor got its own capacitor at one time constant per stage (6 ps and 16.4 ps), so a stage's pole
holds in both switch states, and the harness places the phases at the linear eye's best instant for the boost and
the state that training ends in. At 120 mVppd: 8.7e-15 at tt, **2.3e-12** at ss_hot, 8.5e-19 at ss_cold, 9.6e-16
at ff_cold and **1.2e-11** at ff_hot; at 240 mVppd every corner met 1e-12 (1.5e-13 at ss_hot the highest).

Attempt 4: a longer second stage and wider mute gates
-----------------------------------------------------

Attempt 3 with the second stage at 20 ps and the VGA's mute gates at 64 fins. At 120 mVppd: 1.4e-16 at tt (5.17 mV),
7.0e-13 at ss_hot (5.32 mV, eye 71.1 mV), 4.3e-20 at ss_cold, 4.2e-17 at ff_cold, and **6.6e-12** at ff_hot (7.35
mV at (12, 3, 3), eye 96.9 mV). At 240 mVppd ff_hot gave 5.8e-19.

The vga_ctle bench on the copy of attempt 3 at ff_hot (``signoff sim signoff/grips.toml vga_ctle --corner ff_hot``,
with state 2's lowest code at 10) then missed three spacing rows or came within a thousandth of them:
spacing_ratio_180mv 0.909 (0.926 before), spacing_ratio_120 0.933 (0.954), spacing_ratio_slow_passives 0.9205
(0.927), and at 0.665 V its AGC moved back and forth between states 1 and 2. The lowest code moves the gain of a
strong input at a low-gain corner into the VGA, and without it such an input reaches the VGA undivided in state 2.
The attenuator's switch and the lowest code were withdrawn (doc/design_review.rst, Noise at the weak end of the input
range, Withdrawn).

Attempt 5: the feedback capacitors and the wider mute gates
-----------------------------------------------------------

Attempt 4 without the attenuator's switch, with coarse1's 6 dB step and the AGC's handovers as before, so that no
swing moves. The first stage's capacitors are 3 and 1.9 fF, for 6 ps across its 2 and 3.1 kohm. The built form is
this attempt with the mute gates back at 32 fins, because at 64 fins the ctle bench's operating point failed at
ff_cold. Its figures from the whole sign-off run are in the datasheet (Noise).

.. list-table:: Estimate of attempt 5 on copies (model, without the slicers' own noise)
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

The weak end misses at four corners. What remains is the share of the noise that the stages behind the VGA add at
the codes that 120 mVppd trains to, where the CTLE gives 56 to 59% of the noise power and the post-amplifier 26 to
28%. The levers left are more front gain that does not cost the VGA's linearity at the strong end, which the AGC
can't place by gain alone, and a lower impedance in the CTLE and post-amplifier from the energy margin, which moves
every gain of the AGC window. What the whole sign-off run gives for the built chain is in signoff/pending and the
datasheet.
