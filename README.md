# GRIPS

GRIPS is the receive slice of a 16 Gb/s PAM4 optical receiver on the ASAP7 predictive FinFET kit at 0.7 V. It takes
8 GBd PAM4 symbols from the pads that face a separate TIA die, through a wire-bonded package, and resolves them with
twelve StrongARM slicers at quarter rate. Every amplifier stage is an inverter-based gm/gm stage on vddr, the output
of a replica-biased LDO, so current density and trip point hold over process, supply and temperature. The analog
lane is hand-written SPICE, simulated with ngspice 45. The logic that deserialises, decodes and trains the lane is
not built yet.

```
 TIA die     package (channel/, 7 dB at 4 GHz)             GRIPS (analog/)
 2 x 50 ohm -> bond, 200 fF -> trace -> bond, 200 fF -> rx_term -> vga -> ctle -> postamp --> 12 x (slicer + thdac) -> d[11:0]
 30 ps edges                                           AC couple   \___ vddr from vga_ldo ___/       ^
                                                                     bias: ildo, iref          clkbuf x4 <- ph[3:0], 2 GHz
```

| Block | File | Function |
|---|---|---|
| rx_term | analog/rx_term.sp | 50 ohm per side to a decoupled centre tap, 2 pF coupling, 1 Mohm to vbias |
| vga, vga_cell | analog/vga.sp, analog/vga_cell.sp | gm/gm VGA, 15 thermometer cells (six 1X, four 1.5X, five 2X), mute by gate switching |
| vga_ldo | analog/vga_ldo.sp | replica 1X cell at 4 uA sets vref; Miller-compensated LDO copies it onto vddr |
| ctle | analog/ctle.sp | degenerated inverter cells with switched source capacitors (boost[2:0]) |
| postamp | analog/postamp.sp | inverter cells into resistive loads, coarse 3 dB step |
| slicer, thdac | analog/slicer.sp, analog/thdac.sp | PMOS-input StrongARM with SR latch, 8-bit threshold DAC at about 2 mV a code |
| clkbuf, bias | analog/clkbuf.sp, analog/bias.sp | phase buffers; reference currents for the LDO and the DACs |
| rx_lane | analog/rx_lane.sp | top level, instances only |

## Results

Every figure below comes from the schematic, since no block is drawn, and from the whole sign-off run
(`signoff run signoff/grips.toml`) of 2026-12-19, which ran each bench named in the last column at every corner.
Figures in bold miss their limit. The logic and the real-number model are not built yet, so no figure comes from the
model.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Run |
|---|---|---|---|---|---|---|---|
| PRBS7 symbol errors, 7 dB channel, 128 compared | 0 | 0 | 0 | 0 | 0 | 0 | lane |
| smallest eye height at the slicer inputs (mV) | at least 40 | 76.8 | 58.1 | 81.7 | 78.9 | 73.2 | lane |
| smallest eye width (UI) | at least 0.3 | 0.536 | 0.504 | 0.520 | 0.568 | 0.536 | lane |
| energy, analog lane with clock buffers (pJ/bit) | at most 0.75 | 0.095 | | | | | lane |
| VGA range (dB) | at least 7.5 | 8.35 | 8.17 | 8.44 | 8.41 | 8.16 | vga |
| VGA smallest and largest step (dB) | 0.3 to 0.7 | 0.46, 0.65 | 0.45, 0.64 | 0.47, 0.65 | 0.46, 0.65 | 0.45, 0.64 | vga |
| VGA lowest bandwidth (GHz) | at least 6 | 20.0 | 15.8 | 22.2 | 24.0 | 16.6 | vga |
| VGA bandwidth spread (%) | at most 10 | 0.2 | 2.3 | 1.0 | 1.3 | 2.6 | vga |
| spacing ratio at the post-amplifier output | at least 0.92 | 0.934 | **0.860** | 0.935 | 0.984 | **0.816** | vga_ctle |
| slicer offset after trim, 8 seeds (mV) | at most 10 | 1.56 | 1.56 | 1.56 | 1.56 | 3.44 | slicer |
| LDO phase margin, 0.2 and 3 mA loads (deg) | at least 45 | 61.4 | 69.7 | 57.4 | 54.4 | 67.8 | ldo |
| spacing ratio at 120 mVppd (project row) | at least 0.92 | 0.971 | 0.923 | 0.990 | 0.996 | **0.844** | vga_ctle |
| spacing ratio at 140 mVppd (project row) | at least 0.92 | 0.965 | 0.924 | 0.984 | 0.998 | **0.846** | vga_ctle |
| CTLE boost at 4 GHz over DC, best code (project row, dB) | at least 9 | 10.10 | 9.24 | 10.66 | 10.60 | 9.10 | ctle |
| threshold DAC span (project row, mV) | at least 500 | **479** | **445** | 595 | 530 | 554 | slicer |
| threshold DAC LSB against 2.0 mV (project row, %) | at most 10 | 6.0 | **12.7** | **16.6** | 3.9 | 8.5 | slicer |
| training within 50 us, in the model | at most 50 | | | | | | not built |
| model against transistors on eye height (%) | at most 20 | | | | | | not built |
| PRBS7 errors, 9 dB channel (stretch) | 0 | 0 | **1** | 0 | 0 | 0 | lane |
| eye height with wire loads doubled (stretch, mV) | at least 30 | 67.2 | 50.4 | 72.9 | 78.7 | 70.1 | lane |

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their best figures. The
datasheet (doc/datasheet.rst) has each bench's figures at every corner, the design review (doc/design_review.rst) the faults
found in the plan and what covers them, and doc/design_notes.rst the failures met while building.

## Use

```
make lane     # the transistor lane at tt: PAM4 PRBS7 through the 7 dB channel, 128 compared symbols
make test     # the tests of the measurement code
```

Both install what they need from PyPI (numpy, pytest, matplotlib). They need ngspice 45 on PATH and the ASAP7 kit
under PDK_ROOT (default /opt/pdk), with its OSDI model of BSIM-CMG.

Sign-off uses `signoff`, a tool that the project needs and does not contain: `signoff run signoff/grips.toml` runs
every bench at the five corners and holds each figure to the limits in signoff/grips.limits.toml, a copy of the
locked limits. Only a last line of SIGNOFF PASS is signed off. `.ci/run` runs the tests, then the whole sign-off
run, then prints signoff/pending and its own wall time.
