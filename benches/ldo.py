#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice

# vddr load currents at vref, to be replaced by the lane's measured currents
LIGHT_LOAD = 0.2e-3
HEAVY_LOAD = 3.0e-3
STEP_LOAD = 0.5e-3
STEP_EDGE = 100e-12

LOADS = {"light": LIGHT_LOAD, "heavy": HEAVY_LOAD}
SENSE_DEVICE = "nsense"
PASS_DEVICE = "npass"

AC_START = 1e3
AC_STOP = 20e9
AC_POINTS = 20

STEP_START = 20e-9
STEP_HOLD = 250e-9
STEP_END = 520e-9
# the loop moves in nanoseconds, and at 1 ps the ripple came out the same to 1 uV
STEP_TMAX = 10e-12
STEP_SWITCH_FINS = 200

# supply ramp from 0 V, and the part of the end that is averaged
RAMP = 1e-6
RAMP_END = 3e-6
RAMP_TMAX = 1e-9
RAMP_AVERAGE = 200e-9
STARTUP_TOLERANCE = 0.02


class MeasurementError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0:
            raise MeasurementError(f"{name}: no data")
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: data holds nan or inf")


def loop_crossing(freq, loop_gain):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain T(f), with T(0) positive."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _finite("loop gain", freq, loop_gain)
    if freq.shape != loop_gain.shape or freq.ndim != 1 or freq.size < 3:
        raise MeasurementError("loop gain: frequency and gain must be vectors of the same length, at least 3")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("loop gain: frequencies must be positive and rising")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain: {magnitude[0]:.3g} at the lowest frequency, never above unity")
    if loop_gain[0].real <= 0 or abs(np.angle(loop_gain[0], deg=True)) > 45:
        raise MeasurementError("loop gain: not positive at the lowest frequency, so the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain: no unity-gain crossing in the sweep")

    # first downward crossing, interpolated in log frequency and log magnitude
    index = below[0]
    db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    fraction = db[index - 1] / (db[index - 1] - db[index])
    log_freq = np.log10(freq[index - 1]) + fraction * (np.log10(freq[index]) - np.log10(freq[index - 1]))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 10 ** log_freq, 180.0 + crossing_phase


def worse(figures):
    """The smallest of named figures, with its name."""
    if not figures:
        raise MeasurementError("no figures to compare")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    name = min(figures, key=figures.get)
    return name, figures[name]


def worst(figures):
    """The largest of named figures, with its name."""
    name, _ = worse({key: -value if value is not None else None for key, value in figures.items()})
    return name, figures[name]


def peak_to_peak(time, wave, start, stop):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    _finite("peak-to-peak", time, wave)
    if time.shape != wave.shape:
        raise MeasurementError("peak-to-peak: time and wave differ in length")
    if not start < stop:
        raise MeasurementError("peak-to-peak: the window is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"peak-to-peak: the data spans {time[0]:g} to {time[-1]:g} s, not the window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("peak-to-peak: fewer than two points in the window")
    return float(wave[inside].max() - wave[inside].min())


def dropout(vdd, vddr, vdsat):
    """Headroom left across the pass device beyond its saturation voltage."""
    for name, value in (("vdd", vdd), ("vddr", vddr), ("vdsat", vdsat)):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"dropout: {name} is {value}")
    if not 0 < vddr < vdd:
        raise MeasurementError(f"dropout: vddr {vddr:g} V is not between 0 and vdd {vdd:g} V")
    return vdd - vddr - abs(vdsat)


def open_loop_cell(netlist_text):
    """The vga_ldo subcircuit with its sense gate brought out as port sense, for the loop-gain run."""
    block = re.search(r"(?ims)^\.subckt\s+vga_ldo\s+vdd\s+vss\s+ibias\s+vddr\b(.*?)^\.ends\b[^\n]*", netlist_text)
    if not block:
        raise MeasurementError("open loop: no .subckt vga_ldo vdd vss ibias vddr in the netlist")
    lines = block.group(0).splitlines()
    lines[0] = re.sub(r"(?i)vga_ldo", "vga_ldo_open", lines[0], count=1) + " sense"
    found = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == SENSE_DEVICE:
            if fields[2].lower() != "vddr":
                raise MeasurementError(f"open loop: {fields[0]} has its gate on {fields[2]}, not vddr")
            fields[2] = "sense"
            lines[number] = " ".join(fields)
            found += 1
    if found != 1:
        raise MeasurementError(f"open loop: {found} devices named {SENSE_DEVICE} in vga_ldo")
    return "\n".join(lines).replace(".ends vga_ldo", ".ends vga_ldo_open")


def netlist_text():
    if "SIGNOFF_NETLIST" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (ngspice.ANALOG / "vga_ldo.sp").read_text()


def load_resistor(vref, current):
    return vref / current


