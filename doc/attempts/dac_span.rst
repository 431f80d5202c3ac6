Threshold DAC span and LSB spread: attempts at the reference
============================================================

The threshold DAC has 8 bits at 2.0 mV a code (+-256 mV), the size that DR4 in doc/design_review.rst gives it so that
a trim keeps room around the Vo code. Two project rows of signoff/grips.toml hold it there on the slicer bench at
every corner. dac_span requires at least 500 mV input-referred from code -128 to 127 (``slicer.dac_span_mv``), and
dac_lsb_spread requires the LSB within 10% of 2.0 mV (``slicer.lsb_spread_pct``). Two more rows hold the same limits
at one crossed corner each. The DAC injects binary-weighted currents of one-fin rvt units into the slicer's
integration nodes, and the bias block sets the unit current from a replica of the slicer's input pair, so that the
input-referred step follows the pair's gm. Attempts 1 to 3 are three ways of deriving that current. Attempt 4 removes
an asymmetry between positive and negative codes and is the present design, on the reference of attempt 3. Attempts 5
to 7 tried to hold the span over the corners and are not kept. Every figure is from the schematic, because no block
is drawn. Figures taken from the design notes are at the corner named, and the notes record no run for them.

Present figures
---------------

The rows judge the span from code -128 to 127. The steps near zero (``lsb_above_mv`` and ``lsb_below_mv``, from the
thresholds at codes +50, 0 and -50) show how far the large codes expand, because on a straight line the span would be
255 times that step. The span over 255 times the mean of the two steps is called the expansion below.

.. list-table:: Slicer bench (``python3 benches/slicer.py``, eight mismatch seeds) at the commit of attempt 4, run
   folders /work/runs/dac/final8/CASE (schematic)
   :header-rows: 1

   * - Case
     - dac_span_mv
     - lsb_mv
     - lsb_spread_pct
     - lsb_above_mv
     - lsb_below_mv
     - lsb_asymmetry_pct
     - offset_trimmed_mv
     - sample_delay_ps
     - clk_to_q_ps
     - power_uw
   * - tt
     - 501.8
     - 1.968
     - 1.6
     - 1.684
     - 1.678
     - 0.4
     - 1.56
     - 48.3
     - 91.4
     - 78.6
   * - ss_hot
     - **461.7**
     - 1.811
     - 9.5
     - 1.627
     - 1.623
     - 0.2
     - 1.56
     - 63.9
     - 128.9
     - 54.4
   * - ss_cold
     - 590.6
     - 2.316
     - **15.8**
     - 1.677
     - 1.673
     - 0.2
     - 2.19
     - 60.9
     - 119.4
     - 63.0
   * - ff_cold
     - 559.4
     - 2.194
     - 9.7
     - 1.751
     - 1.731
     - 1.1
     - 3.44
     - 36.5
     - 65.7
     - 121.0
   * - ff_hot
     - 580.9
     - 2.278
     - **13.9**
     - 1.974
     - 1.976
     - 0.1
     - 2.81
     - 40.1
     - 74.6
     - 108.3
   * - ff_hot at 0.665 V (dac_span_low_supply)
     - 511.5
     - 2.006
     - 0.3
     - 1.753
     - 1.722
     - 1.8
     - 2.19
     - 43.6
     - 81.6
     - 78.9
   * - ss_cold with passives 20% low (dac_lsb_spread_fast_passives)
     - 638.5
     - 2.504
     - **25.2**
     - 1.709
     - 1.703
     - 0.4
     - 2.81
     - 58.0
     - 107.2
     - 60.3

The CASE folders are tt, ss_hot, ss_cold, ff_cold, ff_hot, ff_hot_vdd0.665 and ss_cold_passives0.8. Bold figures miss
their rows. Of the four rows, dac_span_low_supply is met and the other three are open: the span at ss_hot, and the
spread at ss_cold, ff_hot and ss_cold with fast passives. The step near zero lies between 1.62 and 1.74 mV at every
case but ff_hot at 0.735 V (1.98 mV), and the expansion runs from 1.11 at ss_hot to 1.47 at ss_cold with fast
passives.

Where the misses come from
--------------------------

