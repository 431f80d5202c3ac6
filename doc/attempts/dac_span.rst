Threshold DAC span and LSB spread: attempts at the reference
============================================================

The threshold DAC has 8 bits at 2.0 mV a code (+-256 mV), the size that DR4 in doc/design_review.rst gives it so that
a trim keeps room around the Vo code. Two project rows of signoff/grips.toml hold it there on the slicer bench at
every corner. dac_span requires at least 500 mV input-referred from code -128 to 127 (``slicer.dac_span_mv``), and
dac_lsb_spread requires the LSB within 10% of 2.0 mV (``slicer.lsb_spread_pct``). Two more rows hold the same limits
at one crossed corner each. The DAC injects binary-weighted currents of one-fin rvt units into the slicer's
integration nodes, and the bias block sets the unit current from a replica of the slicer's input pair, so that the
input-referred step follows the pair's gm. The three attempts below are three ways of deriving that current, and the
third is the present design. Every figure is from the schematic, because no block is drawn. Figures taken from the
design notes are at the corner named, and the notes record no run for them.

Present figures
---------------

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

Where the misses come from
--------------------------

Both rows come from one compression. The threshold at code 127 lies about 15% further from zero than the one at
code -128, and the large codes compress, because the input pair is close to fully steered at 250 mV. At tt, codes
-80, +80 and +127 give -124, +142 and +256 mV (design notes). The row's LSB is the span over 255 codes, so at
ss_cold, where the large codes compress most, it reads 2.332 mV while the LSB near the operating codes is about
1.75 mV (design notes). A larger reference current lifts the span at ss_hot but pushes ss_cold further out, because
the large codes compress there first. No figures were recorded for that trial.

An earlier DAC path also cost span. With an NMOS sign switch and a cascode, 56 mV was left across the source
stack at code -128 and the full-scale current fell 30% at ss_cold. The path is now a PMOS bit switch and a PMOS sign
switch, with about 0.2 V across the stack at ss_cold. The DAC unit carries 1.2 uA at tt and 0.7 to 2.0 uA over the
corners.

The attempts below come from the design notes, which record no span for the first two.

Attempt 1: a copy of the master current
---------------------------------------

The unit current was copied from the master 10 uA. The LSB went from 0.63 mV at ff_cold to 1.83 mV at ss_hot,
because the pair's gm moves with process and temperature. No scale of the current brings that range within 10%.
Not kept.

Attempt 2: a copy of one input device's current
-----------------------------------------------

The unit current was copied from the current of one input device. This tracked process but overshot at the hot
corners, and the LSB went from 1.17 mV at ss_cold to 3.04 mV at ff_hot. Not kept.

Attempt 3: a gm replica with a temperature-dependent step
---------------------------------------------------------

Two copies of a slicer input device, each with its share of the tail, sit at the chain's common mode and at a step
above it. Their current difference is the pair's gm times the step, and it feeds a 19-fin copy of the DAC's unit
stack, whose gate is the line iref shared by all twelve DACs. The step is a fifth of the gate-source voltage of a
weakly inverted PMOS at 1 uA, which falls with temperature. This gives the figures of the first table. It is the
best of the three and is kept, but the span misses at tt and ss_hot and the spread at ss_hot and ss_cold.

Related changes
---------------

The AGC span attempts replaced the step with a copy of the master current through a resistor, which was judged on the
AGC's margins and not kept (doc/attempts/agc_span.rst, attempt 4). The design review asks for the cause of the DAC's
asymmetry in thdac or slicer, because it also costs span (DR17), and estimates that bringing the ss_hot threshold
of code 75 up to 150 mV would give 0.5 dB of the AGC's margin at ss_hot (DR14).

Result
------

The gm replica stays as the design. Both rows remain open, with the compression of the input pair at large codes as
the cause. A DAC whose step near the Vo code holds over the corners is also what the AGC span needs, and it is not
built.
