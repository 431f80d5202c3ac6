# GRIPS

GRIPS is the receive slice of a 16 Gb/s PAM4 optical receiver on the ASAP7 predictive FinFET kit at 0.7 V. It takes
8 GBd PAM4 symbols from the pads that face a separate TIA die, through a wire-bonded package, resolves them with
twelve StrongARM slicers at quarter rate, and delivers 32 bits a word at 500 MHz. A thirteenth slicer, the monitor,
maps the eyes' vertical edges in mission against the data decisions while data flow. Every amplifier stage is an
inverter-based gm/gm stage on vddr, the output of a replica-biased LDO, so current density and trip point hold over
process, supply and temperature. The post-amplifier's gain is a resistor ratio set by shunt feedback. The analog lane is hand-written SPICE, simulated with ngspice 45. The logic is
synthesisable SystemVerilog that deserialises, Gray-decodes, trains and self-tests the lane. A real-number model of
the lane, fitted to the transistor blocks at each corner, runs the logic in Icarus, and the transistor lane runs on
the codes that the logic found on the model.

```
 TIA die     package (channel/, 7 dB at 4 GHz)             GRIPS (analog/)
 2 x 50 ohm -> bond, 200 fF -> trace -> bond, 200 fF -> rx_term -> vga -> ctle -> postamp --> 12 x (slicer + thdac) -> d[11:0]
 30 ps edges                                           AC couple   \___ vddr from vga_ldo ___/       ^                    |
                                                                     bias: ildo, iref          clkbuf x4 <- ph[3:0], 2 GHz    |
                                                                                                                          v
                     rx_logic (rtl/): demux, Gray decode, PRBS7 checker, margin scan, training, registers -> 32 bits, 500 MHz
                     sets the VGA code, mute, coarse state, boost and the twelve DAC codes
```