def replica_deck(point):
    return f"""ldo replica
{ngspice.header(point)}
{ngspice.cells()}
vdd vdd 0 {{vdd}}
{chr(10).join(ngspice.bias_block("ibias"))}
xldo vdd 0 ibias vddr vga_ldo
rload vddr 0 {{{0.48 / LIGHT_LOAD}}}
.control
op
let vref = v(ibias)
print vref
{chr(10).join(ngspice.REFERENCE_PROBE)}
.endc
"""


def starting_point(vref, gates=None):
    """A .nodeset of each copy's reference and vddr at the replica's vref, and of its pass gate where known. From
    zero the two copies' operating point failed at ff_cold with resistors and capacitors 20% high. The loop run
    converges from vref alone, and the step run also needs the pass gates that the loop run found."""
    nodes = []
    for name in LOADS:
        nodes += [f"v(ibias_{name})={vref!r}", f"v(vddr_{name})={vref!r}"]
        if gates:
            nodes.append(f"v(x{name}.gate)={gates[name]!r}")
    return ".nodeset " + " ".join(nodes)


def loop_deck(point, vref, open_cell):
    parts = [f"ldo loop gain\n{ngspice.header(point)}\n{ngspice.cells()}\n{open_cell}",
             "vdd vdd 0 {vdd}"]
    for name, current in LOADS.items():
        # middlebrook's voltage injection in series with the sense gate. The gate's impedance is so far above
        # vddr's that the current injection term drops out, and an inductor and capacitor break gave solver noise.
        parts.append(f"""vsupply_{name} vdd_{name} 0 {{vdd}}
{chr(10).join(ngspice.bias_block(f"ibias_{name}", tag=f"_{name}"))}
x{name} vdd_{name} 0 ibias_{name} vddr_{name} sense_{name} vga_ldo_open
rload_{name} vddr_{name} 0 {load_resistor(vref, current)!r}
vinject_{name} sense_{name} vddr_{name} dc 0 ac 1""")
    parts.append(starting_point(vref))
    probes = {}
    for name in LOADS:
        probes |= {f"vref_{name}": f"v(ibias_{name})", f"vddr_{name}": f"v(vddr_{name})",
                   f"gate_{name}": f"v(x{name}.gate)", f"supply_{name}": f"i(vsupply_{name})",
                   f"vdsat_{name}": f"@n.x{name}.{PASS_DEVICE}[vdssat]"}
    columns = " ".join(f"v(vddr_{name}) v(sense_{name})" for name in LOADS)
    parts.append(f""".control
save all {" ".join(probe for probe in probes.values() if probe.startswith("@"))}
op
""" + "\n".join(f"let {label} = {probe}\nprint {label}" for label, probe in probes.items()) + f"""
ac dec {AC_POINTS} {AC_START} {AC_STOP}
wrdata loop.dat {" ".join(f"real({c}) imag({c})" for c in columns.split())}
.endc
""")
    return "\n".join(parts)


def step_deck(point, vref, gates):
    parts = [f"ldo load step\n{ngspice.header(point)}\n{ngspice.cells()}", "vdd vdd 0 {vdd}"]
    rise = STEP_START
    fall = STEP_START + STEP_HOLD
    for name, current in LOADS.items():
        parts.append(f"""{chr(10).join(ngspice.bias_block(f"ibias_{name}", tag=f"_{name}"))}
x{name} vdd 0 ibias_{name} vddr_{name} vga_ldo
rload_{name} vddr_{name} 0 {load_resistor(vref, current)!r}
rstep_{name} vddr_{name} drain_{name} {load_resistor(vref, STEP_LOAD)!r}
nstep_{name} drain_{name} switch_{name} 0 0 nmos_slvt l=20n nfin={STEP_SWITCH_FINS}
rdrive_{name} edge switch_{name} 50""")
    parts.append(starting_point(vref, gates))
    parts.append(f"""vedge edge 0 pwl(0 0 {rise} 0 {rise + STEP_EDGE} {{vdd}} {fall} {{vdd}} {fall + STEP_EDGE} 0)
.control
tran {STEP_TMAX} {STEP_END} 0 {STEP_TMAX}
wrdata step.dat {" ".join(f"v(vddr_{name}) v(drain_{name})" for name in LOADS)}
let tran_end = time[length(time)-1]
print tran_end
.endc
""")
    return "\n".join(parts)


def ramp_deck(point):
    lines = [f"ldo start-up\n{ngspice.header(point)}\n{ngspice.cells()}",
             f"vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})"]
    lines += ngspice.bias_block("ibias")
    lines.append(f"""xldo vdd 0 ibias vddr vga_ldo
rload vddr 0 {{{0.48 / LIGHT_LOAD}}}
.control
tran {RAMP_TMAX} {RAMP_END} 0 {RAMP_TMAX}
wrdata ramp.dat i(vildo)
let tran_end = time[length(time)-1]
print tran_end
.endc
""")
    return "\n".join(lines)