The misses come from the expansion of the large codes. The input pair is close to fully steered at 250 mV, so the
last codes need more input for each step, and how much more depends on the pair's overdrive. That is smallest at the
cold corners and at a high common mode, so ss_cold expands by 1.38 and ss_cold with fast passives, whose reference
raises the common mode by 6 mV, by 1.47, against 1.11 at ss_hot. No scale of the reference brings both ends into the
500 to 561 mV that the two rows leave. The step near zero also rises by about 14% from 0.665 to 0.735 V at ff_hot,
with the replica's step, which goes from 7.9 to 8.9 mV there (operating point of the bias block in the bench's deck,
/work/runs/dac/biasop/bias).

Before attempt 4 the threshold at code 127 lay about 15% further from zero than the one at code -128. That asymmetry
came from the drive of the sign switches (attempt 4) and is removed.

An earlier DAC path also cost span. With an NMOS sign switch and a cascode, 56 mV was left across the source stack at
code -128 and the full-scale current fell 30% at ss_cold. The path is now a PMOS bit switch and a PMOS sign switch,
with about 0.2 V across the stack at ss_cold. The DAC unit carries 1.3 uA at tt and 0.75 to 2.1 uA over the corners
(/work/runs/dac/biasop/bias).

The first three attempts below come from the design notes, which record no span for the first two. Attempts 4 to 7
were also measured by threshold scans. A scan bisects the thresholds at codes -128, -80, -50, 0, 50, 80 and 127 in
one deck through the slicer bench's Bench class, on a copy of analog/ that holds the variant (11 steps, by
/work/runs/dac/scan/scan.py, which is not part of the project). Its folders are /work/runs/dac/scan/TAG_CASE. At the
commit of attempt 4 the scans and the bench agree within 2 mV of span.

Attempt 1: a copy of the master current
---------------------------------------

The unit current was copied from the master 10 uA. The LSB went from 0.63 mV at ff_cold to 1.83 mV at ss_hot, because
the pair's gm moves with process and temperature. No scale of the current brings that range within 10%. Not kept.

Attempt 2: a copy of one input device's current
-----------------------------------------------

The unit current was copied from the current of one input device. This tracked process but overshot at the hot
corners, and the LSB went from 1.17 mV at ss_cold to 3.04 mV at ff_hot. Not kept.

Attempt 3: a gm replica with a temperature-dependent step
---------------------------------------------------------

Two copies of a slicer input device, each with its share of the tail, sit at the chain's common mode and at a step
above it. Their current difference is the pair's gm times the step, and it feeds a 19-fin copy of the DAC's unit
stack, whose gate is the line iref shared by all twelve DACs. The step is a fifth of the gate-source voltage of a
weakly inverted PMOS at 1 uA, which falls with temperature. It is the best of the three and is kept, with attempt 4
added to it. The first figures recorded for it are below. The linearity change later moved ss_cold's span to 557 mV
(doc/datasheet.rst), and the bench on 55299b1, the parent of attempt 4, gives 479.3 mV at tt, 557.4 mV at ss_cold,
491.0 mV at ff_hot at 0.665 V and 597.5 mV (17.1%) at ss_cold with fast passives (/work/runs/dac/ab/base_CASE,
without mismatch).

.. list-table:: Slicer bench (``python3 benches/slicer.py``, eight mismatch seeds) at each corner, whole sign-off run of .ci/run on a clean clone of 4d6a916 on 2026-12-20 (schematic)
   :header-rows: 1

   * - Corner
     - dac_span_mv
     - lsb_mv
     - lsb_spread_pct
   * - tt
     - **479**
     - 1.880
     - 6.0
   * - ss_hot
     - **445**
     - 1.746
     - **12.7**
   * - ss_cold
     - 595
     - 2.332
     - **16.6**
   * - ff_cold
     - 530
     - 2.079
     - 3.9
   * - ff_hot
     - 554
     - 2.171
     - 8.5

.. list-table:: DAC rows at crossed corners, ``make crossed`` on 2026-12-20 at b5b38c5, slicer bench (schematic)
   :header-rows: 1

   * - Row
     - Case
     - Figure
     - Cause
   * - dac_span_low_supply
     - ff_hot at 0.665 V
     - 480 mV (554 mV at the locked ff_hot)
     - the DAC's units and their reference sit on vdd
   * - dac_lsb_spread_fast_passives
     - ss_cold, every resistor and capacitor 20% low
     - 21.4% (16.6% at the locked ss_cold)
     - not found

