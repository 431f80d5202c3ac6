AGC span: attempts inside the post-amplifier
============================================

Training must end in mission with no flag at 120 and 240 mVppd at every corner. At 240 mVppd the outer level at
code 0 without the coarse step lies above the AGC's target at ss_hot and ss_cold, and at 120 mVppd ff_hot lies
close to code 15 with the coarse step. The three attempts below changed only analog/postamp.sp, keeping its ports
and function, and were judged against an aim of at most about 140 mV at 240 mVppd (code 0, coarse clear) and at
least about 160 mV at 120 mVppd (code 15, coarse set), with rscale at its corner value. Every figure is from the
schematic: 50 MHz AC runs of the lane's front end from the source's open-circuit voltage to the slicer inputs with
the lane's bias block, and the vga_ctle and ctle benches run on copies of the tree. None of them was kept.

Where the spread comes from
---------------------------

.. list-table:: Front end at 50 MHz, present design (schematic, lane frame with the bias block)
   :header-rows: 1

   * - Corner
     - vddr (V)
     - term and channel (dB)
     - VGA code 0 / 15 (dB)
     - CTLE (dB)
     - post-amplifier (dB), coarse step (dB)
     - 240 mVppd, code 0, coarse clear (mV)
     - 120 mVppd, code 15, coarse set (mV)
   * - tt
     - 0.485
     - -6.95
     - -1.06 / 7.29
     - -3.54
     - 7.14, 2.90
     - 144.4
     - 263.8
   * - ss_hot
     - 0.475
     - -6.11
     - -1.46 / 6.70
     - -3.62
     - 7.80, 2.72
     - 162.5
     - 284.7
   * - ss_cold
     - 0.538
     - -6.11
     - -0.65 / 7.81
     - -3.41
     - 7.63, 3.02
     - 179.4
     - 336.1
   * - ff_cold
     - 0.495
     - -8.10
     - -0.93 / 7.48
     - -3.49
     - 5.62, 2.97
     - 108.5
     - 201.2
   * - ff_hot
     - 0.421
     - -8.09
     - -1.76 / 6.37
     - -3.69
     - 6.26, 2.72
     - 103.7
     - 181.0

Over the corners the termination moves by 2.0 dB, the VGA at code 0 by 1.1 dB, the CTLE by 0.3 dB and the
post-amplifier by 2.2 dB, 4.8 dB in all at 240 mVppd. The block benches feed the LDO an ideal 4 uA while the bias
block gives 3.58 to 4.99 uA, so on the ctle bench the post-amplifier alone moves by 3.6 dB. Every cell runs at the
replica's current density, so a gain made of gm and resistors rises with the resistors, and ss_cold, with high
resistors and the most gm per unit current, always comes out on top.

Attempt 1: more degeneration
----------------------------

The source resistors were raised three and six times at the present cells. The spread from ss_cold to ff_hot fell
from 1.37 dB to 1.07 and 0.85 dB, but the gain fell by 2.7 and 5.5 dB, and at 120 mVppd ff_hot reached only 135.6
and 100.2 mV at code 15 with the coarse step. The weak input lost more than the spread gained.

Attempt 2: more degeneration with larger cells
----------------------------------------------

Six times the source resistance with 2 to 2.8 times the fins brought the gain back. At 240 mVppd, code 0 without
the coarse step gave 99.1, 106.2, 119.9, 82.0 and 73.9 mV (tt, ss_hot, ss_cold, ff_cold, ff_hot), and at 120 mVppd
code 15 with it 183.8, 186.8, 232.6, 154.6 and 127.9 mV. The larger input capacitance loads the CTLE, whose boost
at 4 GHz fell to 8.14 dB at ss_hot and 8.27 dB at ff_hot against the 9 dB row, and the spacing ratio at ff_hot fell
to 0.727.

Attempt 3: three times the degeneration, lvt-heavy cells, coarse cells with their own resistors
-----------------------------------------------------------------------------------------------

Source resistors of 189 and 153 ohm, fixed cells of 16 slvt and 130 lvt fins, coarse cells of 8 and 67 fins with
their own 367 and 297 ohm resistors and 184 and 108-fin switches, and 650 ohm loads. The span met the aim against
150 mV: 119.7, 136.0, 143.6, 89.2 and 89.5 mV at 240 mVppd and 226.6, 248.2, 277.5, 171.5 and 162.7 mV at 120 mVppd,
with a coarse step of 3.07 to 3.28 dB and 9.03 dB of boost at ff_hot. It failed on linearity: the spacing ratio at
ff_hot fell from 0.816 to 0.788 (0.846 to 0.816 at 140 mVppd), and at ss_hot the 120 and 140 mVppd rows, which hold
today, fell to 0.915 and 0.916. Judged against the real targets (the DAC's threshold at the Vo code, 125 mV at
ss_hot for code 75) instead of 150 mV, ss_hot would still have saturated at 240 mVppd.

Margins at the Vo code
----------------------

The table below judges the present design on the model, against the threshold of the Vo code 83 at each corner
instead of a fixed 150 mV. The model was characterised at each corner from the schematic by
benches/characterise.py, and its eye runs give the outer level at the sampling instant with boost 0. The top margin
is the threshold over the outer level at 240 mVppd with code 0 and the coarse step clear, and the bottom margin is
the outer level at 120 mVppd with code 15 and the coarse step set over the threshold. Both must be positive.

