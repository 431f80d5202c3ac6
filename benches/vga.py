import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from ngspice import printed, vds_margin  # noqa: E402
import pam4  # noqa: E402

CODES = 15
REFERENCE_HZ = 100e6
HOLD_SYMBOLS = 4
SETTLE_SYMBOLS = 16
COUNTED_SYMBOLS = 48
TRAINING_CODE = 4


def steps(gains_db):
    gains = ngspice.vector(gains_db, "gains", 2)
    return np.diff(gains)


def gain_range(gains_db):
    gains = ngspice.vector(gains_db, "gains", 2)
    return gains[-1] - gains[0]


def monotonic(gains_db):
    return bool(np.all(steps(gains_db) > 0))


def bandwidth(freq, magnitude, reference=REFERENCE_HZ):
    """Frequency at which the magnitude falls 3 dB below its value at the reference, by log interpolation."""
    freq, magnitude = ngspice.magnitude_response(freq, magnitude)
    if not freq[0] <= reference < freq[-1]:
        raise ValueError("the reference frequency lies outside the sweep")
    level_db = 20 * np.log10(magnitude)
    target = np.interp(np.log10(reference), np.log10(freq), level_db) - 3.0
    start = np.searchsorted(freq, reference, side="right")
    below = np.nonzero(level_db[start:] < target)[0]
    if below.size == 0:
        raise ValueError("the magnitude never falls 3 dB within the sweep")
    high = start + below[0]
    low = high - 1
    fraction = (level_db[low] - target) / (level_db[low] - level_db[high])
    return 10 ** (np.log10(freq[low]) + fraction * (np.log10(freq[high]) - np.log10(freq[low])))


def spread_pct(values):
    values = ngspice.vector(values, "values", 2)
    if np.any(values <= 0):
        raise ValueError("a spread needs positive values")
    return (values.max() - values.min()) / values.min() * 100


def window(time, signal, start, stop):
    """The samples within [start, stop], with the ends interpolated between their raw neighbours.

    ngspice repeats a time at each breakpoint with values of its own, so the ends never interpolate across a repeat.
    """
    time = ngspice.vector(time, "times", 2)
    signal = ngspice.vector(signal, "signal", 2)
    if time.size != signal.size or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("the waveform needs rising times and one value for each")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("the window lies outside the waveform")
    first = np.searchsorted(time, start, side="left")
    last = np.searchsorted(time, stop, side="right") - 1
    times, values = list(time[first:last + 1]), list(signal[first:last + 1])
    if time[first] > start:
        times.insert(0, start)
        values.insert(0, _between(time, signal, first - 1, start))
    if time[last] < stop:
        times.append(stop)
        values.append(_between(time, signal, last, stop))
    return np.array(times), np.array(values)


def _between(time, signal, index, at):
    fraction = (at - time[index]) / (time[index + 1] - time[index])
    return signal[index] + fraction * (signal[index + 1] - signal[index])


def peak_to_peak(time, signal, start, stop):
    _, values = window(time, signal, start, stop)
    return values.max() - values.min()


def mean_over(time, signal, start, stop):
    """Time average by the trapezoidal rule, which also averages out the point-to-point ringing of the
    trapezoidal integrator in a source current."""
    times, values = window(time, signal, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def level_means(time, signal, sent, first, ui=pam4.UI, step=2e-12):
    """Mean of each PAM4 level (-3, -1, +1, +3) at the sampling offset within a UI where the levels are tightest.

    Symbol n of sent starts at first + n * ui.
    """
    time = ngspice.vector(time, "times", 2)
    signal = ngspice.vector(signal, "signal", 2)
    sent = np.asarray(sent)
    if time.size != signal.size or np.any(np.diff(time) < 0):
        raise ValueError("the waveform needs rising times and one value for each")
    if sent.ndim != 1 or not np.isin(sent, (-3, -1, 1, 3)).all():
        raise ValueError("the sent symbols must be PAM4 levels")
    if any(np.count_nonzero(sent == level) < 2 for level in (-3, -1, 1, 3)):
        raise ValueError("every PAM4 level must occur at least twice")
    if first < time[0] or first + sent.size * ui > time[-1]:
        raise ValueError("the waveform does not cover the symbols")
    best = None
    for offset in np.arange(0, ui, step):
        sample = np.interp(first + np.arange(sent.size) * ui + offset, time, signal)
        groups = [sample[sent == level] for level in (-3, -1, 1, 3)]
        worst = max(group.std() for group in groups)
        if best is None or worst < best[0]:
            best = (worst, [group.mean() for group in groups])
    return np.array(best[1])


def spacing_ratio(levels):
    """Smallest over largest spacing of four levels, which must rise from -3 to +3."""
    levels = ngspice.vector(levels, "levels", 4)
    if levels.size != 4:
        raise ValueError("PAM4 has four levels")
    spacings = np.diff(levels)
    if np.any(spacings <= 0):
        raise ValueError("the levels do not rise from -3 to +3")
    return spacings.min() / spacings.max()


def code_levels(code, vdd):
    if not 0 <= code <= CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES}")
    return [vdd if bit < code else 0.0 for bit in range(CODES)]


