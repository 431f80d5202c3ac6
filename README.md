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

Every figure below comes from the schematic (no layout is drawn), in the run named beside it. `make lane` is the
lane at one corner (`CORNER=...`), `make vga` and the other block targets run one bench at one corner, and
`signoff run signoff/grips.toml` runs every bench at every corner.

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their best figures. The
datasheet (doc/datasheet.rst) has every figure at every corner, the design review (doc/design_review.rst) the faults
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
