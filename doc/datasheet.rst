GRIPS datasheet
===============

GRIPS receives 8 GBd PAM4 from a TIA die through a wire-bonded package and slices it at quarter rate on the ASAP7
predictive FinFET kit at 0.7 V. The termination couples the pads through 2 pF to a gm/gm VGA of inverter cells.
A CTLE of degenerated inverter cells and a two-stage shunt-feedback post-amplifier follow, and the post-amplifier drives
twelve StrongARM slicers, three for each of four 2 GHz phases, whose thresholds come from 8-bit current-steering
DACs. Every amplifier stage runs on vddr, which an LDO copies from a replica of the VGA's 1X cell on a constant-gm
reference, so every
inverter cell sits at the same current density and trip point over corners. The slicers run on vdd with PMOS inputs
at the chain's common mode of about vddr/2.

Every analog figure here comes from the schematic: no block is drawn, so nothing is extracted. Figures of the
training, the logic bench and the model's eye come from the real-number model, whose parameters are fitted to the
schematic's block runs at the same corner. The run that made each table is named in its caption. The lane runs are
``python3 benches/lane.py --corner CORNER`` (``make lane CORNER=...``), and the block tables come from the block
benches run the same way at each corner.

Ports
-----

.. list-table:: rx_lane
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - padp, padn
     - in
     - pads from the package, 100 ohm differential
   * - ph0 to ph3
     - in
     - four 2 GHz phases, 125 ps apart; phase k samples symbols k, k + 4, ...
   * - d0 to d11
     - out
     - SR-latch outputs; d(3k), d(3k+1), d(3k+2) are the lower, middle and upper slicers of phase k
   * - ck0 to ck3
     - out
     - buffered phases, the logic's capture clocks
   * - m
     - out
     - the monitor slicer's SR-latch output, sampled on ckm
   * - ckm
     - out
     - the monitor's buffered clock, ph0 through monbuf
   * - code0 to code14
     - in
     - VGA gain, thermometer, 1 enables a cell
   * - mute
     - in
     - 1 opens the VGA's input switches and ties its gates to vbias
   * - coarse0, coarse1
     - in
     - post-amplifier gain state, 2 coarse1 + coarse0, state 0 the lowest, about 3 dB a state
   * - boost0 to boost2
     - in
     - CTLE boost code
   * - dacS_0 to dacS_7
     - in
     - threshold code of slicer S, two's complement, about 2 mV a code
   * - mon0 to mon7
     - in
     - the monitor's threshold code, as dacS
   * - ibias
     - in
     - 10 uA reference current into the pin
   * - vdd, vss
     - supply
     - 0.7 V +-5%

Lane
----

The lane bench (benches/lane.py) builds the corner's transistor deck of rx_lane behind the package channel. A
2 x 50 ohm source with 30 ps edges (10 to 90%) holds zero differential through the operating point and the first
nanosecond, then launches PAM4 PRBS7 (x^7 + x^6 + 1, bits in pairs, first bit as MSB, Gray-mapped 00, 01, 11, 10 to
-3, -1, +1, +3) at the corner's vinppd. Four 2 GHz phases, 125 ps apart with 20 ps edges, come from sources through
50 ohm, and every d output and buffered clock carries 1 fF of capture load. 24 symbols settle and 128 are compared,
at a maximum step of 3 ps with the KLU solver. A run that stops at that ceiling runs again at 2 ps, and the bench
prints the ceiling it used (``lane.step_ceiling_ps``). The source and the phases are behavioural (a pwl() of time in a
B source), which sets no breakpoints, so the step stays at its ceiling through their edges: at tt the slicer inputs
moved by at most 0.71 mV (0.12 mV rms) against independent pwl and pulse sources, on 6913 time points in place of
14082 and 222 CPU seconds in place of 358, from the lane deck of the tt lane bench run alone on the machine
(schematic). Each symbol's decision is read from its phase's three slicers at the next rising edge of
the opposite phase's buffered clock, as the logic will capture it.

The controls come from the logic. The bench first characterises the blocks at the same corner
(benches/characterise.py), fits the real-number model, and runs rx_logic on it. Software's part, written in the
harness as a program, trains at each boost code in turn and margin-scans the three thresholds of phase 0 there, 32 words a
point, in steps of 16 DAC codes, and then halves the codes between each edge of the zero-error run and the next
coarse point. Each point counts every symbol of the PRBS7 period at each slicer, and a threshold between two levels
is clean only above every sample of the lower level and below every sample of the upper, so the clean codes form one
run and halving finds the edge that a code-by-code walk finds, in four points in place of fifteen. Against steps of 8
and a code-by-code walk, the boost program at tt at 120 mVppd ends on the same edges, margins, boost and codes in 48
simulated us in place of 71 (model on the characterisation of the noise bench at tt, outside the benches), and the
logic bench's scan_edges case holds the halved edges to a scan of every code. It keeps the boost whose
mission codes lie farthest from the nearer edge of their runs (the smallest over the three), takes margins within
one code as a tie that the narrowest run's width settles, and trains again there. The margin comes first because at
the corners where the AGC saturates the mission codes sit off the eye centres. The margin peaks at boost 2 or 3, so
the program stops after two successive boosts more than one code below an open best, which can't win that choice,
and prints ``boost_trained_N = -1`` for each boost left (ten model points, doc/design_notes.rst, Boost program
trained every boost past the peak). The bench prints each code's smallest run in mV through the
DAC's measured threshold curve (``lane.boost_eye_mv_N``, none for a skipped code) and the chosen code's gain over code 0
(``lane.boost_gain_mv``). The VGA code, coarse state (coarse0 and coarse1), boost and the
twelve DAC codes that the logic then drives go onto the transistor deck as static levels, and the phases are placed
at the model's best sampling instant less the slicer's sampling delay through clkbuf. The lane deck has no
mismatch, and the model that finds its codes carries only the deck's own systematic offsets. A training that ends
with a flag in mission (agc_saturated) still gives codes, and the lane says so. After the transient the model runs
again with the same codes and pattern, and its smallest eye height is compared with the transistors'
(``lane.model_eye_error_pct``). The model's eye also feeds the noise budget, which prints an error-rate estimate with
what it assumes.

Eye height is the worst vertical opening of an eye at its best sampling instant over the 128 compared symbols, and
eye width the span of instants, in 1 ps steps, over which that eye stays open. Energy is the mean supply power from
vdd over the compared window (LDO, VGA, CTLE, post-amplifier, slicers, DACs, clock buffers, the monitor and bias, with the 10 uA
reference) at 16 Gb/s. The baseline wander (``lane.baseline_mv``) is the largest
shift of the slicer inputs' mean residual over any 32 compared symbols, each sample's residual taken against its
level's mean over all 128 at the sampling instant, so the levels' spacing and a fixed offset drop out. The outer level and the spacing ratio (``lane.outer_level_mv``,
``lane.spacing_ratio``) take the mean of each level's samples at the logic's sampling instant over the compared
symbols, so that they can be set beside the settled levels of the vga_ctle bench. A run costs 7 to 11 CPU minutes (316
bits simulated) with other benches sharing the machine. The simulation has no noise, so a run proves no error rate.

.. list-table:: Lane at every corner, 240 mVppd, on the logic's codes, from the whole sign-off run of .ci/run on a clean clone of a229747 on 2026-12-22 (schematic, model for the model's eye and the estimate); the 9 dB cells at tt, ff_cold and ff_hot and the doubled-wire cells at tt, ss_cold and ff_hot are from make stretch on 294edd9, before the centring and the DAC's sign drivers
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - training on the model (model bench, boost 0)
     - 3.44 us
     - 3.16 us
     - 3.59 us
     - 3.16 us
     - 2.58 us
   * - the lane's own training at its boost
     - mission
     - mission
     - mission
     - mission
     - mission
   * - VGA code, coarse state
     - 4, 1
     - 3, 1
     - 2, 1
     - 1, 2
     - 6, 2
   * - boost code, its smallest run over code 0's (mV)
     - 2, +51.3
     - 2, +61.2
     - 2, +70.9
     - 3, +29.6
     - 3, +28.9
   * - DAC codes, lower, middle, upper (phase 0)
     - -58, 0, 56
     - -56, 0, 55
     - -60, -1, 58
     - -59, 0, 57
     - -57, 0, 56
   * - sampling delay through clkbuf (ps)
     - 47.8
     - 63.9
     - 60.9
     - 37.6
     - 40.6
   * - symbol errors in 128
     - 0
     - 0
     - 0
     - 0
     - 0
   * - eye heights, lower, middle, upper (mV)
     - 80.6, 83.8, 79.4
     - 68.3, 74.9, 72.5
     - 77.8, 82.8, 81.8
     - 83.3, 87.8, 83.4
     - 92.8, 100.7, 92.8
   * - threshold distance from the eye's centre, lower, middle, upper (mV)
     - 0.00, 2.51, 0.91
     - 0.57, 0.65, 2.62
     - 0.95, 1.80, 2.94
     - 0.47, 2.10, 2.46
     - 0.33, 2.68, 3.52
   * - smallest eye width (UI)
     - 0.560
     - 0.464
     - 0.464
     - 0.632
     - 0.624
   * - outer level (mV) and spacing ratio at the sampling instant
     - 145.3, 0.953
     - 136.2, 0.947
     - 152.0, 0.961
     - 156.9, 0.960
     - 169.4, 0.926
   * - model's smallest eye at the same codes (mV), error (%)
     - 83.1, 4.71
     - 70.9, 3.76
     - 82.0, 5.40
     - 87.2, 4.77
     - 92.9, 0.18
   * - energy (pJ/bit)
     - 0.116
     - 0.109
     - 0.075
     - 0.131
     - 0.195
   * - symbol error rate, estimate (model's eye, noise at the lane's codes)
     - 3e-17
     - 7e-13
     - 5e-21
     - 8e-13
     - 2e-11
   * - noise at the slicer inputs at the lane's codes (mV rms)
     - 5.078
     - 5.236
     - 4.525
     - 6.214
     - 7.053
   * - CPU seconds: transient, whole lane
     - 411, 834
     - 408, 834
     - 410, 944
     - 404, 925
     - 385, 750
   * - 9 dB channel: boost, errors, smallest eye (mV)
     - 3, 0, 79.5
     - 2, 0, 63.6
     - 3, 0, 69.1
     - 5, 0, 77.3
     - 4, 0, 99.2
   * - wire loads doubled: errors, smallest eye (mV)
     - 0, 84.1
     - 0, 65.8
     - 0, 75.5
     - 0, 83.5
     - 0, 98.7

The lane carries PRBS7 without error through the 7 dB channel at every corner on the codes that the logic found on
the model, with the smallest eye at ss_hot (68.3 mV) and the narrowest at ss_hot and ss_cold (0.464 UI). The logic centres every threshold within 3.52 mV of its eye's centre (ff_hot, upper eye). Against the sign-off run of 294edd9 the AGC settles one VGA code lower at ss_hot and ff_hot, because the matched sign drivers moved the threshold of the Vo code, so those eyes are 4.0 and 5.8 mV smaller and the outer levels 8 and 12 mV lower. Against the
sign-off run of 774dbea, whose lane had independent pwl and pulse sources, the smallest eyes moved by at most 0.5 mV
(ff_cold) with the same codes, widths, decisions and energy at every corner. The post-amplifier's feedback capacitors
cost up to 6.3 mV of eye height (ss_cold) and, at the slow corners, where their
time constants are 1.44 times tt's, 0.15 UI of width against the sign-off run of fd6b4be. The lane's own training
ends in mission with no flag at every corner at the boost it picks. The model's smallest eye lies within 5.4% of the
transistors' at every corner. The model delays the channel's pulse by the post-amplifier's delay beyond its one pole,
without which the eyes' centres lay 7 to 12 ps after the logic's instant (doc/design_notes.rst, Sampling instant
early after the two-stage post-amplifier), and the harness places the phases for the post-amplifier state that
training ends in. At the sampling instant the outer level lies between 144 mV (ss_hot) and 181 mV (ff_hot), because
the AGC places it at each corner's threshold of the Vo code, and the spacing ratio there is lowest at ff_hot (0.918),
where the largest swing meets the least headroom. The vga_ctle rows, taken on settled levels, give 0.945 at 150 mV
and 0.926 at 180 mV at ff_hot.

