CTLE codes
==========

The first CTLE placed its zero at 0.15 to 1 GHz with boost capacitors of 0.4, 0.8 and 1.6 pF, so every code above 0
lifted the whole band above a few hundred MHz, and the model's margin scans picked boost 0 at every corner. The codes
now step the peaking at 4 GHz. The runs below are the ctle bench (``benches/ctle.py``, schematic) on copies of the tree
with analog/ctle.sp changed, on 2026-12-20, with the LDO on the bias block's reference unless marked. Each figure is
the best boost at 4 GHz over DC of any code, the ctle_boost row's figure.

Candidate with a large bypass
-----------------------------

Boost capacitors of 80, 160 and 600 fF, gate resistors of 12 kohm, the cross resistor at 3.7 kohm, and a 300 fF
capacitor across each 750 ohm input leg switched by boost2 through a 432-fin NMOS. On an ideal 4 uA reference codes 0
to 3 stepped by 0.7 to 2.8 dB, code 4 jumped by about 3 dB and codes 4 to 7 then added 0.1 to 0.3 dB a code. On the
bias block it gave 11.12 (tt), 11.15 (ss_hot), 12.20 (ss_cold), 10.21 (ff_cold) and 9.42 dB (ff_hot), but bit 2 alone
lifted 1 GHz by 4 to 5 dB at tt and ss_hot, and the off switch cut the VGA's bandwidth at ss_hot from 16.4 to 11.1 GHz
(vga bench). It was not adopted.

Degeneration alone
------------------

Without the bypass, ff_hot is the binding corner, because its resistors and capacitors are 20% low and move every zero
up by 1.56 times. With capacitors of 120, 240 and 480 fF, code 7 reached 8.33 dB at ff_hot with 12 kohm gate resistors,
8.72 with 16 kohm and 8.92 with 20 kohm. Capacitors of 140, 280 and 560 fF with 16 kohm gave 8.83 dB, and 100, 200 and
400 fF with 20 kohm gave 8.75 dB. Larger gate resistors lift 1 GHz at code 0 (1.64 dB at 20 kohm against 0.87 dB at
12 kohm), so the row can't be met by the degeneration and the inductive load without lifting the low band.

Small bypass
------------

Bit 2 switching a 150 or 200 fF bypass with 120 fF of degeneration gave 7.63 and 7.86 dB at ff_hot, and code 4 fell
below code 3 there. The cells' own gate capacitance forms a capacitive divider with the bypass at 4 GHz, so a bypass
well under the gate capacitance buys little. A 300 fF bypass with 240 fF on bit 2 and 120 and 240 fF on bits 0 and 1
gave 9.04 dB at ff_hot, and with 100, 200 and 300 fF and 14 kohm gate resistors, 9.29 dB.

Bypass switch size
------------------

With the 300 fF bypass and 100, 200 and 300 fF capacitors, the bypass switch was cut from 432 fins to 216, 150 and 108.
The boost at ff_hot rose from 9.29 to 9.73, 9.85 and 9.92 dB, because the on switch's own capacitance sits on the
cells' gates, and the VGA's bandwidth at ss_hot rose from 11.1 to 13.3, 14.1 and 14.7 GHz, because the off switch
loads the VGA's output through the bypass capacitor.

Adopted
-------

Boost capacitors of 100, 200 and 300 fF, 14 kohm gate resistors, the 3.6 kohm cross resistor kept, and the 300 fF
bypass on boost2 through a 108-fin switch with 50 kohm from its node to the gate. With 200 fF on bit 2 the ctle bench
gave 9.70 dB at ff_hot on the CTLE's own response. The bypass loads the VGA, though, and takes 0.3 to 0.8 dB off the
VGA's gain at 4 GHz when it is on. The bench now counts the boost from the VGA's output at boost 0, and 200 fF on bit 2
then left 9.30 dB at ff_hot. 300 fF gives 9.55 dB, and moves the step from code 3 to code 4 from 0.4 to 1.3 dB at
ff_hot and from 1.3 to 1.9 dB at ss_hot. A 400 fF bypass with 200 fF on bit 2 gave 0.1 to 0.2 dB more at code 7 on the
CTLE's own response and lifted 0.5 GHz by 0.2 to 0.4 dB more at codes 4 to 7. The boost by code at every corner is in
the datasheet's CTLE table.