The same sweep also missed at ss_hot with fast passives (441 mV and 13.5%) and at ss_cold at 0.735 V (11.4%), where
the locked corners already miss.

Attempt 4: matched sign drivers
-------------------------------

For positive codes the sign switch Nsp and the dummy Nmn took code7 straight from the pin, and for negative codes Nsn
and Nmp took it from a one-fin inverter. A transient of the bench's deck at tt, with ammeters on the sign switches
and the dummies and the input at +-80 mV against codes +-50 (/work/runs/dac/probe/tt), showed the cause. As the
integration nodes rise, the gate capacitance of the two 16-fin switches pulls that inverter's output up by as much as
126 mV, while code7 stays at 0 V. At 80 ps into the evaluation the dummy on the far node then takes 8.0 uA for code
-50 against 17.5 uA for code +50, and the switch carrying the bus conducts less as well, so negative codes inject
less charge. The bit switches are driven the same way, one sign from the pin and the other from a one-fin inverter,
but their gates move by less than 27 mV, because the source nodes behind them hardly move.

Both sign nets now come from a pair of local inverters of equal size, so each sign has the same gate. The size of
that pair sets how far both gates move and with it the DAC's full-scale charge.

.. list-table:: Sign drivers at tt, scans base_tt, A1_tt, A3_tt, A2_tt and F2_tt (schematic)
   :header-rows: 1

   * - Drivers
     - lsb_above_mv
     - lsb_below_mv
     - lsb_asymmetry_pct
     - dac_span_mv
   * - code7 on one sign, one-fin inverter on the other (attempt 3)
     - 1.710
     - 1.517
     - 12.0
     - 479.9
   * - one-fin inverters on both signs
     - 1.528
     - 1.517
     - 0.8
     - 444.8
   * - eight-fin inverter on one sign, code7 on the other
     - 1.706
     - 1.679
     - 1.6
     - 508.1
   * - four-fin inverters on both signs
     - 1.651
     - 1.646
     - 0.4
     - 487.6
   * - eight-fin inverters on both signs
     - 1.680
     - 1.679
     - 0.0
     - 500.0

The pair of four-fin inverters holds both gates within 41 mV at tt (/work/runs/dac/probe/tt_new), and with it the
bench gave 487.1 mV at tt, 453.9 mV at ss_hot, 572.1 mV at ss_cold, 535.0 mV at ff_cold, 564.3 mV at ff_hot, 495.9 mV
at ff_hot at 0.665 V and 611.1 mV at ss_cold with fast passives, with the steps within 1.5% of each other
(/work/runs/dac/final/CASE, eight mismatch seeds). The pair of eight-fin inverters holds both gates within 22 mV
(/work/runs/dac/probe/tt_eight) and gives the figures of the first table. Kept with eight fins, because the sign
switches' gates then stay nearly where the pin would hold them, as they did for positive codes before. The steps
above and below zero agree within 1.8% at every case. Sampling delay, clock to q and power stay within 0.6 ps, 0.2 ps
and 0.5 uW of the sign-off run of fd6b4be (doc/datasheet.rst) at every corner, and the trimmed offset stays at or
below 3.44 mV. Against the parent, the spans rise at every case, so tt and ff_hot at 0.665 V now reach 500 mV and
ss_hot's spread falls within 10%, while the spreads at ss_cold, ff_hot and ss_cold with fast passives grow, because
code -128 now reaches as far out as code 127.

Attempt 5: a stronger slicer tail
---------------------------------

The expansion falls as the input pair's overdrive rises, and the tail switch takes part of the overdrive. The 20-fin
tail became 40 fins (clock inverter 9 and 6 fins) and 80 fins (15 and 10 fins), with the replica's two tail devices
scaled from 4 to 8 and 16 fins so that each input copy keeps its share. The reference was not rescaled.

.. list-table:: Stronger tail with four-fin sign drivers, scans S1B8 and S5B16 (schematic)
   :header-rows: 1

   * - Tail
     - Case
     - dac_span_mv
     - step near zero (mV)
     - expansion
   * - 40 fins
     - tt
     - 566.9
     - 1.939
     - 1.15
   * - 40 fins
     - ss_hot
     - 515.1
     - 1.856
     - 1.09
   * - 40 fins
     - ss_cold
     - 643.1
     - 1.886
     - 1.34
   * - 80 fins
     - tt
     - 590.6
     - 2.111
     - 1.10
   * - 80 fins
     - ss_hot
     - 534.3
     - 2.003
     - 1.05
   * - 80 fins
     - ss_cold
     - 643.1
     - 2.018
     - 1.25