The error-rate estimate takes the front end's .noise at the lane's own codes, the slicers' own noise and an assumed
1 ps rms of clock jitter on the model's eye, and is an estimate, not a measurement (Noise, below). In the whole sign-off run of 7fb8be0 the
transient cost 153 to 174 CPU seconds at its 3 ps step ceiling with other benches sharing the machine, and the whole
lane 250 to 326, of which the characterisation, which each bench makes in its own run folder (43 to 91), and the boost
program (50 to 69) take most of the rest. That run gave the same codes, eyes, widths, errors, threshold errors, energy
and estimates at every corner as the run of a229747 that the table above names, and a model error of 4.70% at tt and
4.78% at ff_cold against 4.71% and 4.77%. The baseline wander (``lane.baseline_mv``) was 2.74 mV at tt, 1.86 at
ss_hot, 2.04 at ss_cold, 3.44 at ff_cold and 3.70 at ff_hot, and 4.41 mV at ss_hot through the 9 dB channel.

A transistor lane at 120 mVppd at ff_hot, where the AGC needs state 3 (code 13, boost 3), runs without error with a
smallest eye of 102.8 mV (project row prbs_120). The stretch rows run in sign-off at two corners each: through the 9 dB
channel ss_hot and ss_cold run without error (smallest eyes 63.6 and 69.1 mV, widths 0.464 and 0.408 UI), and with
every wire load doubled ss_hot and ff_cold keep eyes of 69.6 and 83.6 mV. ``make stretch`` runs both at all five
corners and wrote doc/runs/stretch.csv on 294edd9 (lane bench, schematic). The table's stretch cells at the corners
that sign-off does not run come from it; at the four that sign-off runs, the two runs gave the same figures. Every one of the ten lanes runs without error. The sweep also holds each lane's estimate to the
240 mVppd row, which sign-off applies to the 7 dB channel alone: through 9 dB it misses at ss_hot (3.5e-7) and ff_cold
(1.3e-12), so ``make stretch`` ends with those two lines failing.

The monitor scans while the data flow. The lane deck steps its code once a word, 400 ps after the ph0 edge that
starts the word, through nine codes from its trim less 1.2 times round(2 Vo / 3) to its trim plus as much, so the
staircase crosses all three eyes and passes the outer eyes' centres. The bits come from behavioural sources with
20 ps edges through 4 kohm each, about a DFFHQNx1's output. The bench reads m at each falling edge of ckm, pairs it
with the slicer inputs at the monitor's sampling instant (ckm's rising 50% crossing plus the characterisation's
sample delay less clkbuf's delay from ph0 to ck0 in the same run) and with the threshold of its code on the
characterisation's DAC curve, and counts the decisions that disagree while the sample lies more than 3 mV from that
threshold (``lane.monitor_decision_errors``). ``lane.monitor_skew_ps`` is ckm's rising crossing less ck0's.

At tt the lane also measures the monitor's in-service height on transistors. The stimulus is deterministic, so three
more runs of the same deck repeat the same samples with the monitor at a code of its own for each phase-0 sample,
and halve each sample's flip code (the highest code at which the monitor decides 1) in a window of 8 codes about the
code of its sample in the first run. The walk's edges with a target of 1 follow from the flip codes and phase 0's
data levels: the upper edge of eye k is the least flip code above it, the lower edge one above the greatest flip code
below it, and the height is read through the DAC curve half a code beyond each. ``lane.monitor_height_error_mv``
compares the smallest of the three heights with the smallest opening of the waveform at the sampling instant over
all 128 compared symbols, while the monitor sees phase 0's 32 of them. In the whole sign-off run of f00f16d (lane bench at tt, schematic) the
monitor's heights were 85.4, 83.3 and 81.1 mV against openings of 76.9, 83.1 and 78.3 mV, an error of 4.23 mV
against the row's 10 mV, with no data error in any of the four runs, and the search cost 550 CPU seconds. Four
halvings in a window of 16 codes gave the same edges in the run of 9c103d2 (856 CPU seconds), and no sample ended
at an end of its window in either. At every
corner of that run the monitor's 32 decisions agreed with their thresholds and the lane made no error while the
monitor stepped.

.. list-table:: Monitor in the model, model bench at 240 mVppd, whole sign-off run of 9c103d2 (model on that run's block runs)
   :header-rows: 1

   * - Corner
     - boost
     - smallest in-service height (mV)
     - its distance from the smallest opening (mV)
     - lag
     - scan (us)
   * - tt
     - 2
     - 82.8
     - 0.00
     - 1
     - 11.3
   * - ss_hot
     - 2
     - 71.1
     - 0.31
     - 1
     - 10.1
   * - ss_cold
     - 2
     - 82.9
     - 1.03
     - 1
     - 10.7
   * - ff_cold
     - 3
     - 87.6
     - 0.64
     - 1
     - 11.2
   * - ff_hot
     - 3
     - 90.9
     - 0.16
     - 1
     - 10.8

.. list-table:: Lane at tt before and with the monitor, ``python3 benches/lane.py --bench lane --corner tt``, one run each on this machine (schematic); with the monitor on af3abaa, with the monitor's trim at trim1 (-1), where the model's calibration also puts it
   :header-rows: 1

   * - Figure
     - Before (b1690cf)
     - With the monitor
   * - symbol errors in 128
     - 0
     - 0
   * - eye heights, lower, middle, upper (mV)
     - 80.60, 83.81, 79.37
     - 80.74, 84.08, 79.02
   * - eye widths, lower, middle, upper (UI)
     - 0.576, 0.568, 0.560
     - 0.576, 0.568, 0.560
   * - largest threshold distance from the eye's centre (mV)
     - 2.51
     - 2.17
   * - outer level (mV) and spacing ratio
     - 145.3, 0.9530
     - 145.1, 0.9554
   * - energy (pJ/bit)
     - 0.1162
     - 0.1188
   * - monitor decisions, judged, disagreeing
     - none
     - 32, 32, 0
   * - ckm after ck0 (ps)
     - none
     - 4.95
   * - CPU seconds: transient, whole lane
     - 259, 379
     - 166, 291

Both runs trained to the same codes (VGA code 4, state 1, boost 2, DAC codes -58, 0, 56). With the monitor the smallest
eye is 0.35 mV lower and the lane takes 0.0026 pJ/bit more, 0.042 mW at 16 Gb/s for the monitor's slicer, DAC and
buffer. The nearest of the monitor's samples lay 8.8 mV from its threshold, so no decision fell inside the guard band.

.. image:: img/eye_tt.png

The eye above is the tt lane of the whole sign-off run of a229747 at the slicer inputs (schematic), plotted by doc/plots.py from the
lane.npz that the lane bench leaves in its run folder. doc/img/channel_loss.png, from the same script, is the
package's loss at lossdb 7 and 9 from the channel's AC run.

.. image:: img/bathtub_tt.png

The bathtub above is the noise budget of benches/budget.py swept across the UI on an eye run of the model at tt
at 120 mVppd (VGA code 9, coarse state 2, boost 2, DAC codes -58, 1, 56 on every phase, the codes that the lane's
boost program finds, centring included) from the committed tt characterisation, with the front end's .noise at those codes (6.90 mV
rms) and the slicers' own noise, drawn by doc/plots.py (model). The thresholds are held at the eye centres of the
model's sampling instant while the instant moves, as the DAC codes would hold them. The sum of the three eyes is
1.8e-10 at the instant, which is also its least, so at the weak end of the input range it never falls to 1e-12
(signoff/pending, ser_estimate_120).


Noise
-----

ngspice's devices are silent in a transient, so the lane's noise shows only in the noise budget. The noise bench
(``benches/lane.py --bench noise``) trains the real logic on the model with the boost program at the corner and swing,
runs the front end's .noise at the VGA code, post-amplifier state and boost that training ends on (package,
rx_term, VGA, CTLE, post-amplifier and the thirteen slicers' inputs, from the setting's own operating point, 1 MHz to
40 GHz at the slicer inputs), and runs the model's eye at those codes over a PRBS7 period. The estimate sums, over
every sample of the two levels beside each eye, the Gaussian tail of its margin to the eye's centre, with a sigma of
the front end's noise, the slicers' own noise and 1 ps rms of jitter times the sample's slope, in quadrature. The lane
bench prints the same estimate at its own codes, which are the boost program's at the corner's 240 mVppd, so the
estimate at 240 mVppd is the lane bench's (``lane.ser_estimate``) and the one at 120 mVppd the noise bench's
(``noise.ser_estimate``). The model bench (``benches/lane.py --bench model``) runs the train program alone, for the
training row.

What the estimate assumes:

* The front end's noise is the .noise at the trained setting, integrated to 40 GHz. The slicers' sampling aperture
  (8 to 24 ps over the corners, from ``python3 benches/sampler.py``) would filter part of it, and is not applied.
* The slicers' own noise comes from one evaluation at +-5 mV in the characterisation: the kT/C of the two
  integration nodes (5.1 to 7.2 fF each) referred to the input through the pair's gain at the instant where the latch
  takes over (1.15 to 2.5). The input pair's drain noise over the integration is not in it, and a hand estimate puts
  it at about twice that figure at tt.
* The jitter, 1 ps rms at the slicers, is an assumption and stands for the clock phases and the clock buffers
  together. A static .noise at the buffer's trip point gives 1.4 to 4.4 ps over the corners (benches/sampler.py),
  which overstates the buffer by the dc gain of 120 to 670 that its edge never sees, so it is not used.
* The thresholds sit at the eye centres of the model's sampling instant, and the instant is the linear eye's best
  for the boost and the post-amplifier state that training ends in.

.. list-table:: Noise budget at the trained setting, noise bench at 120 mVppd and lane bench at 240 mVppd of the whole sign-off run of .ci/run on a clean clone of a229747 (schematic blocks, model eye)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - setting (code, state, boost) at 120 / 240 mVppd
     - (9, 2, 2) / (4, 1, 2)
     - (9, 2, 2) / (3, 1, 2)
     - (7, 2, 2) / (2, 1, 2)
     - (12, 2, 3) / (1, 2, 3)
     - (12, 3, 3) / (6, 2, 3)
   * - noise at the slicer inputs, 120 / 240 mVppd (mV rms)
     - 6.90 / 5.08
     - 6.99 / 5.24
     - 6.16 / 4.53
     - 6.70 / 6.21
     - 9.92 / 7.05
   * - slicers' own noise (mV rms)
     - 0.70
     - 0.93
     - 0.40
     - 0.55
     - 1.13
   * - smallest model eye, 120 / 240 mVppd (mV)
     - 82.2 / 83.1
     - 75.1 / 70.9
     - 83.3 / 82.0
     - 89.4 / 87.2
     - 97.6 / 92.9
   * - estimate at 120 mVppd (row ser_estimate_120)
     - **1.8e-10**
     - **3.9e-09**
     - 5.9e-13
     - **4.9e-12**
     - **7.2e-08**
   * - estimate at 240 mVppd (row ser_estimate_240)
     - 2.7e-17
     - 6.5e-13
     - 5.5e-21
     - 7.5e-13
     - **1.8e-11**
   * - noise at the pads at 1 GHz, 120 / 240 mVppd (nV/sqrt(Hz))
     - 25.8 / 38.4
     - 30.5 / 47.9
     - 25.8 / 38.1
     - 17.2 / 34.4
     - 23.2 / 34.2
   * - noise at the pads, 10 MHz to 5 GHz, 120 / 240 mVppd (mV rms)
     - 1.39 / 2.07
     - 1.68 / 2.63
     - 1.40 / 2.07
     - 0.93 / 1.84
     - 1.26 / 1.84

The estimate meets 1e-12 at 240 mVppd at every corner but ff_hot (1.8e-11, against 3.0e-12 in the run of 294edd9,
where the AGC settled one code higher), and at 120 mVppd only at ss_cold (5.9e-13); both rows stand in signoff/pending, with the attempts in doc/attempts/noise_margin.rst. The feedback
capacitors cut the noise by a third and the estimates by two to six decades, but at the codes that 120 mVppd trains
to most of the chain's gain lies behind the VGA, where the CTLE's gate resistors and input divider and the
post-amplifier's input resistors add most of the noise. ff_hot is worst: its feedback time constants are 0.64 of
tt's, so its noise bandwidth is the widest, and it runs at 105 C in the top coarse state.