.. list-table:: AGC margins at Vo code 83 (model, characterised from the schematic at each corner)
   :header-rows: 1

   * - Corner
     - 240 mVppd, code 0 (mV)
     - 120 mVppd, code 15 and coarse (mV)
     - threshold of code 83 (mV)
     - top margin (dB)
     - bottom margin (dB)
   * - tt
     - 132.4
     - 230.8
     - 150.5
     - 1.11
     - 3.71
   * - ss_hot
     - 141.3
     - 227.2
     - 139.2
     - -0.13
     - 4.26
   * - ss_cold
     - 165.5
     - 298.0
     - 167.8
     - 0.12
     - 4.99
   * - ff_cold
     - 105.3
     - 195.2
     - 159.5
     - 3.61
     - 1.75
   * - ff_hot
     - 94.1
     - 157.4
     - 174.9
     - 5.38
     - -0.92

Every corner has 4.1 to 5.4 dB of span beyond the 6 dB of input range, so the span itself is wide enough. The
fault is where it sits. A change of the Vo code moves both margins of every corner together, and no code can serve
both ss_hot at 240 mVppd and ff_hot at 120 mVppd: ss_hot needs the threshold raised by at least 0.13 dB and ff_hot
needs it lowered by at least 0.92 dB, so the design is 1.05 dB short before any allowance for the AGC's decisions.

Attempt 4: a DAC step that follows the resistors
------------------------------------------------

The DAC's reference step, a fifth of a weakly inverted gate-source voltage, was replaced by a 0.31 uA copy of the
master current through 144 kohm (times rscale), 44.7 mV at tt as before. The thresholds would then follow the
resistors that set most of the chain's gain, up at the slow corners and down at the fast ones. The code-83
threshold became 150.5, 188.4, 140.2, 128.9 and 200.0 mV (tt, ss_hot, ss_cold, ff_cold, ff_hot), and the margins
went to -1.44 dB at the top of ss_cold and -2.08 dB at the bottom of ff_hot. The old step falls with temperature,
and the slicer needs that fall: without it the input-referred step rose by 1.8 dB at the hot corners against
tt. A step that follows both the resistors and the temperature would need a reference that the bias block does
not have. Not kept.

Attempt 5: the constant-gm reference, as an ideal source
--------------------------------------------------------

The reviewed reference was judged before building it, by replacing the LDO's reference copy in the bias block with
an ideal current of 4.30 uA times absolute temperature over 298.15 K, over rscale. The model was characterised from
the schematic at each corner with it, and judged as above.

.. list-table:: AGC margins at Vo code 83 with an ideal constant-gm reference (model)
   :header-rows: 1

   * - Corner
     - reference (uA)
     - 240 mVppd, code 0 (mV)
     - 120 mVppd, code 15 and coarse (mV)
     - threshold of code 83 (mV)
     - top margin (dB)
     - bottom margin (dB)
   * - tt
     - 4.30
     - 135.6
     - 235.6
     - 150.5
     - 0.90
     - 3.89
   * - ss_hot
     - 4.55
     - 148.0
     - 236.0
     - 140.5
     - -0.45
     - 4.51
   * - ss_cold
     - 2.80
     - 137.1
     - 253.4
     - 154.3
     - 1.02
     - 4.31
   * - ff_hot
     - 6.82
     - 119.6
     - 193.7
     - 173.6
     - 3.24
     - 0.95

At ff_cold the characterisation stopped in its operating point with the LDO's reference node at 0.050 V, so that
corner has no figure. The reference brings ff_hot to 0.95 dB at the bottom and ss_cold to 1.02 dB at the top, but
ss_hot loses 0.32 dB at the top, because its current rises. Raising the Vo code by 0.45 to 0.95 dB would serve the
four corners measured, a window of 0.5 dB. That leaves no more than 0.25 dB on either side for the AGC's decisions
(ss_cold trained saturated at 0.12 dB), so the reference alone does not close the span. The threshold of the Vo
code is what stands against it: it is 0.6 dB below tt at ss_hot and 1.3 dB above at ff_hot, the wrong way at both
hot corners. With a DAC whose step at the Vo code held its tt value at every corner, the same reference would leave
about 1 dB at every measured corner (hand estimate from the two tables).

Result
------

The span can't be closed inside the post-amplifier without breaking a row that holds today, nor by the DAC's step
or the constant-gm reference alone. The best design stays the present one. The change that the analysis points to
is the constant-gm reference of the review (doc/design_review.rst, AGC span) together with a threshold DAC whose
step near the Vo code holds over the corners, the open dac_lsb_spread row. Neither is built.

The margins above were taken with the first CTLE, whose code 0 lifted 1 to 2 GHz. With the CTLE whose codes step the
peaking near 4 GHz, the levels at the sampling instant are lower at boost 0, and the model bench in the sign-off run
of 4d6a916 trains clean at 240 mVppd at every corner and at 120 mVppd everywhere but ff_hot, which still ends at code
15 with the coarse step. The lane then picks boost 1 at ss_hot and ss_cold, which raises the levels at the instant
again, and its own training there ends saturated at code 0. The span is still short at both ends once the boost is
counted, and the margins were not taken again on the new CTLE.