| Block | File | Function |
|---|---|---|
| rx_term | analog/rx_term.sp | 50 ohm per side to a decoupled centre tap, 2 pF coupling into 0.8 pF to vss (0.7), 1 Mohm to vbias |
| vga, vga_cell | analog/vga.sp, analog/vga_cell.sp | gm/gm VGA of lvt PMOS and slvt NMOS cells, 15 thermometer cells (six 1X, four 1.5X, five 2X), mute by gate switching |
| vga_ldo | analog/vga_ldo.sp | replica 1X cell on the constant-gm reference sets vref; Miller-compensated LDO with a 12000-fin pass device copies it onto vddr |
| ctle | analog/ctle.sp | degenerated inverter cells with switched source capacitors and, on boost2, a switched bypass of the input divider (boost[2:0]) |
| postamp | analog/postamp.sp | two shunt-feedback inverter stages, four gain states 3 dB apart (coarse[1:0]), feedback capacitors that roll it off near 5 GHz |
| slicer, thdac | analog/slicer.sp, analog/thdac.sp | PMOS-input StrongARM with SR latch, 8-bit threshold DAC at about 2 mV a code |
| clkbuf, bias | analog/clkbuf.sp, analog/bias.sp | phase buffers; a constant-gm reference with a clamp for the LDO, reference current for the DACs |
| monbuf | analog/monbuf.sp | the monitor's clock buffer on ph0, sized for one slicer |
| rx_lane | analog/rx_lane.sp | top level, instances only |
| rx_demux | rtl/rx_demux.sv | captures phase k on phase k+2, retimes to ph0, 1:4 into the word clock |
| pam4_decode | rtl/pam4_decode.sv | thermometer to Gray, bubble count |
| prbs7_gen, prbs7_check | rtl/prbs7_gen.sv, rtl/prbs7_check.sv | PRBS7 generator with error inject, self-synchronising checker |
| margin_scan | rtl/margin_scan.sv | steps one threshold and counts checker errors at each code |
| rx_seq | rtl/rx_seq.sv | muted offset calibration, AGC on the upper slicers, recalibration, centring, mission, time-outs and flags |
| rx_centre | rtl/rx_centre.sv | PRBS7 reference, each slicer's eye edges found at once, thresholds at the eye centres |
| rx_monitor | rtl/rx_monitor.sv | the monitor's capture on its own clock, lag search, code, and the walk of each eye's edges in mission |
| rx_regs, rx_logic | rtl/rx_regs.sv, rtl/rx_logic.sv | register block and top |
| grips_pkg | rtl/grips_pkg.sv | the PRBS7 word recurrence and the DAC code clamp, shared by the generator, the sequencer and the centring |
| flow | flow/config.mk, flow/constraint.sdc, flow/flow.py | rx_logic through the stock OpenROAD flow on asap7, timed at the slow and fast Liberty corners |
| model | model/*.sv | real-number channel, termination, VGA, CTLE, post-amplifier and slicers |

## Results

Every figure below comes from the whole sign-off run of `.ci/run` on a clean clone of 9c103d2 on 2026-12-23, which ran
each bench named in the last column at every corner, unless another run is named. Lane and block figures come from the
schematic, since no block is drawn. Training, the logic bench, the model's eye and the noise budget come from the
real-number model, fitted to the schematic's block runs at the same corner in the same bench's own run (the logic bench
at tt), and the noise from .noise runs of the schematic. The lane runs on the codes that the logic found on
the model. Figures in bold miss their limit. The rows marked "before" are from the sign-off run of fd6b4be, before the
post-amplifier's feedback capacitors (doc/design_review.rst, Noise at the weak end of the input range).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Run, source |
|---|---|---|---|---|---|---|---|
| PRBS7 symbol errors, 7 dB channel, 128 compared | 0 | 0 | 0 | 0 | 0 | 0 | lane, schematic |
| smallest eye height at the slicer inputs (mV) | at least 40 | 79.0 | 72.7 | 78.5 | 83.0 | 91.8 | lane, schematic |
| the same, before (mV) | | 85.1 | 76.3 | 84.2 | 89.5 | 97.9 | lane of fd6b4be, schematic |
| smallest eye width (UI) | at least 0.3 | 0.560 | 0.464 | 0.464 | 0.632 | 0.624 | lane, schematic |
| the same, before (UI) | | 0.624 | 0.616 | 0.632 | 0.616 | 0.616 | lane of fd6b4be, schematic |
| outer level (mV) and spacing ratio at the slicer inputs at the sampling instant (project figure) | | 145.1, 0.955 | 144.3, 0.944 | 152.2, 0.962 | 156.7, 0.964 | 169.2, 0.927 | lane, schematic |
| threshold distance from the eye's centre, worst of lower, middle and upper over four phases (project row, mV) | at most 5 | 2.17 | 2.33 | 1.61 | 2.28 | 3.72 | lane, schematic |
| the same, before the logic centred the thresholds (mV) | | 12.2 | 12.6 | 11.9 | 20.8 | 24.0 | lane folders of ddf3c37, schematic |
| the same in the model (mV) | | 3.33 | 2.41 | 3.26 | 3.82 | 2.79 | lane, model |
| VGA code, coarse state and boost that the logic picks | | 4, 1, 2 | 4, 1, 2 | 2, 1, 2 | 1, 2, 3 | 6, 2, 3 | lane, model |
| PRBS7 errors at 120 mVppd (project row) | 0 | | | | | 0 (eye 97.3 mV, code 12, state 3, boost 3) | lane, schematic |
| energy, analog lane with clock buffers and the monitor (pJ/bit) | at most 0.75 | 0.119 | | | | | lane, schematic |
| baseline wander at the slicer inputs, largest mean shift over 32 compared symbols (project figure, mV) | | 2.73 | 1.95 | 2.01 | 3.37 | 3.68 | lane, schematic |
| model against transistors on eye height (%) | at most 20 | 4.76 | 3.17 | 4.40 | 5.17 | 1.16 | lane, model and schematic |
| training at 120 mVppd, centring included (us) | at most 50 | 3.44 | 3.30 | 3.16 | 3.59 | 4.45 | model |
| training at 240 mVppd, centring included (us) | at most 50 | 3.44 | 3.16 | 3.59 | 3.30 | 2.58 | model |
| noise at the slicer inputs at the trained setting, 120 and 240 mVppd (project figure, mV rms) | | 6.89, 5.07 | 6.98, 5.24 | 6.15, 4.51 | 6.69, 6.20 | 9.89, 7.04 | noise and lane, .noise of the schematic |
| the same, before (mV rms) | | 10.20, 7.34 | 10.75, 7.91 | 9.72, 6.96 | 9.17, 8.46 | 13.07, 9.49 | model bench of 8fbe055 |
| error-rate estimate at 120 mVppd (project row) | at most 1e-12 | **1.8e-10** | **3.9e-9** | 5.3e-13 | **5.9e-12** | **7.3e-8** | noise, model and .noise of the schematic |
| error-rate estimate at 240 mVppd (project row) | at most 1e-12 | 2.8e-17 | 4.7e-14 | 5.8e-21 | **1.006e-12** | **2.0e-11** | lane, model and .noise of the schematic |
| the same at 120 and 240 mVppd, before | | 7.5e-6, 7.0e-9 | 1.9e-5, 1.2e-7 | 6.7e-7, 3.1e-10 | 2.0e-7, 1.0e-8 | 4.6e-5, 3.4e-8 | model bench of 8fbe055 |
| sensitivity: smallest swing found at which the estimate meets 1e-12 (project figure, mVppd) | | 225 | 215 | 100 | 135 | none up to 240 | make sensitivity, model |
| logic bench failures | 0 | 0 | | | | | logic, model |
| outputs unknown after reset | 0 | 0 | | | | | logic, Icarus |
| VGA range (dB) | at least 7.5 | 8.34 | 8.23 | 8.43 | 8.39 | 8.17 | vga, schematic |
| VGA smallest and largest step (dB) | 0.3 to 0.7 | 0.46, 0.65 | 0.46, 0.64 | 0.47, 0.65 | 0.46, 0.65 | 0.45, 0.64 | vga, schematic |
| VGA lowest bandwidth (GHz) | at least 6 | 18.7 | 15.5 | 16.3 | 22.7 | 21.5 | vga, schematic |
| VGA bandwidth spread (%) | at most 10 | 3.1 | 2.8 | 2.6 | 2.5 | 2.9 | vga, schematic |
| spacing ratio at the post-amplifier output | at least 0.92 | 0.967 | 0.944 | 0.961 | 0.977 | 0.945 | vga_ctle, schematic |
| slicer offset after trim, 8 seeds (mV) | at most 10 | 1.56 | 1.56 | 2.19 | 3.44 | 2.81 | slicer, schematic |
| LDO phase margin, 0.2 and 3 mA loads (deg) | at least 45 | 63.8 | 72.5 | 59.4 | 58.6 | 70.1 | ldo, schematic |
| spacing ratio at 120 mVppd (project row) | at least 0.92 | 0.981 | 0.966 | 0.989 | 0.989 | 0.954 | vga_ctle, schematic |
| spacing ratio at 140 mVppd (project row) | at least 0.92 | 0.980 | 0.962 | 0.986 | 0.987 | 0.951 | vga_ctle, schematic |
| spacing ratio at a 180 mV outer level (project row) | at least 0.92 | 0.960 | 0.923 | 0.969 | 0.973 | 0.926 | vga_ctle, schematic |
| CTLE boost at 4 GHz over DC from the VGA's output, best code (project row, dB) | at least 9 | 10.87 | 10.94 | 11.14 | 10.13 | 10.03 | ctle, schematic |
| post-amplifier coarse steps (project figure, dB) | | 3.14 to 3.17 | 3.03 to 3.05 | 3.20 to 3.23 | 3.20 to 3.22 | 3.02 to 3.05 | ctle, schematic |
| threshold DAC span (project row, mV) | at least 500 | 502 | **462** | 591 | 559 | 581 | slicer, schematic |
| threshold DAC LSB against 2.0 mV (project row, %) | at most 10 | 1.6 | 9.5 | **15.8** | 9.7 | **13.9** | slicer, schematic |
| threshold DAC step above against below code 0 (project row at tt, %) | at most 3 | 0.37 | 0.23 | 0.22 | 1.15 | 0.06 | slicer, schematic |
| crossed corners (project rows, one corner each) | see text | | 0.961 (120 mV, R and C low) | **25.2%** LSB (R and C low) | | 0.927 (R and C high), 0.954 (120 mV, 0.665 V), 512 mV span (0.665 V) | vga_ctle and slicer, schematic |
| PRBS7 errors and smallest eye (mV), 9 dB channel (stretch) | 0 | | 0, 64.0 | 0, 68.8 | | | lane, schematic |
| eye height with wire loads doubled (stretch, mV) | at least 30 | | 66.1 | | 83.0 | | lane, schematic |
| monitor's smallest in-service height against the waveform's smallest opening at the sampling instant (project row, mV) | at most 10 | 0.00 | 0.31 | 1.03 | 0.64 | 0.16 | model |
| the same on transistors (project row, mV) | at most 10 | 4.23 (81.1 against 76.9) | | | | | lane, schematic |
| PRBS7 errors while the monitor's code steps across the eyes (project row) | 0 | 0 | 0 | 0 | 0 | 0 | lane, schematic |

The logic's layout comes from the flow bench of the same run (`python3 flow/flow.py`), which takes rx_logic through
the stock OpenROAD flow and times the routed, extracted block at the kit's slow and fast Liberty corners with a 5%
derate.

| Row | Limit | Slow (SS) | Fast (FF) | Run, source |
|---|---|---|---|---|
| routing violations | 0 | 0 | | flow, layout |
| setup slack (ns) | at least 0 | 0.058 | 0.094 | flow, layout |
| hold slack (ns) | at least 0 | 0.052 | 0.019 | flow, layout |
| cell area (um2), utilisation | | 1952, 26% | | flow, layout |

The chain keeps its spacing at every corner: lvt PMOS cells give the hot corners rest margin, a constant-gm
reference lifts vddr where it is least, a 0.7 attenuator at the VGA's input lowers its swing, and a two-stage
shunt-feedback post-amplifier with four coarse states 3 dB apart holds its gain over the corners (doc/design_review.rst,
Linearity and AGC window). A capacitor across each of the post-amplifier's feedback resistors rolls the chain off above
the Nyquist frequency, which cut the noise at the slicer inputs by a third and the error-rate estimate by two to six
decades, at a cost of up to 6.3 mV of eye height and, at the slow corners, 0.15 UI of eye width (doc/design_review.rst,
Noise at the weak end of the input range). The noise budget takes its .noise at the code, coarse state and boost that
training ends on, and adds the slicers' own noise from a run; the 1 ps rms of jitter at the slicers is an assumption.
The estimate meets 1e-12 at 240 mVppd at every corner but ff_hot, and at 120 mVppd only at ss_cold: at the weak end
the chain takes most of its gain behind the VGA, where the CTLE and post-amplifier add most of the noise
(signoff/pending, doc/attempts/noise_margin.rst). An input attenuator that left the path in the upper coarse states
met the weak end at four corners on the model, and was withdrawn because it cost the VGA's linearity at the strong
end. Training ends clean at every corner at both swings on the model, and the lane's own training at the boost it
picks ends with no flag at every corner. After the AGC the logic finds both edges of every slicer's eye against a free-running PRBS7 reference and places each threshold midway (rx_centre), so every threshold lies within 3.52 mV of its eye's centre on transistors, against up to 24.0 mV before (doc/design_review.rst, Thresholds at the eye centres). The DAC's sign switches take matched drivers, so its steps above and below code 0 agree within 0.37% at tt. The eyes at ss_hot and ff_hot are 4.0 and 5.8 mV smaller than in the run of 294edd9, because the AGC settles one VGA code lower there on the changed threshold of the Vo code. The CTLE's codes step the peaking at 4 GHz, and the logic's boost program
trains every code and picks the one whose mission thresholds keep the most margin in a margin scan
(doc/attempts/ctle_codes.rst and the datasheet's CTLE and lane sections).
A thirteenth slicer, the monitor, sits beside the data slicers with its own DAC, clocked from ph0 through its own
buffer, and rx_monitor walks each eye's upper and lower edges in mission by counting where the monitor disagrees with
the data decisions of the same symbols, so the eye is mapped on live traffic with the checker clean (doc/design_review.rst,
In-service monitor slicer). In the model its smallest in-service height lies within 1.03 mV of the waveform's smallest
opening at every corner, and on transistors at tt, where three more runs of the same stimulus halve the monitor's flip
code on each of its 32 samples, within 4.23 mV. The lane makes no error at any corner while the monitor's code steps
across the eyes, and the monitor costs 0.003 pJ/bit at tt. The monitor's load moved ff_hot's upper eye, where the
centring then left a threshold 5.82 mV off, and an upper slicer's half code now rounds up (3.72 mV).
Five planted faults run in the same sign-off run, each a patch under tests/faults/ applied to a copy: fault_logic
(the DR4 bound of rx_seq without Vo) and fault_monitor (the monitor's compare rule one level low) against the logic
bench, fault_vga (a thermometer cell wired to the next cell's enable) against the VGA bench's smallest step,
fault_layout (detailed routing stopped after its first pass) against the flow's routing violations, and fault_slicer
(the threshold DAC's sign switches at one fin) against training on the model at tt and 240 mVppd, where the AGC
saturates and no clean mission is reached. In the whole sign-off run of 3de4b5e all five were caught: fault_slicer
by the training row at tt (the model bench printed no train_us), fault_layout by 3404 routing violations, fault_logic
and fault_monitor by the logic bench and fault_vga by the VGA's smallest step. The run ended SIGNOFF OPEN, with every
failing row on signoff/pending, the 736 tests passed, and `.ci/run` took 2161 s on 8 cores (spec 1646 s, faults
513 s) with other simulations sharing the machine. The run of f820007, which adds only docs to it, gave the same
figures in 1956 s (spec 1461 s, faults 492 s), and that of f00f16d took 1900 s, where fault_slicer was aimed at the
DAC's span at 0.665 V. Both lie inside the 45 minutes that the project
allows and over the specification's 30 minute aim (signoff/pending, ci_time), against 3154 s for 9c103d2
(doc/design_notes.rst, Sign-off time with the monitor). The two stretch rows run in sign-off at two corners each (9 dB at ss_hot and ss_cold, doubled wire loads at
ss_hot and ff_cold), and `make stretch` runs both at all five corners (doc/runs/stretch.csv, on 294edd9, before the centring and the DAC's sign drivers, and not run again: no error in any of the ten lanes, smallest eyes 63.6 mV through 9 dB and 69.6 mV with doubled wires, both at ss_hot). The crossed corners and
the block benches at doubled wire loads were not run again for this change (`make crossed`, `make wires`, results of
fd6b4be in doc/runs/); the crossings that hold rows run in sign-off.
Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their best figures. The
datasheet (doc/datasheet.rst) has each bench's figures at every corner, the logic's ports and registers and the
model's equations; the design review (doc/design_review.rst) has the faults found in the plan and what covers them,
and doc/design_notes.rst the failures met while building.

## Use

```
make lane     # characterise the blocks at tt, train the logic on the model, then the transistor lane on its codes
make test     # the logic's unit checks in Icarus and the tests of the measurement code
```

Both install what they need from PyPI (numpy, pytest, matplotlib). They need ngspice 45 and Icarus Verilog 13
(iverilog, vvp) on PATH and the ASAP7 kit under PDK_ROOT (default /opt/pdk), with its OSDI model of BSIM-CMG.
`make flow` takes the logic through the stock OpenROAD flow (OpenROAD-flow-scripts under FLOW_HOME, default
/opt/orfs/flow), prints its figures and draws doc/img/layout_rx_logic.png. `make model` trains on the model alone
at CORNER, `make noise` runs the boost program there and the noise budget at its codes, `make logic` characterises the blocks at tt and runs the logic bench on them and the reset test, and `make model-random` runs 160,000 random
symbols through the model at tt and records them in doc/runs/model_random.txt. `make area` counts the lane's fins, resistors
and capacitors from the netlists and estimates its area from assumed densities. `make crossed` runs every block bench at
the eight crossed corners and `make wires` every block bench and the lane at doubled wire loads, three simulations
at once (WORKERS), and each writes its judged figures to doc/runs/. `make stretch` runs the two stretch lanes (9 dB
channel, doubled wire loads) at all five corners, of which sign-off runs two corners each, and writes
doc/runs/stretch.csv. `make sensitivity` finds, at each of the five
corners and WORKERS corners at once, the smallest launched swing on a 5 mV grid from 40 to 240 mVppd at which the
model's error-rate estimate meets 1e-12, and writes doc/runs/sensitivity.txt.

Sign-off uses `signoff`, a tool that the project needs and does not contain: `signoff run signoff/grips.toml` runs
every bench at the five corners, and the flow bench once at the kit's slow and fast Liberty corners, and holds each
figure to the limits in signoff/grips.limits.toml, a copy of the locked limits. The flow bench needs OpenROAD and
Yosys on PATH and OpenROAD-flow-scripts under FLOW_HOME. Only a last line of SIGNOFF PASS is signed off. `.ci/run` runs the tests beside the whole
sign-off run, then prints the tests' log, signoff/pending and its own wall time, and fails if either failed. Every bench that needs the model
measures the blocks through signoff's header and netlist in its own run folder and reads nothing that another bench or
an earlier run wrote. The simulations run at niceness 5, so that the flow bench's router threads, the longest run, get
most of the machine beside them.