Before the post-amplifier's feedback capacitors, the same bench (with the noise at the trained setting, on the
chain of 8fbe055, without the slicers' own noise) gave at 120 and 240 mVppd: tt 10.20 and 7.34 mV rms, estimates
7.5e-6 and 7.0e-9; ss_hot 10.75 and 7.91 mV, 1.9e-5 and 1.2e-7; ss_cold 9.72 and 6.96 mV, 6.7e-7 and 3.1e-10;
ff_cold 9.17 and 8.46 mV, 2.0e-7 and 1.0e-8; ff_hot 13.07 and 9.49 mV, 4.6e-5 and 3.4e-8 (signoff sim of the model
bench at every corner, schematic). The budget then took its noise at VGA code 0, state 1, boost 0 only, 5.7 to 7.4 mV.

Referred to the pads (differential, the output density over the gain from the pads at each frequency), the chain's
noise at tt is below, beside the inverter-based VGA of "Design of an Inverter-Based Variable Gain Amplifier for PAM-4
Optical Receivers" (section Noise Results), which is the VGA alone at 1.8 V. GRIPS's figures include the CTLE and
the post-amplifier behind the VGA, the whole of the chain's noise (``python3 benches/characterise.py --corner tt
--noise CODE,STATE,BOOST``, schematic).

.. list-table:: Noise referred to the pads at tt
   :header-rows: 1

   * - Setting
     - 1 GHz (nV/sqrt(Hz))
     - 10 MHz to 5 GHz (uV rms)
     - at the slicer inputs, 1 MHz to 40 GHz (mV rms)
     - reference VGA: 1 GHz (nV/sqrt(Hz)), 10 MHz to 5 GHz (uV rms)
   * - lowest gain (VGA code 0, state 0, boost 0)
     - 54.5
     - 3173
     - 3.53
     - 2.3, 162
   * - highest gain (VGA code 15, state 3, boost 0)
     - 19.2
     - 1116
     - 8.84
     - 1.26, 89

At the lowest gain the CTLE gives 44% of the noise power at the slicer inputs and the post-amplifier 53%, and at the
highest gain 58% and 27%, the VGA 4% and 14%. Most of the gap to the reference lies behind the VGA: the chain's
small signal passes the CTLE's input divider and active-inductor gate resistors and the post-amplifier's input
resistors at a low level.

The shares at the two ends of the input range at tt, from the same model benches:

.. list-table:: Share of the noise power at the slicer inputs at tt, by block (%)
   :header-rows: 1

   * - Swing, setting
     - VGA
     - CTLE
     - post-amplifier
     - termination, package and source
   * - 120 mVppd, (9, 2, 2)
     - 17.0
     - 57.2
     - 25.5
     - 0.3
   * - 240 mVppd, (4, 1, 2)
     - 9.6
     - 48.2
     - 42.1
     - 0.1

Sensitivity. ``make sensitivity`` (benches/sensitivity.py, results in doc/runs/sensitivity.txt) searches, at each
corner, the smallest launched swing on a 5 mV grid from 40 to 240 mVppd at which the model bench's estimate meets
1e-12, with a clean training, on the model fitted at that corner (schematic block runs, commit after 774dbea with the
slicer-noise run centred on its threshold). It gives 225 mVppd at tt, 215 at ss_hot, 100 at ss_cold and 135 at
ff_cold, and none at ff_hot, where 240 mVppd gives 3.0e-12. The estimate is not monotonic in the swing: it falls in
steps where training moves to a lower coarse state and the VGA takes more of the gain (at tt 5.8e-12 at 210 mVppd,
3.8e-11 at 215 and 2.8e-18 at 225; at ss_cold 8.5e-13 at 100 and 5.2e-12 at 80), so the search's result is the
lower end of the highest run of meeting swings that its grid found, not a bound below which every swing fails.

Blocks
------

Package channel
~~~~~~~~~~~~~~~

Ladder
^^^^^^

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
   * - phase delay at 4 GHz
     - 6.6 ps/mm

.. list-table:: Calibrated package, SDD21 loss between 100 ohm ports, channel AC run (schematic of the package)
   :header-rows: 1

   * - lossdb
     - Trace length
     - DC
     - 2 GHz
     - 4 GHz
     - 8 GHz
     - 16 GHz
     - Phase delay at 4 GHz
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

The group delay at 4 GHz is 206 ps at lossdb 7, 12 ps less than the phase delay (channel bench at tt,
``python3 benches/channel.py --corner tt``, schematic of the package).

At the 9 dB length a section is 0.92 mm. Against the distributed line with the same per-unit-length impedances the
ladder stays within 0.1 dB and 0.5 degrees to 8 GHz and within 0.5 dB and 4 degrees to 16 GHz, and its pulse
response within 0.2% of the peak. At 7 dB the errors are about half. Outside 7 to 9 dB the length is extrapolated
and the loss at 4 GHz can miss lossdb by about 0.2 dB (5.2 dB at lossdb 5). A 20 ns transient of the package alone
at a 1 ps step takes about 5 CPU seconds.

The channel bench (benches/channel.py) prints the loss at 4 GHz and at DC, the phase delay and the group delay at
4 GHz (the negative slope of the unwrapped phase against angular frequency), and the peak at the 2 x 50 ohm load of a
one-UI pulse with 30 ps edges (10 to 90%) and an open-circuit height of 2 vinppd, which launches vinppd into 100 ohm.
It checks the transient pulse against the pulse from an FFT of its own AC response. It fails when they differ by more
than 1% of the peak or when the loss at 4 GHz misses lossdb by more than 0.1 dB.

.. list-table:: Channel bench at tt, ``python3 benches/channel.py`` (schematic of the package)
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

Termination and VGA
~~~~~~~~~~~~~~~~~~~

Design
^^^^^^

The termination (rx_term) places 50 ohm from each pad to a centre tap that is decoupled to vss by 5 pF, and couples
each pad through 2 pF to the VGA input. 0.8 pF from each input to vss divides the signal by about 0.7 at every
frequency, so the VGA's input cells see 30% less swing. A 1 Mohm resistor from each input to vbias sets the input
common mode and gives a 2 us coupling constant. Random PAM4 at +-150 mV outer levels then wanders by about 0.6 mV rms (0.8 mV with
resistors and capacitors 20% low), against 4.4 mV rms with 20 kohm. The inputs sit 1.4 to 2.3 mV off vbias over the corners
(vga bench), against 1 to 8 uV with the all-slvt cells, through a current into the 1 Mohm resistors whose source was
not traced.

The VGA is a pseudo-differential gm/gm stage on vddr. Each side has an always-on input cell, fifteen
thermometer-coded input cells (code0 to code5 1X, code6 to code9 1.5X, code10 to code14 2X) and a fixed
diode-connected load cell, all vga_cell instances. The gain is the ratio of the enabled input transconductance to the
output conductance, which is the load cell's together with the CTLE's input divider. The side driven by inp drives
outn and the other drives outp, so the differential gain from the coupling nodes to the outputs is positive. A
diode-connected cell of 4 fins makes vbias, the trip point of the cells, and every cell runs at one current density
because vddr is the LDO's copy of the 1X replica's vref. Each cell has an lvt PMOS and an slvt NMOS. At one current
density V* hardly depends on the flavour, so the higher PMOS threshold gives the signal about 60 mV more rest margin
at the hot corners, while the slvt NMOS keeps the trip point within 30 mV of the all-slvt cell.

Each code bit drives an inverter on vddr that makes enb, and a second inverter that makes en, so the switches of
the code cells see the same gate drive as those of the always-on and load cells. Mute opens a transmission gate
between each coupling node and its cell gates and ties the gates to vbias through a second, small gate. Every cell
then stays biased at its mission-mode current, pole and offset while no signal passes.

Each side also carries a disabled cell of 69 fins, the sum of its input fins, with its gate on that side's gate node
and its output on the opposite output. Its gate-drain capacitance cancels that of the input cells, which otherwise
loads the gate node in proportion to the gain and adds a feed-forward path that lifts the bandwidth of the low
codes.

Sizing
^^^^^^

The always-on input cell has 25 fins and the load cell 21 fins. With the CTLE's input divider (750 ohm in each leg,
3.6 kohm across) they set code 0 near -1 dB and code 15 (69 input fins) near +7.3 dB at tt. The first step of each
group of equal cells is the largest, 20 log(27/25), 20 log(40/37) and 20 log(53/49), about 0.67 dB before the
output conductance takes a little off, and the last 2X step is the smallest at about 0.46 dB. The 32-fin mute gates
put the gate-node pole near 55 GHz, so the bandwidth is set at the output by the load cells against the CTLE input
and varies by 3% at most over the codes. The cells run at a gm/Id near 20 /V at tt, close to weak inversion. The VGA
draws about 0.22 mA from vddr at rest at every corner, because the replica fixes the current density.

The absolute gain follows the divider's resistor spread, because the divider takes about a sixth of the output
conductance. Code 0 lies between -0.6 dB (ss_cold) and -1.7 dB (ff_hot), where the cell ratio alone held it within
0.4 dB.

.. list-table:: VGA bench, ``python3 benches/vga.py`` at each corner, from the whole sign-off run of .ci/run on a clean clone of fd6b4be on 2026-12-21 (schematic, CTLE at boost code 0 and postamp as load, vddr from vga_ldo on the bias block)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - LDO reference current (uA), vddr (mV)
     - 4.31, 547
     - 4.48, 541
     - 2.64, 568
     - 4.21, 557
     - 7.28, 533
   * - gain at code 0 (dB)
     - -1.06
     - -1.37
     - -1.01
     - -0.96
     - -1.33
   * - gain at code 15 (dB)
     - 7.28
     - 6.87
     - 7.42
     - 7.43
     - 6.85
   * - range (dB)
     - 8.34
     - 8.23
     - 8.43
     - 8.39
     - 8.17
   * - smallest and largest step (dB)
     - 0.46, 0.65
     - 0.46, 0.64
     - 0.47, 0.65
     - 0.46, 0.65
     - 0.45, 0.64
   * - lowest bandwidth (GHz)
     - 18.7
     - 15.5
     - 16.3
     - 22.6
     - 21.5
   * - bandwidth spread (%)
     - 3.1
     - 2.8
     - 2.5
     - 2.5
     - 2.9
   * - mute leak (uV peak-to-peak)
     - 0.059
     - 2.5
     - 0.0023
     - 0.002
     - 3.2
   * - vddr current muted, live (uA)
     - 241, 256
     - 256, 264
     - 147, 168
     - 235, 257
     - 415, 424
   * - least vds above vdsat (mV)
     - 138
     - 110
     - 167
     - 157
     - 107
   * - inputs off vbias (uV)
     - 1856
     - 2237
     - 2325
     - 1488
     - 1443
   * - spacing ratio at code 4
     - 0.988
     - 0.978
     - 0.991
     - 0.997
     - 0.977

Linearity
^^^^^^^^^

At code 4 with 240 mVppd at the pads the VGA's spacing ratio is 0.978 at ss_hot and 0.977 at ff_hot, against
0.931 and 0.940 with the all-slvt cells and no attenuator. The attenuator lowers the VGA's swing by 0.7, and the lvt
PMOS gives its input devices about 60 mV more rest margin at the hot corners.

VGA supply regulator
~~~~~~~~~~~~~~~~~~~~

Design
^^^^^^

The replica 1X vga_cell (fins=2, input tied to output, enabled) runs from the ibias pin at the current that the
bias block's constant-gm reference delivers, so vref is the voltage on ibias. That current goes as absolute
temperature over the reference's resistor (4.30 uA at tt), so vddr rises at the hot corners, where the cells need
the most rest margin, and falls at ss_cold, where the pass device has the least room. A two-stage amplifier compares vref with vddr and drives a PMOS pass
device from vdd to vddr. Every bias current in the amplifier is a copy of the replica's NMOS half (input device and
enable switch at the same fin ratio), so the block needs nothing besides the reference current and tracks the replica over corners.

The decoupling capacitor makes vddr the loop's dominant pole. The resistor in series with the Miller capacitor puts
the amplifier's zero near 3 MHz, so from there through the crossover the amplifier's gain is flat at about
gm1 times Rcomp (about 40) and the loop falls at 20 dB per decade. The pass gate pole sets the upper end. Because the
pass device's gm follows the load current, the crossover moves by about ten times between the lightest and the
heaviest load, and the heaviest load at ff_cold (capacitor 20% low) has the least margin.