def settled_mean(time, wave, start, stop):
    """Mean of a wave over a window, integrated over the raw samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    _finite("settled mean", time, wave)
    if time.shape != wave.shape:
        raise MeasurementError("settled mean: time and wave differ in length")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("settled mean: fewer than two points in the window")
    span = time[inside][-1] - time[inside][0]
    if span <= 0:
        raise MeasurementError("settled mean: the window has no length")
    return float(np.trapezoid(wave[inside], time[inside]) / span)


def check_range(name, value, low, high):
    if value is None or not low <= value <= high:
        raise MeasurementError(f"operating point: {name} = {value} V, outside {low} to {high}")


def measure(point, folder):
    figures = {}

    text = ngspice.run(replica_deck(point), folder, "replica")
    found = ngspice.values(text)
    vref = found.get("vref")
    check_range("vref", vref, 0.3, 0.65)
    figures["vref_mv"] = vref * 1e3
    figures["ldo_reference_ua"] = ngspice.ldo_reference_ua(text)

    # start-up from a supply ramp
    ngspice.run(ramp_deck(point), folder, "ramp", tran_end=RAMP_END)
    time, columns = ngspice.read_table(folder / "ramp.dat", 1)
    started = settled_mean(time, columns[:, 0], RAMP_END - RAMP_AVERAGE, RAMP_END) * 1e6
    figures["ldo_reference_startup_ua"] = started
    if abs(started / figures["ldo_reference_ua"] - 1) > STARTUP_TOLERANCE:
        raise MeasurementError(f"start-up: {started:.3f} uA after the supply ramp, against "
                               f"{figures['ldo_reference_ua']:.3f} uA at the operating point")

    text = ngspice.run(loop_deck(point, vref, open_loop_cell(netlist_text())), folder, "loop")
    found = ngspice.values(text)
    vdd = point["vdd"]
    for name, current in LOADS.items():
        check_range(f"vref ({name})", found.get(f"vref_{name}"), vref - 1e-3, vref + 1e-3)
        check_range(f"vddr ({name})", found.get(f"vddr_{name}"), vref - 0.03, vref + 0.03)
        check_range(f"pass gate ({name})", found.get(f"gate_{name}"), 0.02, vdd - 0.02)
    heavy_vddr = found["vddr_heavy"]
    figures["vddr_mv"] = heavy_vddr * 1e3
    figures["vddr_error_mv"] = (heavy_vddr - vref) * 1e3
    vdsat = found.get("vdsat_heavy")
    figures["dropout_mv"] = dropout(vdd, heavy_vddr, vdsat) * 1e3
    load = heavy_vddr / load_resistor(vref, HEAVY_LOAD)
    figures["idd_ua"] = (-found["supply_heavy"] - load) * 1e6

    freq, columns = ngspice.read_table(folder / "loop.dat", 4 * len(LOADS))
    margins, crossings = {}, {}
    for number, name in enumerate(LOADS):
        vddr = columns[:, 4 * number] + 1j * columns[:, 4 * number + 1]
        sense = columns[:, 4 * number + 2] + 1j * columns[:, 4 * number + 3]
        crossings[name], margins[name] = loop_crossing(freq, -vddr / sense)
        figures[f"phase_margin_{name}_deg"] = margins[name]
        figures[f"unity_gain_{name}_mhz"] = crossings[name] / 1e6
    worse_load, figures["phase_margin_deg"] = worse(margins)
    figures["unity_gain_mhz"] = crossings[worse_load] / 1e6

    gates = {name: found[f"gate_{name}"] for name in LOADS}
    ngspice.run(step_deck(point, vref, gates), folder, "step", tran_end=STEP_END)
    time, columns = ngspice.read_table(folder / "step.dat", 2 * len(LOADS))
    ripples = {}
    for number, name in enumerate(LOADS):
        vddr = columns[:, 2 * number]
        drain = columns[:, 2 * number + 1]
        check_range(f"vddr before the step ({name})", vddr[time < STEP_START].mean(), vref - 0.03, vref + 0.03)
        settled = time >= STEP_START + STEP_HOLD - 10e-9
        settled &= time <= STEP_START + STEP_HOLD
        step = np.mean((vddr[settled] - drain[settled]) / load_resistor(vref, STEP_LOAD))
        if not 0.8 * STEP_LOAD < step < 1.2 * STEP_LOAD:
            raise MeasurementError(f"load step ({name}): {step * 1e3:.3f} mA, not {STEP_LOAD * 1e3:g} mA")
        ripples[name] = peak_to_peak(time, vddr, STEP_START - 5e-9, STEP_END)
        figures[f"ripple_{name}_mv"] = ripples[name] * 1e3
    figures["ripple_mv"] = worst(ripples)[1] * 1e3
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    ngspice.at_option(parser)
    args = parser.parse_args()
    try:
        point = ngspice.corner(args.corner, **ngspice.changes(args.at))
        folder = ngspice.work_folder("ldo", point, args.dir)
        figures = measure(point, folder)
    except (ngspice.SimulationError, ngspice.InputError, MeasurementError, OSError, KeyError) as failure:
        print(f"ldo bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