The 80-fin tail brings tt and ss_hot close to a straight line, but ss_cold still expands by a quarter, so the spans
of ss_hot and ss_cold stay 20% apart, and the slicer bench at tt (/work/runs/dac/b_S5B16_tt, without mismatch) gave
108 uW against 79 uW, from the larger clock inverter and the larger DAC current. Not kept.

Attempt 6: the size of the replica's step
-----------------------------------------

The step of the replica was changed from a fifth of the weakly inverted gate-source voltage to two fifths (Rtop and
Rbottom 1200 and 800 kohm, Nrm 11 fins), three fifths (800 and 1200 kohm, Nrm 8 fins) and a tenth (1800 and 200 kohm,
Nrm 34 fins), each with the four-fin sign drivers. A larger step gave ss_cold about 20% more step near zero than
ss_hot (2.00 against 1.65 mV at two fifths, scans R2n), so ss_cold's span rose to 931 mV while ss_hot's stayed at 473
mV. A tenth turned the ratio the other way (2.09 against 2.58 mV, scans R1), but at that scale every span was beyond
1 V and the other cases ran out of the scan's windows, so no scale was chosen for it. The step shapes the step near
zero over temperature, and the spans need the opposite shaping at ss (more current when hot) and at ff (less current
at ff_hot than at ff_cold). Not kept.

Attempt 7: a split tail
-----------------------

The 20-fin tail was split into two 10-fin tails, one for each input device, joined by a 2-fin switch on ckb, so the
pair is close to pseudo-differential and each half is degenerated by its own tail. The replica's separate tails
already have that form. Nrm went to 10 fins, because the pair's gm falls to about 58%.

.. list-table:: Split tail with a 2-fin join and four-fin sign drivers, scans S3n (schematic)
   :header-rows: 1

   * - Case
     - dac_span_mv
     - step near zero (mV)
     - expansion
   * - tt
     - 477.5
     - 1.770
     - 1.06
   * - ss_hot
     - 453.7
     - 1.691
     - 1.05
   * - ss_cold
     - 437.2
     - 1.573
     - 1.09
   * - ff_cold
     - 516.7
     - 1.894
     - 1.07
   * - ff_hot
     - 626.8
     - 2.293
     - 1.07
   * - ff_hot at 0.665 V
     - 517.5
     - 1.903
     - 1.07
   * - ss_cold with passives 20% low
     - 446.0
     - 1.592
     - 1.10

This removes the cause of the misses. The expansion is 1.05 to 1.10 at every case, against 1.11 to 1.43 with the
shared tail and the same drivers. The reference no longer follows the pair, though, and the step near zero goes from
1.57 mV at ss_cold to 2.29 mV at ff_hot, 20% of it from the supply at ff_hot. A 6-fin join (scans S6n, Nrm 13 fins)
keeps 68% of the gm but expands by 1.10 to 1.29. The split tail also lowers the slicer's gain, which raises its
input-referred noise and the latch's share of the offset, and it was not run through the mismatch seeds. Not kept. A
split tail with a reference that holds the pair's degenerated gm over supply and process is the likely way to close
both rows.

Related changes
---------------

The AGC span attempts replaced the step with a copy of the master current through a resistor, which was judged on the
AGC's margins and not kept (doc/attempts/agc_span.rst, attempt 4). The design review asks for the cause of the DAC's
asymmetry in thdac or slicer, because it also costs span (DR17), and estimates that bringing the ss_hot threshold of
code 75 up to 150 mV would give 0.5 dB of the AGC's margin at ss_hot (DR14).

Result
------

The gm replica of attempt 3 with the matched sign drivers of attempt 4 is the design. dac_span_low_supply is met at
511.5 mV. dac_span stays open at ss_hot (461.7 mV), dac_lsb_spread at ss_cold (15.8%) and ff_hot (13.9%), and
dac_lsb_spread_fast_passives at 25.2%, with the expansion of the shared-tail pair at the cold corners as the cause.
Attempt 7 shows that a split tail removes that expansion, and what it still needs is a reference that follows the
degenerated pair over supply and process. That is not built.