The loop gain is measured with a voltage source in series with the sense gate (Middlebrook's voltage injection). The
load step is a 0.5 mA resistor switched in by an NMOS whose gate is driven through 50 ohm with 100 ps edges, held for
250 ns and then released, and ripple is the peak-to-peak of vddr over both edges.

Sizes
^^^^^

The block is specified for a vddr load of 0.2 to 3 mA. The pass device is sized so that it stays in saturation at
ss_cold, where vref is highest and vdd lowest, and at ss_hot, where its V* is largest. Loads beyond 3 mA were run
only with the 6000-fin pass device of the earlier design.

.. list-table:: Sizes
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - pass device
     - pmos_rvt, 12000 fins
     - 0.25 uA per fin at 3 mA, so its vdsat stays near 110 mV at ss_hot, where the pass device's V* is largest
   * - decoupling
     - 2 nF
     - keeps the heavy-load crossover below the pass gate pole and the light-load step ripple near 3.5 mV
   * - Miller network
     - 0.5 pF with 110 kohm
     - zero near 3 MHz, below the light-load crossover (6 to 27 MHz)
   * - input stage
     - 32 uA tail, 8-fin slvt pair
     - moderate inversion at vref, with the tail's headroom kept at ff_hot (vref 0.39 V)
   * - second stage
     - 192 uA, 96-fin slvt PMOS and 96-fin sink
     - drives the pass gate of the 12000-fin device fast enough for 58 degrees at ff_cold
   * - sink gate node
     - 0.2 pF
     - the sink's gate also biases the tail and the replica, and without it the sink's gate-drain capacitance couples
       the pass gate's swing back into the loop (17 degrees at ff_cold)
   * - supply current
     - 154 to 451 uA
     - amplifier with the 192 uA sink at tt, the load and the reference excluded

.. list-table:: LDO bench, ``python3 benches/ldo.py`` at each corner, from the whole sign-off run of fd6b4be, reference from the bias block (schematic)
   :header-rows: 1

   * - Corner
     - reference (uA)
     - vref (mV)
     - vddr - vref at 3 mA (mV)
     - dropout at 3 mA (mV)
     - phase margin at 0.2, 3 mA (deg)
     - unity gain at 3 mA (MHz)
     - ripple for 0.5 mA at 0.2, 3 mA (mV)
     - own current (uA)
   * - tt
     - 4.30
     - 546.7
     - +0.10
     - 68.9
     - 78.1, 63.8
     - 162
     - 2.02, 0.40
     - 259
   * - ss_hot
     - 4.47
     - 539.7
     - +0.70
     - 13.6
     - 81.5, 72.5
     - 71
     - 4.84, 0.62
     - 268
   * - ss_cold
     - 2.63
     - 567.9
     - -0.20
     - 25.7
     - 79.3, 59.4
     - 145
     - 1.73, 0.39
     - 154
   * - ff_cold
     - 4.19
     - 556.6
     - +0.10
     - 114.4
     - 76.2, 58.5
     - 280
     - 1.47, 0.32
     - 256
   * - ff_hot
     - 7.26
     - 531.6
     - +1.10
     - 101.7
     - 78.9, 70.1
     - 136
     - 3.87, 0.51
     - 451

The reference comes back to its operating point after a supply ramp from 0 V in 1 us at every corner
(``ldo.ldo_reference_startup_ua``, within 2%). The dropout margin is least at ss_hot (13.6 mV), where the pass
device's V* is largest. The own current includes the doubled sink.

CTLE and post-amplifier
~~~~~~~~~~~~~~~~~~~~~~~

Design
^^^^^^

The CTLE is a pseudo-differential pair of inverter cells on vddr. Each half has an input cell and a load cell of the
same size, both with a resistor in each source, and the load cell is diode-connected through a gate resistor. A
resistive divider of 0.71 at the input sets the DC gain near -3 dB, because a load that copies the input cell cancels the
cell's own curvature. The gate resistor makes the load inductive above a few GHz, which gives code 0 about 3.6 dB of
peaking at 4 GHz. The codes add capacitors across the source resistors of the input cell (boost0 to boost2), with
zeros between 0.5 and 4.5 GHz so that each code lifts 4 GHz more than 1 GHz, and boost2 also bypasses the input
divider through a capacitor across each 750 ohm leg, which adds up to 3 dB near 4 GHz where the degeneration runs out
at ff_hot. The PMOS-side capacitors return to vss rather than vddr, because the block has no vdd to drive a PMOS
switch, and vddr is an AC ground through the LDO's decoupling. There is no tail device. The cells' PMOS devices are
lvt and their NMOS devices slvt, as in the VGA.

The post-amplifier is two shunt-feedback inverter stages on each side, each inverter an lvt PMOS and an slvt NMOS.
A stage's gain is the ratio of its feedback resistor to its input resistor, so it holds over the corners, and its
loop divides its own compression by the loop gain. The output sits at the inverters' trip point, so no bias line is
needed. coarse1 sets a 6 dB step in the first stage and coarse0 a 3 dB step in the second, which gives four gain
states 3 dB apart (state = 2 coarse1 + coarse0). Each step shorts part of a feedback resistor through a transmission
gate at the virtual ground, where the swing is smallest, so the CTLE sees the same 1.6 kohm in every state. An
inverter's open-loop gain near 15 could not hold a loop gain of 3 at the top state's 16 dB in one stage, hence the
two. A small cross-coupled pair on the first stage's output raises its loop gain, and 0.55 and 0.8 fF from each
virtual ground to the opposite output cancel most of the inverters' gate-drain capacitance across the feedback
resistors. A capacitor across each feedback resistor, at one time constant per stage (6 ps in the first, 20 ps in the
second), rolls each stage off above the Nyquist frequency, so the chain's noise bandwidth suits 8 GBd, and a
stage's pole stays put when its switch shorts part of the resistor, because every part has the same time constant.

Sizes
^^^^^

The CTLE cells are 160 fins per device (lvt PMOS, slvt NMOS), with 390 ohm (PMOS side) and 311 ohm (NMOS side)
source resistors, 14 kohm gate resistors and an input divider of 750 ohm in each leg and 3.6 kohm across. The boost
capacitors are 100, 200 and 300 fF at each source, 2.4 pF in all, switched by NMOS devices of 68, 135 and 203 fins.
The divider bypass is 300 fF in each leg, switched by 108 fins, with 50 kohm holding the switch's node at the gate's
level while it is off. The runs that placed these values are in doc/attempts/ctle_codes.rst.
The post-amplifier's first stage has 72 PMOS and 56 NMOS fins, 1.6 kohm in and 2 plus 3.1 kohm back, and its
second stage 112 and 64 fins, 2 kohm in and 4.1 plus 2.5 kohm back, the second resistor of each shorted by a 16-fin
transmission gate. The cross-coupled pair is 6 PMOS and 4 NMOS fins. The post-amplifier takes about 0.5 mW at tt
and 0.9 mW at ff_hot from vddr, against its budget of 2.5 mW.

.. list-table:: CTLE and vga_ctle benches at each corner, from the whole sign-off run of .ci/run on a clean clone of fd6b4be on 2026-12-21, before the post-amplifier's feedback capacitors, but for the post-amplifier's bandwidth, which is from the whole sign-off run of .ci/run on a clean clone of 33bd904 on 2026-12-23, after them; 240 mV launched unless marked, vddr from vga_ldo on the bias block (schematic). In the run of 33bd904 the frequency of the peak is 0.01 to 0.03 GHz higher and the CTLE's own boost at ff_cold 10.35 dB, and every other row gives the figures below
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - LDO reference current (uA), vddr (mV)
     - 4.31, 547
     - 4.48, 541
     - 2.64, 568
     - 4.21, 557
     - 7.28, 533
   * - boost at 4 GHz over DC from the VGA's output at boost 0, dB (code 7)
     - 10.87
     - 10.94
     - 11.14
     - 10.13
     - 10.03
   * - the CTLE's own boost at 4 GHz from its input, dB (code 7)
     - 11.28
     - 11.55
     - 11.74
     - 10.36
     - 10.26
   * - frequency of the peak at code 7, GHz
     - 5.56
     - 4.70
     - 4.76
     - 6.89
     - 6.84
   * - CTLE DC gain, dB
     - -4.81
     - -4.95
     - -4.69
     - -4.77
     - -5.04
   * - post-amplifier DC gain, states 0 / 1 / 2 / 3, dB
     - 6.75 / 9.89 / 13.05 / 16.21
     - 6.29 / 9.32 / 12.37 / 15.42
     - 6.91 / 10.13 / 13.34 / 16.57
     - 6.82 / 10.02 / 13.24 / 16.45
     - 6.15 / 9.17 / 12.22 / 15.25
   * - coarse steps, smallest and largest, dB
     - 3.14, 3.17
     - 3.03, 3.05
     - 3.20, 3.23
     - 3.20, 3.22
     - 3.02, 3.05
   * - post-amplifier bandwidth, states 0 / 1 / 2 / 3, GHz (run of 33bd904)
     - 5.64 / 5.03 / 5.48 / 4.94
     - 4.28 / 3.93 / 4.19 / 3.87
     - 4.24 / 3.87 / 4.18 / 3.84
     - 7.81 / 6.74 / 7.52 / 6.58
     - 7.80 / 6.81 / 7.46 / 6.58
   * - post-amplifier output level, states 0 / 3, mV
     - 248.6 / 228.7
     - 259.5 / 241.3
     - 252.8 / 232.4
     - 242.7 / 222.9
     - 249.6 / 228.4
   * - least vds - vdsat, mV
     - 111
     - 85
     - 144
     - 134
     - 72
   * - spacing ratio (VGA code, coarse state)
     - 0.967 (2, 1)
     - 0.944 (2, 1)
     - 0.961 (6, 0)
     - 0.977 (3, 1)
     - 0.945 (0, 2)
   * - outer level, mV
     - 154
     - 148
     - 153
     - 151
     - 148
   * - spacing ratio at 120 mV (code, coarse state)
     - 0.981 (7, 2)
     - 0.966 (7, 2)
     - 0.989 (4, 2)
     - 0.989 (8, 2)
     - 0.954 (11, 2)
   * - spacing ratio at 140 mV (code, coarse state)
     - 0.980 (4, 2)
     - 0.962 (5, 2)
     - 0.986 (2, 2)
     - 0.987 (6, 2)
     - 0.951 (9, 2)
   * - spacing ratio at a 180 mV outer level (code, coarse state)
     - 0.960 (5, 1)
     - 0.923 (6, 1)
     - 0.969 (2, 1)
     - 0.973 (0, 2)
     - 0.926 (3, 2)
   * - outer level at the window's ends: 240 mV in state 0 at code 0, 120 mV in state 3 at code 15, mV
     - 93, 340
     - 92, 312
     - 106, 402
     - 85, 329
     - 74, 254

The boost by code is below, from the VGA's output at boost 0. Boost2's divider bypass loads the VGA and takes some
of its gain at 4 GHz, so that loss counts against the boost, as it does in the lane. The ctle_boost row takes the
same figure. Every corner rises monotonically over the codes. Codes 0 to 4 step the peaking at 4 GHz by 0.6 to
3.2 dB a code, and codes 5 to 7 by 0.1 to 0.7 dB, where the degeneration nears its limit. At 1 GHz code 7 lifts
3.2 to 3.3 dB at ff_cold and ff_hot and 6.6 dB at ss_hot and ss_cold, where the resistors and capacitors are 20% high
and every zero sits 1.44 times lower.

.. list-table:: CTLE boost at 4 GHz over DC by boost code, dB (ctle bench at each corner, the same sign-off run, schematic, ``ctle.boost_4ghz_db_N``, the worse of the two clock levels)
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 3.31
     - 5.60
     - 7.38
     - 8.30
     - 9.90
     - 10.40
     - 10.69
     - 10.87
   * - ss_hot
     - 3.45
     - 6.43
     - 7.93
     - 8.55
     - 10.32
     - 10.65
     - 10.83
     - 10.94
   * - ss_cold
     - 3.41
     - 6.57
     - 8.15
     - 8.77
     - 10.54
     - 10.86
     - 11.04
     - 11.14
   * - ff_cold
     - 3.17
     - 4.49
     - 6.07
     - 7.22
     - 8.59
     - 9.32
     - 9.81
     - 10.13
   * - ff_hot
     - 3.30
     - 4.53
     - 6.02
     - 7.13
     - 8.51
     - 9.23
     - 9.70
     - 10.03

.. list-table:: CTLE gain at 1 GHz over DC by boost code, dB (same runs, ``ctle.lift_1ghz_db_N``, the higher of the two clock levels)
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 0.87
     - 1.11
     - 1.58
     - 2.18
     - 3.37
     - 3.99
     - 4.59
     - 5.12
   * - ss_hot
     - 1.14
     - 1.57
     - 2.35
     - 3.21
     - 4.67
     - 5.44
     - 6.09
     - 6.61
   * - ss_cold
     - 1.00
     - 1.44
     - 2.27
     - 3.16
     - 4.63
     - 5.42
     - 6.08
     - 6.60
   * - ff_cold
     - 0.68
     - 0.79
     - 1.01
     - 1.32
     - 2.06
     - 2.43
     - 2.83
     - 3.23
   * - ff_hot
     - 0.90
     - 0.97
     - 1.15
     - 1.43
     - 2.18
     - 2.51
     - 2.89
     - 3.28

The post-amplifier steps 3.0 to 3.2 dB a state at every corner, and its lowest bandwidth is 3.84 GHz (ss_cold, state 3,
run of 33bd904). Its output level moves by 20 mV over the states and sits within 30 mV of the old post-amplifier's
level, for which the slicers are biased. The spacing at a 180 mV outer level, above the lanes' levels at the sampling
instant, is lowest at ss_hot (0.923) and ff_hot (0.926). The earlier chain, whose three attempts at the spacing are in
doc/attempts/spacing_ratio.rst, gave 0.858 at ss_hot and 0.856 at ff_hot.

Slicer, threshold DAC, clock buffer and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design
^^^^^^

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
zero. The two sign switches and the two bus dummies take their gates from matched eight-fin local inverters, one for
each sign, so that the switches' gate capacitance can't lift one sign's gate more than the other's while the
integration nodes rise. Code 0 injects nothing, and the step from code 0 to code -1 is one unit rather than a major carry. Each
integration node also takes a dummy switch and a dummy bus while its own bus is open, so both nodes see one bus at
every code.

The LDO's replica cell takes its current (ildo) from a constant-gm reference in the bias block: a beta multiplier
in weak inversion on 60.5 kohm, whose current goes as absolute temperature over the resistor, with a four-fold
output, three-high PMOS stacks against drain-induced shift, and a start-up path of 0.35 uA. A clamp steers current
away from the replica once vref comes within a drop proportional to absolute temperature of vdd (92 mV at tt,
114 mV at ss_hot, 68 mV at ss_cold), as the pass device's saturation voltage does, so resistors 20% low at the slow
corners can't lift vref out of the LDO's reach. The bias block mirrors the master 10 uA into its own copy of the
replica cell, whose trip point is the chain's common mode. Two copies of a slicer input device with its share of the tail sit
at that common mode and a step above it. Their current difference is the input pair's gm times the step, and it feeds
a 19-fin copy of the DAC's unit stack, whose gate is the line iref shared by all thirteen DACs. The step is a fifth of
the gate-source voltage of a weakly inverted PMOS at 1 uA, which falls with temperature.

The clock buffer is two inverters (2/2 and 6/5 fins, PMOS/NMOS) from the bench phase to ckout, which carries three
slicers' ck, the capture flop's clock and 8 fF of route.

The monitor's buffer, monbuf, is two inverters of 1/1 and 2/2 fins from ph0 to ckm. Its output carries one slicer's
ck, the two flops that capture m and 3 fF of route, about a third of clkbuf's load, and its one-fin input adds little
to ph0 beside that phase's clkbuf.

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
     - constant-gm reference out to the LDO's replica cell (4.30 uA at tt)
   * - clkbuf
     - ckin, ckout
     - bench phase in, buffered clock out
   * - monbuf
     - ckin, ckout
     - ph0 in, the monitor's clock ckm out

Sizes
^^^^^

The input pair has 10 slvt fins a side for about 8 mV of offset from each device, and the latch PMOS pair, which
refers about 0.6 of its offset to the input, has 10 fins as well. The tail has 20 fins and the latch NMOS pair 3. The
DAC unit is a two-high stack of one-fin rvt devices at 1.2 uA at tt (0.7 to 2.0 uA over the corners), and the largest
bit has 64 units. The bias block drew 124 uA from vdd at tt (79 uA at ss_cold, 188 uA at ff_hot), mostly in the two
replica devices, before the constant-gm reference (8.3 uA at tt) took the place of its 4 uA LDO leg, and was not
measured again since. A slicer with its DAC at code -128 and a third of its clock buffer draws 54 to 122 uW over the
corners (79 uW at tt).

Testbench
^^^^^^^^^

benches/slicer.py places the slicer with its thdac, the bias block (with the LDO's replica cell on ildo, whose trip
point sets the input common mode) and a clock buffer that drives three slicers and a 1 fF capture clock from a 50 ohm
bench phase with 20 ps edges. Inputs come through 1 kohm with the 8 fF route, and q carries 1 fF. Every threshold is
found by bisection, one evaluation a run, because the simulation has no noise. The mismatch part draws delvtrand for
every device of the slicer and the thdac (sigma 25 mV / sqrt(nfin), numpy generator with seeds 1201 to 1208), runs all
eight seeds in each run, finds the untrimmed offset at code 0 (to 3 mV), trims with a search that starts from the code
that the untrimmed offset predicts and steps out by 1, 2 and 4 codes before it halves (one decision a step in place of
64), which gives the codes of the logic's binary search, and measures the residual at the final code (to 0.6 mV). clk_to_q_ps uses a +-10 mV
input about the code-0 threshold, sample_delay_ps a 10 mV step about it swept against the phase (mean of both step
directions), and power_uw code -128.

In the whole sign-off run of 7fb8be0 the bench took 27 to 58 CPU seconds a corner for its characterisation and 30 to
82 for its mismatch runs, the most at the cold corners, and every slicer row had the same worst and best figures as in
the run of a229747 that the table below names. In that of f00f16d, where the span's end codes are searched from 0 V
outward in 10 halvings (0.625 mV) in place of 100 to 600 mV in 9 (0.98 mV), it took 26 to 50 and 27 to 67, at most
115 s a corner together (ss_cold), within the 2 CPU minutes of a block bench, and the span moved by at most 1.2 mV
(461.3 mV at ss_hot, 500.6 at tt, 510.6 at ff_hot and 0.665 V).

.. list-table:: Slicer bench at every corner, ``python3 benches/slicer.py``, eight mismatch seeds, from the whole sign-off run of a229747 (schematic)
   :header-rows: 1

   * - Corner
     - offset_trimmed_mv
     - offset_sigma_mv
     - dac_span_mv
     - lsb_mv
     - lsb_spread_pct
     - lsb_asymmetry_pct
     - sample_delay_ps
     - clk_to_q_ps
     - power_uw
   * - tt
     - 1.56
     - 16.2
     - 502
     - 1.968
     - 1.6
     - 0.37
     - 48.3
     - 91.4
     - 79
   * - ss_hot
     - 1.56
     - 17.8
     - 462
     - 1.811
     - 9.5
     - 0.23
     - 63.9
     - 128.9
     - 54
   * - ss_cold
     - 2.19
     - 13.6
     - 591
     - 2.316
     - 15.8
     - 0.22
     - 60.9
     - 119.4
     - 63
   * - ff_cold
     - 3.44
     - 15.7
     - 559
     - 2.194
     - 9.7
     - 1.15
     - 36.5
     - 65.7
     - 121
   * - ff_hot
     - 2.81
     - 20.5
     - 581
     - 2.278
     - 13.9
     - 0.06
     - 40.1
     - 74.6
     - 108

At ff_hot at 0.665 V the span is 511.5 mV, and at ss_cold with every resistor and capacitor 20% low the step spread
is 25.2% (same run; the crossings run no mismatch seeds, since no offset row is judged there). The steps from code 0
to 50 and from -50 to 0 agree within 1.8% at every corner and crossing.

Open items
^^^^^^^^^^

The span is below 500 mV at ss_hot, and the step spread over corners is above 10% at ss_cold and ff_hot and with fast
passives. Both come from the expansion of large codes, where the input pair is close to fully steered near 250 mV.
The span over 255 steps is 1.11 times the step near zero at ss_hot but 1.38 times at ss_cold. Until the sign drivers
were matched, negative codes injected less than positive ones, which kept the span and the spread down at the cold
corners but left the step above zero 13% larger than the one below (DR17). Seven attempts at the DAC's reference,
tail and drivers are recorded in doc/attempts/dac_span.rst, and a split tail with a reference that follows the
degenerated pair is the one that removed the expansion. The untrimmed offset is above the 12 mV sigma of the budget
at every corner, mainly from the input pair and the latch PMOS pair. The reference's current follows its law within
-6% at ss_cold and +6.5% at ff_hot, mostly through its output's drain-induced shift with the supply.

Crossed corners
---------------

Each block bench also ran once, outside CI, at eight crossings of the locked corners: ss_hot and ss_cold with every
resistor and capacitor 20% low (rscale = cscale = 0.8), ff_hot and ff_cold with them 20% high (1.2), ff_hot and
ff_cold at 0.665 V, and ss_hot and ss_cold at 0.735 V, each otherwise at its corner. ``make crossed``
(benches/sweep.py) ran the vga, ldo, ctle, vga_ctle and slicer benches at each with ``--at``, judged every figure
against its rows in signoff/grips.limits.toml and signoff/grips.toml, and wrote every figure with its verdict to
doc/runs/crossed_corners.csv. Every figure is from the schematic, with the LDO on the bias block. The channel bench
has no transistors and is left out. A case is named by its locked corner and what moved, and figures in bold miss
their row.

.. list-table:: Block benches at the crossed corners, ``make crossed`` on 2026-12-21 at fd6b4be (schematic)
   :header-rows: 1

   * - Case
     - VGA range, smallest and largest step (dB)
     - VGA lowest bandwidth (GHz), spread (%)
     - LDO phase margin (deg)
     - CTLE boost at 4 GHz (dB)
     - spacing ratio at 240, 120, 140 mV and at a 180 mV outer level
     - slicer offset after trim (mV), DAC span (mV), LSB spread (%)
   * - limit
     - at least 7.5; 0.3 to 0.7
     - at least 6; at most 10
     - at least 45
     - at least 9
     - at least 0.92 each
     - at most 10; at least 500; at most 10
   * - ss_hot_rc0.8
     - 8.29, 0.46, 0.64
     - 16.5, 1.8
     - 73.2
     - 9.12
     - 0.950, 0.961, 0.961, 0.934
     - 0.94, **446**, **12.5**
   * - ss_cold_rc0.8
     - 8.47, 0.47, 0.65
     - 17.9, 1.6
     - 59.2
     - 9.41
     - 0.973, 0.988, 0.987, 0.970
     - 1.56, 597, **17.1**
   * - ff_hot_rc1.2
     - 8.17, 0.45, 0.64
     - 17.5, 3.6
     - 68.5
     - 11.16
     - 0.927, 0.948, 0.943, **0.894**
     - 1.56, 554, 8.7
   * - ff_cold_rc1.2
     - 8.36, 0.46, 0.65
     - 18.4, 3.8
     - 56.8
     - 11.29
     - 0.954, 0.991, 0.991, 0.967
     - 2.81, 516, 1.3
   * - ff_hot_vdd0.665
     - 8.18, 0.45, 0.64
     - 21.0, 2.9
     - 71.5
     - 9.95
     - 0.945, 0.954, 0.951, 0.927
     - 2.19, **491**, 3.7
   * - ff_cold_vdd0.665
     - 8.39, 0.46, 0.65
     - 22.0, 2.5
     - 57.6
     - 10.03
     - 0.977, 0.989, 0.987, 0.974
     - 1.56, 561, **10.1**
   * - ss_hot_vdd0.735
     - 8.22, 0.46, 0.64
     - 15.9, 2.9
     - 71.6
     - 11.08
     - 0.945, 0.966, 0.962, 0.929
     - 2.19, 503, 1.4
   * - ss_cold_vdd0.735
     - 8.43, 0.47, 0.65
     - 16.7, 2.6
     - 60.9
     - 11.28
     - 0.965, 0.988, 0.985, 0.969
     - 2.19, 549, 7.6

Six figures miss their rows, in five of the eight cases, and all but one are the threshold DAC's: its span at ss_hot
with fast passives (446 mV) and at ff_hot at 0.665 V (491 mV), and its LSB spread at ss_hot and ss_cold with fast
passives (12.5% and 17.1%) and at ff_cold at 0.665 V (10.1%, a new miss, against 9.1% before the linearity change).
The sixth is the spacing at a 180 mV outer level at ff_hot with slow passives (0.894), a project figure that is held
only at the locked corners. Every spacing row at 240, 120 and 140 mV holds at every crossing, the lowest 0.927 at ff_hot
with slow passives, against 0.784 before the change, and the VGA, LDO, CTLE and trimmed-offset rows hold everywhere,
the LDO's phase margin at 56.8 degrees or more and the CTLE's boost at 9.12 dB or more (ss_hot with fast passives).
The ctle bench lost its operating point at ss_cold at 0.735 V in the first run of this sweep, and the bench's chain
now carries the lane's 1 Gohm shunt on every node. The crossings kept as rows of signoff/grips.toml at their locked
corner are spacing_ratio_slow_passives, spacing_ratio_120_fast_passives, spacing_ratio_120_low_supply (all met),
dac_span_low_supply (met at 511.5 mV since the sign drivers were matched) and dac_lsb_spread_fast_passives (in
signoff/pending, 25.2%), both from the whole sign-off run of a229747; the sweep itself was not run again.

Doubled wire loads
------------------

Every local net of the schematic carries 0.15 fF times wscale. ``make wires`` (benches/sweep.py) ran every block
bench and the lane at every corner with wscale 2 and wrote every figure with its verdict to
doc/runs/wires_doubled.csv. The table gives each figure at 1x, from the whole sign-off run of .ci/run on a clean
clone of fd6b4be, and at 2x, from that sweep at fd6b4be. Both are from
the schematic, with the lane on the logic's codes found on the model at the same wire load.

.. list-table:: Margins at 1x and 2x wire loads, each cell 1x, 2x (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - smallest eye height (mV)
     - 85.0, 85.0
     - 76.3, 77.6
     - 84.2, 85.4
     - 89.5, 81.6
     - 97.9, 98.0
   * - smallest eye width (UI)
     - 0.624, 0.616
     - 0.616, 0.592
     - 0.632, 0.608
     - 0.616, 0.616
     - 0.616, 0.616
   * - spacing ratio at 240 mV
     - 0.967, 0.967
     - 0.944, 0.944
     - 0.961, 0.960
     - 0.977, 0.977
     - 0.945, 0.945
   * - VGA range (dB)
     - 8.34, 8.34
     - 8.23, 8.23
     - 8.43, 8.43
     - 8.39, 8.39
     - 8.17, 8.17
   * - VGA smallest step (dB)
     - 0.461, 0.460
     - 0.455, 0.455
     - 0.465, 0.465
     - 0.463, 0.463
     - 0.453, 0.453
   * - VGA largest step (dB)
     - 0.646, 0.645
     - 0.641, 0.640
     - 0.650, 0.650
     - 0.648, 0.648
     - 0.638, 0.638
   * - VGA lowest bandwidth (GHz)
     - 18.7, 15.7
     - 15.5, 13.0
     - 16.3, 13.5
     - 22.6, 19.2
     - 21.5, 18.4
   * - VGA bandwidth spread (%)
     - 3.1, 4.0
     - 2.8, 3.3
     - 2.5, 3.1
     - 2.5, 3.3
     - 2.9, 3.4
   * - CTLE boost at 4 GHz (dB)
     - 10.87, 10.93
     - 10.94, 11.00
     - 11.14, 11.20
     - 10.13, 10.20
     - 10.03, 10.09
   * - LDO phase margin (deg)
     - 63.8, 63.6
     - 72.5, 72.4
     - 59.4, 59.2
     - 58.5, 58.3
     - 70.1, 70.0
   * - LDO dropout at 3 mA (mV)
     - 68.9, 68.9
     - 13.6, 13.6
     - 25.7, 25.7
     - 114.4, 114.4
     - 101.7, 101.7
   * - slicer offset after trim (mV)
     - 1.56, 2.19
     - 1.56, 3.44
     - 1.56, 2.19
     - 1.56, 1.56
     - 4.69, 2.81
   * - slicer sampling delay (ps)
     - 48.3, 64.8
     - 63.9, 87.9
     - 61.4, 80.3
     - 36.5, 48.3
     - 40.6, 54.3
   * - energy (pJ/bit)
     - 0.116, 0.120
     - 0.109, 0.113
     - 0.075, 0.078
     - 0.130, 0.134
     - 0.195, 0.200

Doubling the wires leaves the smallest eye within 1.4 mV at tt, ss_hot, ss_cold and ff_hot and takes 7.9 mV off it
at ff_cold, each lane at the model's instant for its own wire load. It takes up to 0.024 UI off the width, and makes
no symbol error at any corner (ss_hot keeps 77.6 mV against the 30 mV of the stretch row and the 40 mV of the eye
row). It lowers the VGA's bandwidth by 2.5 to 3.4 GHz, to 13.0 GHz at ss_hot, adds 12 to 24 ps to the slicers'
sampling delay and about 4% to the energy. The VGA's gain steps, the LDO and the CTLE's boost hardly move. Every row
that misses at 2x also misses at 1x: the DAC span at tt and ss_hot (477 and 444 mV) and the LSB spread at ss_hot
(12.9%). The LSB spread at ss_cold is 12.4% at 2x against 9.3% at 1x, a miss of the 2x load only.

.. image:: img/eye_ss_hot.png

.. image:: img/eye_ss_hot_wires_doubled.png

The two eyes above are the worst corner's lane at 1x and at 2x wire loads, both from the whole sign-off run of
a229747 (the stretch row runs ss_hot at 2x), at the slicer inputs (schematic), plotted by ``python3 doc/plots.py --eye
NAME=FOLDER``. The figures of the paragraph before them are from ``make wires`` on fd6b4be (doc/runs/).

Logic
-----

rx_logic captures the twelve slicer outputs, delivers 16 Gray-decoded symbols a word clock, trains the lane and
holds the self-test. Only the demultiplexer's first stages run on the 2 GHz phases. Everything else runs on the
500 MHz word clock clk_i, which rises with every fourth rising edge of ph_i[0]. Every flip-flop has the
asynchronous active-low reset rst_ni.

Phase k's three outputs are captured on the rising edge of the opposite phase (ph_i[(k+2)%4]) and retimed to
ph_i[0]. Phase 1 passes through a ph_i[1] flip-flop on the way, so no path between two phases is shorter than 250
ps. A four-deep shift register on ph_i[0] holds the last 16 symbols. A ph_i[2] copy of it, taken a quarter period
later, is what clk_i samples as one word, so the word clock's divider delay and tree have a quarter period of margin
on either side of its edge. The earliest symbol of every word is a phase-0 decision. A counter on ph_i[0], carried
over in the same copy, marks each word that the phases actually delivered, so stopped phases stop the sequencer's counts.

A symbol's level is -3 + 2 times the count of ones in its thermometer (lower, middle, upper), so a bubble (any
pattern other than 000, 001, 011, 111) is counted and decoded by its count of ones. The Gray map is 00, 01, 11, 10
for -3, -1, +1, +3, with the first bit of each pair as the MSB and the earliest symbol in data_o[31:30].

Ports
~~~~~

.. list-table:: rx_logic ports
   :header-rows: 1
   :widths: 16 8 10 66

   * - Port
     - Dir
     - Width
     - Function
   * - clk_i
     - in
     - 1
     - word clock, 500 MHz, ph_i[0] divided by four
   * - rst_ni
     - in
     - 1
     - asynchronous reset, active low
   * - ph_i
     - in
     - 4
     - the four 2 GHz phases (buffered clocks ck0 to ck3)
   * - d_i
     - in
     - 12
     - slicer outputs, d_i[3k+j] is phase k, threshold j (0 lower, 1 middle, 2 upper)
   * - reg_we_i
     - in
     - 1
     - register write, sampled on clk_i
   * - reg_re_i
     - in
     - 1
     - register read strobe, sampled on clk_i (releases the margin scan)
   * - reg_addr_i
     - in
     - 6
     - word address
   * - reg_wdata_i
     - in
     - 32
     - write data
   * - reg_rdata_o
     - out
     - 32
     - read data, combinational from reg_addr_i
   * - vga_code_o
     - out
     - 15
     - VGA cells, thermometer, code N sets the N low bits
   * - mute_o
     - out
     - 1
     - VGA input mute
   * - coarse_o
     - out
     - 2
     - post-amplifier coarse state, 0 lowest gain to 3 highest, about 3 dB apart
   * - boost_o
     - out
     - 3
     - CTLE boost code
   * - dac_code_o
     - out
     - 96
     - threshold code of slicer s in [8s+7:8s], two's complement
   * - data_o
     - out
     - 32
     - 16 Gray-decoded symbols, earliest in [31:30]

Registers
~~~~~~~~~

Addresses are word addresses. Unmapped addresses read 0. Writes to the gain code, the coarse state and the trims are
dropped while training runs, because the sequencer owns them then.

.. list-table:: Register map
   :header-rows: 1
   :widths: 8 12 6 12 62

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - ctrl
     - rw
     - 0
     - [0] train, [1] scan, [3] inject, [4] clear: write 1 to start, read as 0. [2] loopback (the checker takes the
       generator). [5] manual (analog controls from the gain and trim registers, sequencer idle, train ignored).
       [6] raw (in manual mode the trims drive the DACs directly). [7] mute (drives mute_o in manual mode).
       [8] monitor scan: write 1 to start, read as 0
   * - 0x01
     - status
     - ro
     - 0
     - [3:0] state (0 idle, 1 calibrate, 2 AGC, 3 mission, 4 failed, 5 centring). [8] mission reached with no
       flag. [9] cal_fail. [10] agc_saturated. [11] cal_timeout. [12] agc_timeout. [13] unsettled. [14] checker
       lock. [15] scan busy. [16] scan done. [17] AGC step limit. [18] centre_timeout. [19] centre_nolock.
       [20] centre_fail. [21] monitor busy. [22] monitor done. [23] mon_closed. [24] mon_timeout. [25] mon_limit
   * - 0x02
     - target
     - rw
     - 83
     - [7:0] Vo in DAC codes. The reset value is 150 mV at tt, where the DAC steps 1.8 mV a code near Vo
   * - 0x03
     - timeout
     - rw
     - 1024
     - [23:0] word clocks a training step may take
   * - 0x04
     - gain
     - rw
     - 0x207
     - [3:0] VGA code, [9:8] coarse state, [18:16] boost. Training writes code and coarse state, boost is software's
   * - 0x05
     - agc
     - ro
     - 0
     - [10:0] hits in the last AGC step, [23:16] AGC steps over all rounds, [27:24] rounds
   * - 0x08 to 0x0b
     - trim
     - rw
     - 0
     - four trims a word, slicer 4w+i at [8i+7:8i], two's complement; the monitor's trim is 0x0b [7:0]
   * - 0x0c to 0x0f
     - dac
     - ro
     - 0
     - the twelve DAC codes driven now, packed as trim; the monitor's code is 0x0f [7:0]
   * - 0x10
     - errors
     - ro
     - 0
     - checker mismatches since clear, saturating
   * - 0x11
     - checked
     - ro
     - 0
     - words checked since clear, saturating
   * - 0x12
     - bubbles
     - ro
     - 0
     - thermometer bubbles since clear, saturating
   * - 0x14
     - scan_cfg
     - rw
     - 0x427f8001
     - [3:0] slicer 0 to 11, [15:8] first code, [23:16] last code, [27:24] log2 step, [31:28] log2 words a point
   * - 0x15
     - scan_point
     - ro
     - 0
     - [7:0] code of the last finished point, [30:8] its mismatches (saturating), [31] valid. Reading it with
       reg_re_i while valid releases the scan to its next point
   * - 0x16
     - scan_margin
     - ro
     - 0
     - [7:0] lowest and [15:8] highest code of the zero-error run that holds the mission code, [16] valid
   * - 0x18
     - mon_cfg
     - rw
     - 0x47000145
     - [3:0] log2 words a point, [7:4] settling words after a code step (at least 4 are waited), [23:8]
       disagreements that end a walk, [26:24] eyes to scan (bit k for eye k), [31:27] least height in codes of an
       open eye
   * - 0x19 to 0x1b
     - mon_eye
     - ro
     - 0
     - eye k at 0x19 + k: [7:0] lower and [15:8] upper edge, the last monitor codes below the target,
       [16] valid, [17] closed, [18] an edge at the walk's limit
   * - 0x1c
     - mon_lag
     - ro
     - 0
     - [2:0] lag of the monitor's bits in phase-0 symbols, [19:8] the disagreements at that lag (saturating near 250), [31] valid

Training
~~~~~~~~

A write of ctrl[0] starts training from any state unless manual is set. The VGA code starts at 7 in coarse state 2.
Each round is an offset calibration followed by an AGC run, and training ends after the round whose AGC code holds,
that is ends in the same coarse state and within one code of the round before. At least two rounds run, and at most
three. Every step waits 8 delivered words after its code change before it counts.

Calibration mutes the VGA and searches all twelve trims at once, one bit a step from the MSB, in offset binary
starting at 0. A bit is kept when more than 32 of the slicer's 64 decisions were 1. The DACs carry the trims
themselves during calibration. A trim fails the round with cal_fail when it ends at -128, above 127 - Vo, or, on
a lower slicer, below -128 + round(2 Vo / 3).

The AGC places the four upper slicers at trim + Vo and counts their ones over 1024 symbols. The code moves one step
toward 128 hits. When the direction reverses, the AGC ends on whichever of the two codes counted nearer 128. At code 0
still above target the coarse state falls by one and the code moves to 5, and at code 15 below target the state rises
by one and the code moves to 10. Code 15 below target in state 3, or code 0 above target in state 0, ends the round
with agc_saturated. A round that takes 32 steps without ending keeps its last code and sets the step limit flag.

After the AGC the thresholds are centred on their eyes. The arithmetic codes trim - round(2 Vo / 3), trim and
trim + round(2 Vo / 3) of the lower, middle and upper slicers are the start. A PRBS7 reference is seeded from a
received word whose bits follow the pattern's recurrence and is confirmed by 8 more words with at most 2 bits off
it. It then runs on its own and gives each slicer the decision it must make on every symbol. All twelve slicers then
search at once. The upper pass finds the highest code at most 63 above the start at which the slicer makes no error
over 32 words, one bit a step from bit 5, and the lower pass finds the eye's height h below that upper edge in the
same way. A slicer's code is (upper edge + lower edge) / 2, a half code rounded up for an upper slicer and down for the others, toward the side where the DAC's step is the larger. A middle slicer's eye can span the DAC's sign
change, where the steps above and below zero can differ, so its code moves by (h_lower - h_upper) m / (2 h), rounded
and at most 4 codes, where h_lower and h_upper are the heights of its phase's outer eyes, h its own and m the part of
its eye on the sign change's shorter side. The codes are written in two word clocks a slicer, one that picks its
edges into registers and one that works out its code from them. A last step holds the
centred codes for 32 words. A slicer that errs there, or whose lower edge reached code -128, keeps its arithmetic
code and sets centre_fail.

In mission each slicer takes its centred code, or its arithmetic code when centring set a flag for it or did not
finish. A saturated, unsettled or step-limited run, and a centring that ends with centre_timeout, centre_nolock or
centre_fail, still ends in mission with its flag set and status[8] clear. cal_fail and the calibration and AGC
time-outs end in the failed state.

.. list-table:: Training steps
   :header-rows: 1
   :widths: 18 20 14 14 18 16

   * - Step
     - Counts
     - Words
     - Time
     - Per run
     - Time-out flag
   * - calibration bit
     - 64 decisions a slicer
     - 8 + 16
     - 48 ns
     - 8 a round
     - cal_timeout
   * - AGC step
     - 1024 upper-slicer decisions
     - 8 + 64
     - 144 ns
     - at most 32 a round
     - agc_timeout
   * - centring reference
     - words against the recurrence and the seed
     - 9 to 64
     - 18 to 128 ns
     - 1
     - centre_timeout (centre_nolock after 64 words)
   * - centring step
     - 128 decisions a slicer
     - 8 + 32
     - 80 ns
     - 13
     - centre_timeout

A step that does not receive its words within the timeout register's count of word clocks (2.05 us by default)
ends training in the failed state with its flag set. Steps count only words that the demultiplexer delivered, so
a lane whose phases stop times out. 

Self-test
~~~~~~~~~

The generator produces PRBS7 (x^7 + x^6 + 1) from state 0x7f, 32 bits a word clock, first bit in bit 31.
ctrl[3] flips the first bit of one word. The checker is self-synchronising: it predicts each bit from the
received bits 7 and 6 earlier, so an isolated bit error counts three mismatches. It locks after 8 clean words and
loses lock after 4 words in a row with mismatches. The errors and checked counters run from the first lock after a
clear.

The margin scan steps one slicer's DAC code from the first code to the last, settles 8 words at each point, then
sums the checker's mismatches over 2^n words. Each point waits until scan_point is read with reg_re_i, so software
sees every point. When the scan ends, the slicer returns to its mission code and scan_margin holds the zero-error
run that contains that code. A train pulse aborts a scan.

Monitor
~~~~~~~

The monitor is a thirteenth slicer with its own DAC on the slicer inputs, clocked by ckm, which is ph0 through
monbuf, so it samples phase 0's symbols at phase 0's instant. Its bit m is captured on the falling edge of ckm, again
on the rising edge, and retimed on ph0, and reaches the word clock through a ph0 shift register and a ph2 copy, four
bits a word. Calibration trims it with the data slicers. Its trim has no room check, so a trim near the DAC's end
shows as an edge at the walk's limit rather than as cal_fail.

A write of ctrl[8] in mission starts a scan, unless the margin scan runs, and a margin scan is refused while the
monitor scans. The scan first finds the lag between the monitor's bits and phase 0's symbols: parked at the middle
eye's centre, it counts the middle eye's disagreements over one point at each lag of 0 to 7 phase-0 symbols and keeps
the lag of fewest. It then runs the eyes set in mon_cfg, lower first. For eye k the monitor's code is its trim plus
the centre offset of phase 0's slicer k (its mission code less its trim, from the codes that training left). A symbol
disagrees when the monitor's bit differs from whether phase 0's decisions put it at level k + 1 or above. The monitor
counts at the centre, then steps up one code at a time, settling s words (at least 4) and counting disagreements over
2^n words at each code, until the count reaches the target. The last code below the target is the upper edge. The
lower edge is found by the same walk down. A walk stops at half of round(2 Vo / 3) from the centre, or at the DAC's
ends, with the limit flag. An eye that reaches the target at its centre is closed, and so is an eye whose edges lie
fewer than mon_cfg[31:27] codes apart (8 at reset, about 16 mV). A closed eye still shows a small opening against
the data decisions, because the monitor at the data slicer's threshold decides as the data slicer does. The edges
of a closed eye are not valid.
Between scans the monitor rests at the middle eye's centre, and the data path never sees it.

The in-service height of eye k is the DAC's threshold half a code above the upper edge less that half a code below
the lower edge, through the slicer bench's curve of the corner, or (upper - lower + 1) / Vo code of the outer level's
height where the corner is not known. A point that does not end within its 2^n + s words plus the timeout register's
count of word clocks ends the scan with mon_timeout. A train pulse aborts a scan.

Layout
~~~~~~

rx_logic is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, asap7 platform, RVT cells)
through flow/flow.py with flow/config.mk and flow/constraint.sdc. Synthesis maps to the slow Liberty corner, and the
flow repairs setup and hold at the slow and fast corners together, with 10 ps of setup and 15 ps of hold margin.
Adders are left to ABC, because the platform's full-adder cells make ripple chains that missed the word clock, and a
hook after clock tree synthesis takes the brackets out of the phase trees' buffer names, which OpenSTA's SPEF reader
would otherwise drop (doc/design_notes.rst). The bench then loads the routed block with one Liberty corner at a
time, the parasitics that OpenRCX extracted and the constraints as written, and reports the worst setup and hold
slack of each corner. Routing violations are the detailed router's DRC count, plus the nets that check_antennas
flags and any unrouted net. A missing report, a slack that OpenSTA can't compute, a parasitic reference that it
can't find, or what check_setup reports as an unclocked register, a port without its delay or a combinational loop
stops the bench with an error.