# deck pieces

def has_cell(name):
    """Whether the leaf cells that the decks include hold .subckt name."""
    if "SIGNOFF_NETLIST" in os.environ:
        text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return re.search(rf"(?im)^\s*\.subckt\s+{name}\s", text) is not None
    return (ngspice.ANALOG / f"{name}.sp").exists()


def require(*names):
    missing = [name for name in names if not has_cell(name)]
    if missing:
        raise ngspice.SimulationError(f"the netlist lacks {', '.join(missing)}, which the vga bench needs")


def supply(point):
    """vdd, and vddr from the LDO on the bias block's reference."""
    require("vga_ldo", "bias")
    return "\n".join(["vsupply vdd 0 {vdd}"] + ngspice.bias_block("ldobias") + ["xldo vdd 0 ldobias vddr vga_ldo"])


def load():
    """The CTLE at boost code 0 into the postamp in its lowest gain state."""
    require("ctle", "postamp")
    return "\n".join(["xctle outp outn ctlep ctlen 0 0 0 vddr 0 ctle",
                      "xpost ctlep ctlen postp postn 0 0 vddr 0 postamp"])


def front(point, code, mute, source, tied=False):
    """The bench around the vga. With tied set, the controls are wired to vdd or ground instead of sources."""
    levels = code_levels(code, point["vdd"])
    if tied:
        pins = ["vdd" if level else "0" for level in levels] + ["vdd" if mute else "0"]
    else:
        pins = [f"code{bit}" for bit in range(CODES)] + ["mute"]
    lines = [f"vga bench {point['name']}", ngspice.header(point), ngspice.cells(), "", "* supply", supply(point)]
    # a 1 Gohm shunt on every node, as in the lane: at ss_cold with the passives 20% low the operating point of the
    # code-11 AC run failed gmin and source stepping without it
    lines.append(".option rshunt=1e9")
    lines += ["", "* ammeter on the vga's own supply", "vmeter vddr vddrvga 0"]
    lines += ["", "* 2 x 50 ohm source", source]
    lines += ["rsrcp srcp padp 50", "rsrcn srcn padn 50"]
    lines += ["", "* termination, vga, next stage",
              "xterm padp padn vinp vinn vbias 0 rx_term",
              f"xvga vinp vinn outp outn {' '.join(pins)} vbias vddrvga 0 vga",
              load()]
    if not tied:
        lines += ["", "* static controls", f"vmute mute 0 {point['vdd'] if mute else 0}"]
        lines += [f"vcode{bit} code{bit} 0 {level}" for bit, level in enumerate(levels)]
    return lines


def saturated_devices():
    """Input and load pairs of every vga_cell that carries current, with the nodes that bound their vds.

    The enable, mute and tie switches run in triode by design and are left out.
    """
    cells = [("xon" + side, "g" + side, out) for side, out in (("p", "outn"), ("n", "outp"))]
    cells += [("xload" + side, out, out) for side, out in (("p", "outn"), ("n", "outp"))]
    cells += [(f"xc{side}{bit}", "g" + side, out) for bit in range(CODES) for side, out in (("p", "outn"), ("n", "outp"))]
    cells.append(("xrep", "vbias", "vbias"))
    devices = []
    for cell, _, out in cells:
        devices.append((f"n.xvga.{cell}.nmn", out, f"xvga.{cell}.sn"))
        devices.append((f"n.xvga.{cell}.nmp", f"xvga.{cell}.sp", out))
    return devices


def ac_deck(point):
    source = "vsrcp srcp 0 0 ac 0.5\nvsrcn srcn 0 0 ac -0.5"
    lines = front(point, 0, False, source)
    lines += ["", ".control"]
    for code in range(CODES + 1):
        if code:
            lines.append(f"alter vcode{code - 1} dc={point['vdd']}")
        lines += ["ac dec 30 1e8 1e11",
                  "let gain = mag((v(outp) - v(outn)) / (v(vinp) - v(vinn)))",
                  f"wrdata ac{code}.txt gain"]
    lines += [".endc"]
    return "\n".join(lines)


def op_deck(point, code):
    source = "vsrcp srcp 0 0\nvsrcn srcn 0 0"
    lines = front(point, code, False, source)
    devices = saturated_devices()
    nodes = sorted({node for _, high, low in devices for node in (high, low)})
    lines += ["", ".control", "op", "print v(vddr) v(vbias) v(vinp) v(vinn) v(outp) v(outn)"] + ngspice.REFERENCE_PROBE
    lines += [f"print v({node})" for node in nodes]
    lines += [f"print @{name}[vdssat]" for name, _, _ in devices]
    lines += [".endc"]
    return "\n".join(lines), devices