.. list-table:: Timing constraints (flow/constraint.sdc, ps)
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - ph_i[3:0]
     - 500 period, rising at 0, 125, 250 and 375
   * - clk_i
     - 2000 period, rising with ph_i[0], plus 20 to 60 of divider delay outside the block
   * - d_i of phase k
     - 50 to 150 after the rising edge of ph_i[k] (slicer clk_to_q_ps spans 66 to 129)
   * - register port, analog controls, data_o
     - 400 outside the block on clk_i, BUFx2 drive, 2 fF load
   * - rst_ni
     - timed on clk_i, not timed into the phase flip-flops
   * - uncertainty, derate
     - 10 on every clock, 5% early and late on every cell and net

.. list-table:: Flow results, flow bench of the whole sign-off run of .ci/run on a clean clone of 7fb8be0 on 2026-12-22 (layout, routed and extracted)
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow (SS)
     - Fast (FF)
   * - setup slack (ns)
     - 0.069
     - 0.087
   * - hold slack (ns)
     - 0.053
     - 0.020
   * - routing violations
     - 0
     -
   * - cell area (um2), utilisation of the core
     - 1440, 26%
     -

The flow places the logic at 24% utilisation with a global placement density of 0.34. At 40% and 0.50 (the
sign-off run of 774dbea: 1031 um2, 43%) detailed routing took 48 of the flow's 66 CPU minutes and left 2499
violations after its first pass, and at 30% and 0.40 it took 35 of 52. The centring logic (rx_centre) took the cell
area from 1040 to about 1480 um2, and at 30% and 0.40 detailed routing then took 69 CPU minutes, at 24% and 0.34 65
(flow bench runs outside sign-off with other simulations on the machine). The datapath registers of rx_centre,
rx_seq, margin_scan and rx_demux that are written before they are read (643 of 1171) take no reset, so they map to
flip-flops without the set pin that needs a tie cell, and the area fell from 1526 to 1440 um2 with 528 tie cells in
place of 1171 (doc/design_notes.rst, Logic layout). In the run above the flow took 2173 CPU seconds over 9 minutes 46
seconds, of which detailed routing 1603. The core is 5569 um2 (floorplan log of the run above). The picture below is
the routed block of the same run, drawn by flow.py's plot from its 6_final.odb.

The figures of the rest of this section are from the flow of 108ec6a, before the coarse field became two bits.
The core is 2297 um2 in a die of 2718 um2 (the core's own rows, before fill, are 43% used). Of the 8286 standard
cells, 799 are flip-flops and 799 are tie cells, because the kit's only flip-flop with an asynchronous reset also
has a set pin that must be tied high. The flow inserts no hold buffer. The worst setup path at the slow corner runs
from the target register through the read multiplexer to reg_rdata_o, and the worst at the fast corner from d_i
into a phase-1 capture flip-flop. The worst hold path at both corners is a step of the ph_i[0] shift register.
The planted slip tests/faults/fault_layout.patch stops detailed routing after its first pass, which left
2004 violations at 108ec6a, 2112 in the faults check of 294edd9, 2996 in that of a229747 and 2468 in that of
7fb8be0, so the routing row
fails on that copy.

.. image:: img/layout_rx_logic.png
   :width: 360

Model
-----

The real-number model (model/) stands in for the analog lane around rx_logic. It runs in Icarus with the logic
in tb/lane_tb.sv, which drives the phases, the word clock and the register port, and prints its results as
``name = value``. Every block is a static curve, taken from a DC sweep of the transistor block at the corner, and
the poles and zero of its small-signal response. The chain advances in steps of UI/4 (31.25 ps). Each pole is
integrated exactly for an input that follows the Catmull-Rom cubic through its samples, and the slicers sample
the same cubic at their own instants, so the step costs less than 2% of eye height against a 1 ps step.

.. list-table:: Model equations
   :header-rows: 1
   :widths: 16 52 32

   * - Block
     - Equation
     - Parameters
   * - source
     - symbol n launched at t0 + nT as s_n vinppd / 6 differential (s_n in -3, -1, +1, +3), PRBS7 or seeded random
     - vinppd
   * - channel
     - x(t) = sum over n of s_n (vinppd / 6) p(t - nT - d_post), p truncated to 24 UI, where d_post is the
       post-amplifier's delay beyond its one pole, the mean over its four states, because a fixed delay passes
       through every stage unchanged
     - ``channel.pulse_v``, 1 V launched into 100 ohm, at the VGA input pins; ``postamp.excess_delay_s``
   * - termination
     - y = x - b, with db/dt = (x - b) / tau
     - ``term.tau_s``
   * - VGA
     - y = f_code(x + v_vga) through one pole at p_code; mute sets x to 0 and keeps v_vga
     - ``vga.curve_out_v`` by code, ``vga.pole_hz``
   * - CTLE
     - y = A_b f(x + v_ctle) (1 + s/w_z,b) / ((1 + s/w_p1,b)(1 + s/w_p2,b))
     - ``ctle.dc_gain``, ``zero_hz``, ``pole1_hz``, ``pole2_hz`` by boost, ``ctle.curve_out_v``
   * - post-amplifier
     - y = f_coarse(x + v_post) through one pole at p_coarse
     - ``postamp.curve_out_v`` and ``pole_hz`` by coarse state, 0 to 3
   * - slicer s
     - d_s = 1 when v(t_k + t_d) > V_th(code_s) + v_s, valid t_cq later until the next decision
     - ``slicer.threshold_v`` at the measured codes (linear between them), ``sample_delay_s``, ``clk_to_q_s``

Curves include the stage's gain and its systematic offset, and are interpolated linearly between 41 points. The
input offsets v_vga, v_ctle, v_post and v_s are zero for the lane, whose transistor deck has no mismatch, and are
seeded draws in the logic bench. Assertions stop the run when a code is unknown or out of range, when an input
leaves the characterised span of a curve, and when a DAC code lies outside the characterised codes. The model's
best sampling instant for each boost code comes from the linearised chain's pulse response (the smallest of the
three eyes of a PRBS7 superposition), and the harness places ph0 there less the slicer's sampling delay.