def tran_deck(point, code, symbols, mute, name):
    amplitude = point["vinppd"] / 3
    time, level = pam4.pwl(symbols * amplitude, hold=HOLD_SYMBOLS * pam4.UI)
    pairs = " ".join(f"{t:.9e} {v / 2:.6f}" for t, v in zip(time, level))
    negative = " ".join(f"{t:.9e} {-v / 2:.6f}" for t, v in zip(time, level))
    source = f"vsrcp srcp 0 pwl({pairs})\nvsrcn srcn 0 pwl({negative})"
    end = time[-1]
    # ideal sources on gate-only nets stall the time step on their picoampere branch currents, so the
    # controls are wired to the rails here
    lines = front(point, code, mute, source, tied=True)
    lines += ["", ".control", "save v(outp) v(outn) i(vmeter)", f"tran 0.5p {end:.9e} 0 1p",
              f"wrdata {name}.txt v(outp) v(outn) i(vmeter)", "let tran_end = time[length(time) - 1]", "print tran_end",
              ".endc"]
    return "\n".join(lines), end


def sane(volts):
    checks = {"vddr": (0.3, 0.62), "vbias": (0.1, 0.4), "outp": (0.1, 0.4), "outn": (0.1, 0.4)}
    for node, (low, high) in checks.items():
        if not low <= volts[node] <= high:
            raise ngspice.SimulationError(f"operating point: v({node}) = {volts[node]:.3f} V is outside {low} to {high}")
    if abs(volts["outp"] - volts["outn"]) > 0.02:
        raise ngspice.SimulationError("operating point: the outputs differ by more than 20 mV")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    ngspice.at_option(parser)
    args = parser.parse_args()
    point = ngspice.corner(args.corner, **ngspice.changes(args.at))
    folder = ngspice.work_folder("vga", point, args.dir)

    # operating point at code 15
    deck, devices = op_deck(point, CODES)
    text = ngspice.run(deck, folder, "op")
    found = printed(text)
    reference = ngspice.ldo_reference_ua(text)
    volts = {key[2:-1]: value for key, value in found.items() if key.startswith("v(")}
    sane(volts)
    vdsat = {name: found[f"@{name}[vdssat]"] for name, _, _ in devices if f"@{name}[vdssat]" in found}
    margin = vds_margin(volts, vdsat, devices)
    bias_error = max(abs(volts["vinp"] - volts["vbias"]), abs(volts["vinn"] - volts["vbias"]))

    # gain and bandwidth at each code
    ngspice.run(ac_deck(point), folder, "ac")
    gains, widths = [], []
    for code in range(CODES + 1):
        freq, table = ngspice.read_table(folder / f"ac{code}.txt", 1)
        magnitude = table[:, 0]
        gains.append(20 * np.log10(np.interp(REFERENCE_HZ, freq, magnitude)))
        widths.append(bandwidth(freq, magnitude))
    gains = np.array(gains)
    widths = np.array(widths)

    # muted and live transients at training's code
    symbols = pam4.symbols(pam4.prbs7(2 * (SETTLE_SYMBOLS + COUNTED_SYMBOLS)))
    start = (HOLD_SYMBOLS + SETTLE_SYMBOLS) * pam4.UI
    swing, current = {}, {}
    for name, mute in (("muted", True), ("live", False)):
        deck, end = tran_deck(point, TRAINING_CODE, symbols, mute, name)
        ngspice.run(deck, folder, name, tran_end=end)
        time, table = ngspice.read_table(folder / f"{name}.txt", 3)
        output = table[:, 0] - table[:, 1]
        common = mean_over(time, (table[:, 0] + table[:, 1]) / 2, start, end)
        if not 0.1 <= common <= 0.4:
            raise ngspice.SimulationError(f"{name}: the output common mode sits at {common:.3f} V")
        swing[name] = peak_to_peak(time, output, start, end)
        current[name] = mean_over(time, table[:, 2], start, end)
        if name == "live":
            levels = level_means(time, output, symbols[SETTLE_SYMBOLS:], start)

    print(f"ldo_reference_ua = {reference:.3f}")
    print(f"vddr_mv = {volts['vddr'] * 1e3:.1f}")
    print(f"range_db = {gain_range(gains):.3f}")
    print(f"step_min_db = {steps(gains).min():.3f}")
    print(f"step_max_db = {steps(gains).max():.3f}")
    print(f"monotonic = {int(monotonic(gains))}")
    print(f"gain_code0_db = {gains[0]:.3f}")
    print(f"gain_code15_db = {gains[-1]:.3f}")
    print(f"bw_min_ghz = {widths.min() / 1e9:.3f}")
    print(f"bw_max_ghz = {widths.max() / 1e9:.3f}")
    print(f"bw_spread_pct = {spread_pct(widths):.2f}")
    print(f"mute_leak_mv = {swing['muted'] * 1e3:.4g}")
    print(f"idd_muted_ua = {current['muted'] * 1e6:.2f}")
    print(f"idd_ua = {current['live'] * 1e6:.2f}")
    print(f"vds_margin_mv = {margin * 1e3:.1f}")
    print(f"bias_error_mv = {bias_error * 1e3:.3f}")
    print(f"spacing_ratio = {spacing_ratio(levels):.4f}")
    print(f"outer_level_mv = {levels[-1] * 1e3:.1f}")
    for code in range(CODES + 1):
        print(f"gain{code}_db = {gains[code]:.3f}")
        print(f"bw{code}_ghz = {widths[code] / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as failure:
        print(f"vga bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