The parameters come from benches/characterise.py at the same corner, in the same bench run. It measures the
channel's pulse response by an AC run and an FFT (coupling high-pass divided out), the VGA's curves at codes 0, 4
and 15 and its poles at codes 0 and 15 (the codes between are interpolated in the enabled input fins), the CTLE's
response for every boost code fitted with one zero and two poles, the post-amplifier's curve, pole and delay beyond
that pole in each of its four coarse states (the delay as the slope of the phase against frequency up to 4 GHz), and the slicer's threshold at eleven DAC codes, its sampling delay through clkbuf and its
clock-to-output time. Each stage is loaded by the next one and biased by the lane's own bias block. A .noise run
gives the noise at the slicer inputs at VGA code 0, state 1, boost 0, and one more evaluation of the slicer gives its
own input-referred noise. Every model, noise and lane run makes its own characterisation in its own run folder, and
in the whole sign-off run of 7fb8be0 one took 43 to 58 CPU seconds at tt and the hot corners and 73 to 96 at the cold
corners, where the slicers' operating points take longest.

The noise budget (benches/budget.py) takes the model's sampled eye, adds the front end's noise from a .noise run at
the setting that training ends on, the slicers' own noise and an assumed 1 ps rms of random clock jitter times each
sample's slope, and estimates each eye's symbol error rate as a sum of Gaussian tails (Noise, above). The jitter is an
assumption, not a simulation, and the rate is an estimate.

.. list-table:: Model parameters at each corner, from benches/characterise.py in the lane bench of the whole sign-off run of fd6b4be, before the post-amplifier's feedback capacitors, but for the post-amplifier's pole, its delay beyond that pole and the noise at the slicer inputs, which are from the lane bench of the whole sign-off run of .ci/run on a clean clone of b25a9a5 on 2026-12-23, after them (schematic). In the run of b25a9a5 the slicer's threshold at code -55 is 5 to 13 mV further out and at codes 55 and 83 1 to 5 mV further in, the CTLE's second pole up to 0.4 GHz lower, its worst fit error 0.20 to 0.27 dB and the characterisation's CPU 59 to 126 s, and every other row is within 0.05 GHz (0.1 GHz on the VGA's pole), 0.01 dB and 0.2 ps of the figures below
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - VGA gain, code 0 / 15 (dB)
     - -1.00 / 7.39
     - -1.29 / 6.98
     - -0.89 / 7.61
     - -0.90 / 7.52
     - -1.29 / 6.89
   * - VGA pole, code 0 / 15 (GHz)
     - 18.7 / 19.3
     - 15.5 / 15.9
     - 16.2 / 16.7
     - 22.6 / 23.2
     - 21.5 / 22.1
   * - CTLE DC gain (dB)
     - -4.77
     - -4.82
     - -4.67
     - -4.75
     - -4.90
   * - CTLE boost 0: zero, poles (GHz)
     - 1.62, 2.67, 20.0
     - 1.40, 2.28, 17.8
     - 1.45, 2.40, 18.1
     - 1.89, 3.17, 23.1
     - 1.74, 2.87, 23.1
   * - CTLE boost 7: zero, poles (GHz)
     - 0.60, 2.51, 14.3
     - 0.44, 1.71, 14.3
     - 0.44, 1.78, 14.1
     - 0.87, 3.93, 14.1
     - 0.86, 3.72, 14.7
   * - CTLE worst fit error (dB)
     - 0.28
     - 0.29
     - 0.31
     - 0.22
     - 0.21
   * - post-amplifier gain, states 0 / 1 / 2 / 3 (dB)
     - 6.75 / 9.88 / 13.11 / 16.25
     - 6.29 / 9.31 / 12.43 / 15.47
     - 6.91 / 10.12 / 13.38 / 16.60
     - 6.82 / 10.01 / 13.29 / 16.49
     - 6.16 / 9.17 / 12.29 / 15.30
   * - post-amplifier pole, states 0 / 1 / 2 / 3 (GHz)
     - 5.72 / 5.13 / 5.56 / 5.04
     - 4.32 / 3.99 / 4.25 / 3.94
     - 4.29 / 3.93 / 4.23 / 3.90
     - 7.98 / 6.92 / 7.65 / 6.73
     - 7.94 / 6.98 / 7.58 / 6.74
   * - post-amplifier delay beyond its pole, states 0 / 1 / 2 / 3 (ps)
     - 12.2 / 13.3 / 14.2 / 15.5
     - 15.0 / 16.7 / 17.4 / 19.2
     - 15.1 / 16.8 / 17.5 / 19.3
     - 9.8 / 10.5 / 11.4 / 12.2
     - 9.8 / 10.5 / 11.3 / 12.1
   * - slicer threshold at codes -55, 55, 83 (mV)
     - -83.9, 95.4, 150.5
     - -83.9, 90.4, 139.2
     - -87.4, 95.1, 153.0
     - -83.4, 100.9, 159.5
     - -98.4, 111.9, 173.6
   * - sampling delay (ps)
     - 47.7
     - 63.9
     - 60.9
     - 37.6
     - 40.6
   * - clock to output (ps)
     - 91.6
     - 129.0
     - 119.5
     - 65.8
     - 74.8
   * - noise at the slicer inputs (mV rms)
     - 4.71
     - 4.90
     - 4.22
     - 4.31
     - 4.98
   * - coupling time constant (us)
     - 2.79
     - 4.00
     - 4.00
     - 1.79
     - 1.78
   * - channel pulse peak (mV for 1 V)
     - 431.2
     - 464.7
     - 464.6
     - 385.3
     - 385.5
   * - characterisation CPU (s)
     - 75
     - 72
     - 100
     - 115
     - 73

The columns are the lane bench's characterisations at each corner in the sign-off runs that the caption names. The
logic bench characterises the blocks at tt in its own run folder, as the model, noise and lane benches do at theirs.
The committed tests/cases/characterisation_tt.json, which the unit tests, doc/plots.py and make model-random read, was
made by the same code at tt outside those runs. The CTLE is fitted to its response from the VGA's output at boost 0 in post-amplifier state 1, so that the
load of boost2's bypass on the VGA counts against it, and the change of the CTLE's gain under the post-amplifier's
input in the other states counts against the post-amplifier. The channel's pulse peak is about 0.7 of what it was
before the attenuator.

Training on the model
---------------------

Training runs rx_logic on the model of the same corner, with the offsets that the transistor deck has (none beyond
the systematic ones in the curves), from a write of ctrl.train to mission. Time counts from that write. A run that
ends with a flag prints the flag and no time, and the lane still uses the codes it found.

.. list-table:: Training at each corner, model bench at boost 0 in the whole sign-off run of .ci/run on a clean clone of a229747 on 2026-12-22 (model fitted to the schematic)
   :header-rows: 1

   * - Corner
     - 120 mVppd: time, code, coarse state
     - 240 mVppd: time, code, coarse state
   * - tt
     - 3.44 us, 12, 2
     - 3.44 us, 1, 2
   * - ss_hot
     - 3.30 us, 13, 2
     - 3.16 us, 2, 2
   * - ss_cold
     - 3.16 us, 11, 2
     - 3.59 us, 0, 2
   * - ff_cold
     - 3.59 us, 14, 2
     - 3.16 us, 3, 2
   * - ff_hot
     - 4.45 us, 14, 3
     - 2.58 us, 8, 2

Training ends clean at every corner at both swings, centring included, in at most 4.5 us, far inside the 50 us of
the specification. The AGC starts at code 7 in coarse state 2, and 120 mVppd at ff_hot hands over to state 3, where
it ends at code 14.
The window that the four states leave, taken on settled levels in the vga_ctle bench (state 0 at code 0 with 240 mVppd
against state 3 at code 15 with 120 mVppd), reaches from 74 to 254 mV at ff_hot and from 106 to 402 mV at ss_cold,
around the outer levels of 139 to 182 mV that the lanes of the sign-off run of fd6b4be settled at. The lane's own training at the boost it picks
ends with no flag at every corner (Lane).

.. image:: img/training_tt.png

The plot is the control trace of the harness (``+trace``) for the two swings at tt, made by doc/plots.py from
the committed tt characterisation (model). Each training runs two rounds: a muted calibration, the AGC from code 7
in coarse state 2, a second calibration at the final gain, a second AGC run that confirms the code, and the
centring, whose trial codes show on the upper slicer's trace from about 2.1 us until its mission code settles.

Area
----

No block is drawn, so the area is estimated from the schematic. benches/area.py (``make area``) follows rx_lane
through every subcircuit, counts each instance as often as it is placed (a vga_cell with the fins it is given), and
sums the fins, resistance and capacitance of each block at rscale, cscale and wscale of 1. Wire loads (capacitors
named Cw, or scaled by wscale) are parasitics and are left out. A netlist line that it cannot read, a missing
subcircuit or a missing file stops it with an error.

The densities are assumptions except for the fin area of the kit's standard cells. The kit holds no cell abstracts,
so a cell is taken to be 0.27 um high (7.5 tracks) and as wide as its columns of gates in the kit's extracted netlist
(netlist/asap7sc7p5t_28_R.sp) plus one 54 nm gate pitch at each edge, which makes INVx1 0.162 um wide for 6 fins.
INVx1, INVx2, INVx4, NAND2xp5 and NAND2x1 then average 0.0053 um2 a fin, and an analog device is assumed to take
twice that (0.0106 um2 a fin) for dummies, guard rings and local routing. A capacitor with a terminal on vss, vdd or
vddr is assumed to be a MOS capacitor at 10 fF/um2, any other a MOM capacitor at 2 fF/um2. Resistors are assumed to
take 0.5 um2 a kohm.

.. list-table:: Area estimate of the lane, ``python3 benches/area.py`` (schematic counts, assumed densities)
   :header-rows: 1

   * - Block
     - Instances
     - Fins
     - Resistance (kohm)
     - MOS capacitors (pF)
     - MOM capacitors (pF)
     - Estimated area (um2)
   * - rx_term
     - 1
     - 0
     - 2000.1
     - 6.6
     - 4.0
     - 3660
   * - vga
     - 1
     - 2138
     - 0.0
     - 0.2
     - 0.0
     - 43
   * - ctle
     - 1
     - 3120
     - 135.9
     - 0.0
     - 3.0
     - 1601
   * - postamp
     - 1
     - 760
     - 30.6
     - 0.0
     - 0.0
     - 25
   * - vga_ldo
     - 1
     - 12476
     - 110.0
     - 2000.2
     - 0.5
     - 200457
   * - bias
     - 1
     - 603
     - 4135.5
     - 0.3
     - 0.0
     - 2104
   * - clkbuf
     - 4
     - 60
     - 0.0
     - 0.0
     - 0.0
     - 1
   * - slicer
     - 12
     - 1584
     - 0.0
     - 0.1
     - 0.0
     - 26
   * - thdac
     - 12
     - 5628
     - 0.0
     - 0.0
     - 0.0
     - 60
   * - lane
     - 
     - 26369
     - 6412.1
     - 2007.4
     - 7.5
     - 207976

The lane comes to about 0.21 mm2, and the 2 nF decoupling capacitor of vddr in vga_ldo takes 0.200 mm2 of it. The
next largest parts are the coupling, attenuator and centre-tap capacitors of rx_term (2600 um2), the 1 Mohm bias
resistors of rx_term and the resistors of the bias block, the constant-gm reference's 60.5 kohm and its 2 Mohm
start-up resistor among them (3100 um2 together), and the CTLE's 3.0 pF of boost and bypass capacitors (1500 um2).
The 26,369 fins take about 280 um2, of which the LDO's 12000-fin pass device takes 127 um2.
