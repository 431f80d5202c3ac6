#!/usr/bin/env python3
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import slicer  # noqa: E402
from slicer import MeasurementError  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

BAND = (1e6, 100e9)
POINTS_PER_DECADE = 20
COARSE_STEP = 5e-3
FINE_SPAN = 3e-3
FINE_STEP = 3e-5
EDGE_END = slicer.LEAD + 100e-12

DIFFERENCE = 0.005
SETTLED = 0.9
LATCH_END = 160e-12
# step instants from t_l, wide enough for ss_hot; seven steps and two references fill three clock buffers
APERTURE_OFFSETS = tuple(-30e-12 + 5e-12 * k for k in range(7))
STEP_EDGE = 1e-12
LATCH_MARGIN = 10e-12
STIFF_SOURCE = 10
SOURCE = ("kT/C of the slicer's integration nodes over the input pair's peak gain in a +-5 mV transient, and the "
          "clock buffer's .noise at its vdd/2 bias from 1 MHz to 100 GHz over the slope of its loaded rising edge")


def _pair(time, wave, what, least=2):
    time = slicer._vector(f"{what} times", time, least)
    wave = slicer._vector(what, wave, least)
    if time.size != wave.size:
        raise MeasurementError(f"{what} and its times differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"the times of {what} fall")
    return time, wave


# buffer

def band_noise(frequency, density, band=BAND):
    """rms of a noise density (V/sqrt(Hz)) over a sweep that spans band, trapezoidal in power over log frequency,
    which suits the logarithmic grid of .noise."""
    frequency, density = _pair(frequency, density, "noise density", 3)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise frequencies must be positive and rising")
    if not (np.isclose(frequency[0], band[0], rtol=0.01) and np.isclose(frequency[-1], band[-1], rtol=0.01)):
        raise MeasurementError(f"the sweep runs from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                               f"not over the band {band[0]:.3g} to {band[1]:.3g} Hz")
    if np.any(density < 0) or not np.any(density > 0):
        raise MeasurementError("the noise density is negative or zero everywhere")
    return float(np.sqrt(np.trapezoid(density ** 2 * frequency, np.log(frequency))))


def bias_level(sweep, output, level):
    """Input of a rising dc transfer at which the output crosses level."""
    sweep, output = _pair(sweep, output, "dc transfer")
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError("the dc sweep must rise")
    return float(slicer.crossing(sweep, output, level, True))


def edge_slope(time, wave, level, rising=True, after=-np.inf):
    """(instant, slope in V/s) of the first crossing of level in the given direction, the slope a central
    difference of the samples interpolated to the crossing."""
    time, wave = _pair(time, wave, "edge")
    keep = np.append(np.diff(time) > 0, True)
    time, wave = time[keep], wave[keep]
    instant = slicer.crossing(time, wave, level, rising, after)
    slope = np.interp(instant, time, np.gradient(wave, time))
    if (slope > 0) != rising:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"the wave's slope at {instant:.4g} s does not match a {direction} edge")
    return float(instant), float(slope)


def transfer_gain(sweep, output, at):
    """Small-signal gain of a dc transfer at one input, from the sampled derivative."""
    sweep, output = _pair(sweep, output, "dc transfer", 3)
    if np.any(np.diff(sweep) <= 0) or not sweep[0] <= at <= sweep[-1]:
        raise MeasurementError(f"the dc sweep must rise and hold the input {at:.4g} V")
    return float(np.interp(at, sweep, np.gradient(output, sweep)))


def bias_output(text, vdd):
    """The buffer's output at its noise bias, printed as bias_output, which must lie within 5% of vdd of vdd/2."""
    found = ngspice.values(text)
    if "bias_output" not in found:
        raise ngspice.SimulationError("the buffer's bias was not printed")
    if abs(found["bias_output"] - vdd / 2) > 0.05 * vdd:
        raise MeasurementError(f"the buffer's output sits at {found['bias_output']:.3f} V, not at vdd/2")
    return found["bias_output"]


def jitter(noise, slope):
    """rms time error of an edge with rms noise noise (V) and slope slope (V/s)."""
    if not np.isfinite(noise) or noise <= 0:
        raise MeasurementError(f"the edge's noise {noise} is not positive")
    if not np.isfinite(slope) or slope == 0:
        raise MeasurementError(f"the edge's slope {slope} is zero or not finite")
    return float(noise / abs(slope))


def buffer_lines(bench, source):
    """The phase source through its driver's impedance into clock buffer 0, its capture flop and three bare
    slicers. The driver's resistor is noiseless, because its noise is the phase generator's and not the buffer's."""
    lines = [f"vph pho 0 {source}", f"rph pho ph {slicer.PHASE_IMPEDANCE} noisy=0",
             "xck0 ph ck0 vddc 0 clkbuf", f"ccap0 ck0 0 {slicer.CAPTURE_LOAD}"]
    for k in range(slicer.SLICERS_PER_BUFFER):
        lines += bench.instance(k, 0.0, 0, dac=None)
    return lines


def buffer_jitter(bench):
    """(jitter in s rms, integrated output noise in V rms, slope in V/s, dc gain at the bias) of clock buffer 0
    with three slicers' clock inputs as its load. The noise is a .noise run at the static bias that puts the output
    at vdd/2, the usual first-order stand-in for the noise during the edge, so the jitter is an estimate. It errs
    high where the chain's dc gain at that bias is far above the ratio of its output and input slopes."""
    vdd = bench.vdd
    half = vdd / 2
    pulse = (f"dc 0 pulse(0 {{vdd}} {slicer.LEAD - slicer.EDGE / 2:.4e} {slicer.EDGE} {slicer.EDGE} "
             f"{slicer.PERIOD / 2 - slicer.EDGE:.4e} {slicer.PERIOD})")
    lines = bench.frame() + buffer_lines(bench, pulse) + [
        ".control", f"dc vph 0 {vdd:.4f} {COARSE_STEP}", "wrdata buffer_coarse.txt v(ck0)",
        f"tran {slicer.STEP} {EDGE_END:.4e} 0 {slicer.STEP}", "let tran_end = time[length(time) - 1]",
        'echo "tran_end = $&tran_end"', "wrdata buffer_edge.txt v(ck0)", ".endc"]
    ngspice.run("\n".join(lines), bench.folder, "buffer_edge", tran_end=EDGE_END)
    sweep, output = ngspice.read_table(bench.folder / "buffer_coarse.txt", 1)
    coarse = bias_level(sweep, output[:, 0], half)
    time, edge = ngspice.read_table(bench.folder / "buffer_edge.txt", 1)
    _, slope = edge_slope(time, edge[:, 0], half, True)

    # the output moves close to 0.3 V a millivolt at the bias, so the level is found again on a fine sweep
    lines = bench.frame() + buffer_lines(bench, pulse) + [
        ".control", f"dc vph {coarse - FINE_SPAN:.6f} {coarse + FINE_SPAN:.6f} {FINE_STEP}",
        "wrdata buffer_fine.txt v(ck0)", ".endc"]
    ngspice.run("\n".join(lines), bench.folder, "buffer_dc")
    sweep, output = ngspice.read_table(bench.folder / "buffer_fine.txt", 1)
    level = bias_level(sweep, output[:, 0], half)

    lines = bench.frame() + buffer_lines(bench, f"dc {level:.6f} ac 1") + [
        ".control", "op", 'echo "bias_output = $&v(ck0)"',
        f"noise v(ck0) vph dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g}", "setplot noise1",
        "wrdata buffer_noise.txt onoise_spectrum", ".endc"]
    bias_output(ngspice.run("\n".join(lines), bench.folder, "buffer_noise"), vdd)
    frequency, density = ngspice.read_table(bench.folder / "buffer_noise.txt", 1)
    noise = band_noise(frequency, density[:, 0])
    return jitter(noise, slope), noise, slope, transfer_gain(sweep, output[:, 0], level)


# slicer

class StepBench(slicer.Bench):
    """The slicer bench, but the slicers in stiff take their input through 10 ohm instead of the data source's
    impedance, whose 8 ps time constant would otherwise widen the aperture."""

    stiff = frozenset()

    def instance(self, k, *args, **named):
        lines = super().instance(k, *args, **named)
        if k not in self.stiff:
            return lines
        resistors = {f"rs{side}{k} s{side}{k} in{side}{k} {slicer.DATA_IMPEDANCE}" for side in "pn"}
        if not resistors <= set(lines):
            raise MeasurementError(f"slicer {k}'s input resistors are not where the bench puts them")
        return [line.replace(slicer.DATA_IMPEDANCE, str(STIFF_SOURCE)) if line in resistors else line
                for line in lines]


def gain_curve(plus, minus, change):
    """The input pair's gain over time, -(v(dacp) - v(dacn) at +change/2 less that at -change/2) / change. The pair
    is pmos, so a higher inp slows dacp and the sign is turned to make the gain positive."""
    plus = slicer._vector("integration differential at +d", plus, 3)
    minus = slicer._vector("integration differential at -d", minus, 3)
    if plus.size != minus.size:
        raise MeasurementError("the two runs' differentials differ in length")
    if not change > 0:
        raise MeasurementError(f"the input change {change} must be positive")
    return -(plus - minus) / change


def latch_instant(time, gain):
    """(t_l, gain at t_l): the first maximum of the pair's gain that reaches half its largest value before the
    latch flips the integration nodes (the gain turning negative), refined by a parabola. There the latch's draw on
    the higher node starts to outweigh the pair's integration, so it is taken as the instant the latch takes over."""
    time, gain = _pair(time, gain, "gain", 3)
    if not gain.max() > 0:
        raise MeasurementError("the pair's gain is never positive: the runs may be swapped")
    # before the clock the gain is a ratio of near zeros of either sign, so the flip is looked for only after the
    # gain has reached half its highest value
    risen = int(np.argmax(gain >= 0.5 * gain.max()))
    negative = np.nonzero(gain[risen:] < 0)[0]
    if negative.size == 0:
        raise MeasurementError("the integration nodes never flip, so the latch did not take over")
    stop = risen + int(negative[0])
    window = gain[:stop]
    tall = window >= 0.5 * window.max()
    falling = np.append(window[1:] < window[:-1], True)
    top = int(np.argmax(tall & falling))
    if top == 0:
        raise MeasurementError("the gain peaks at the first sample")
    left, middle, right = gain[top - 1:top + 2]
    curve = left - 2 * middle + right
    shift = 0.0 if curve >= 0 else float(np.clip(0.5 * (left - right) / curve, -0.5, 0.5))
    step = time[top + 1] - time[top] if shift > 0 else time[top] - time[top - 1]
    return float(time[top] + shift * step), float(middle - 0.25 * (left - right) * shift)


def integration_capacitance(time, current, common, stop, settled=SETTLED):
    """Capacitance of one integration node: the charge that half the tail current (positive into the pair) brings
    from the instant it first reaches settled times its peak until stop, over the rise of the nodes' common mode."""
    time, current = _pair(time, current, "tail current", 3)
    _, common = _pair(time, common, "common mode", 3)
    before = time <= stop
    if np.count_nonzero(before) < 3:
        raise MeasurementError("the tail current has too few samples before the latch takes over")
    peak = current[before].max()
    if not peak > 0:
        raise MeasurementError("the tail current never flows into the pair")
    start = time[int(np.argmax(before & (current >= settled * peak)))]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the integration window holds fewer than two samples")
    rise = np.interp(stop, time, common) - np.interp(start, time, common)
    if not rise > 0:
        raise MeasurementError("the integration nodes' common mode does not rise while the tail current flows")
    grid = np.concatenate([time[inside], [stop]])
    charge = np.trapezoid(np.interp(grid, time, current), grid) / 2
    return float(charge / rise)


def input_noise(capacitance, gain, celsius):
    """Input-referred rms noise sqrt(2 k T / C) / G of the two integration nodes' kT/C, differential."""
    if not capacitance > 0 or not gain > 0:
        raise MeasurementError(f"the capacitance {capacitance} and the gain {gain} must be positive")
    kelvin = celsius + KELVIN
    if not kelvin > 0:
        raise MeasurementError(f"the temperature {celsius} C is below absolute zero")
    return float(np.sqrt(2 * BOLTZMANN * kelvin / capacitance) / gain)


def step_fractions(values, plus, minus):
    """Share of the full input change that each step slicer holds at t_l: (value - minus) / (plus - minus)."""
    values = slicer._vector("step differentials", values, 1)
    if not np.isfinite(plus) or not np.isfinite(minus) or plus == minus:
        raise MeasurementError("the references' differentials at t_l are equal or not finite")
    return (values - minus) / (plus - minus)


def aperture(instants, fractions):
    """Time between the 90% and the 10% points of the share that a step keeps as it comes later: the slicer's
    aperture, 10% to 90% of its cumulative sampling function."""
    instants, fractions = _pair(instants, fractions, "step shares", 3)
    if np.any(np.diff(instants) <= 0):
        raise MeasurementError("the step instants must rise")
    early = slicer.crossing(instants, fractions, 0.9, False)
    late = slicer.crossing(instants, fractions, 0.1, False, early)
    return float(late - early)


def slicer_noise(bench, change=2 * DIFFERENCE):
    """(input-referred noise in V rms, pair gain, capacitance per integration node in F, t_l in s from the phase's
    50% edge) from one evaluation of two slicers at code 0, at +change/2 and -change/2 about the code-0 threshold
    where the bench has measured it (bench.zero), else about zero, on one clock buffer. The gain is a difference, so
    the threshold itself drops out."""
    centre = 0.0 if bench.zero is None else bench.zero
    rows = [(centre + change / 2, 0, "slicer", "thdac", "vdd"), (centre - change / 2, 0, "slicer", "thdac", "vdd")]
    saved = [f"v(dac{side}{k})" for k in range(2) for side in "pn"]
    saved += ["@n.xs0.ntail[ids]", "@n.xs1.ntail[ids]", "v(q0)", "v(q1)"]
    edges, time, wave = bench.simulate(rows, 1, saved)
    decided = [slicer.decisions_at(time, wave[f"v(q{k})"], edges, bench.vdd)[0] for k in range(2)]
    if decided != [1, 0]:
        raise MeasurementError(f"the slicers at +-{change / 2 * 1e3:.1f} mV about {centre * 1e3:.2f} mV decided "
                               f"{decided}, not [1, 0]")

    time, wave = _before_latch(time, wave)
    plus = wave["v(dacp0)"] - wave["v(dacn0)"]
    minus = wave["v(dacp1)"] - wave["v(dacn1)"]
    instant, gain = latch_instant(time, gain_curve(plus, minus, change))

    capacitances = []
    for k in range(2):
        common = (wave[f"v(dacp{k})"] + wave[f"v(dacn{k})"]) / 2
        # the pmos tail's drain current is negative in the model's sign
        capacitances.append(integration_capacitance(time, -wave[f"@n.xs{k}.ntail[ids]"], common, instant))
    capacitance = float(np.mean(capacitances))
    return input_noise(capacitance, gain, bench.point["temp"]), gain, capacitance, instant - edges[0]


def _before_latch(time, wave):
    keep = np.append(np.diff(time) > 0, True) & (time <= LATCH_END)
    return time[keep], {name: values[keep] for name, values in wave.items()}


def slicer_aperture(bench, instant, change=2 * DIFFERENCE, offsets=APERTURE_OFFSETS):
    """Aperture in s of slicers at code 0 on a StepBench, all fed through 10 ohm: two hold +change/2 and -change/2,
    the others step from -change/2 to +change/2 at instant + offsets, instant being t_l from the phase's 50% edge.
    Each step's differential at t_l is read as a share of the two references'. Against 2 ps steps the 5 ps steps
    read 0.5 to 1.3 ps wide."""
    if not isinstance(bench, StepBench):
        raise MeasurementError("the aperture's steps need a StepBench")
    latch = slicer.LEAD + instant
    steps = latch + np.asarray(offsets, float)
    rows = [(change / 2, 0, "slicer", "thdac", "vdd"), (-change / 2, 0, "slicer", "thdac", "vdd")]
    for at in steps:
        rows.append(([(0.0, -change / 2), (at - STEP_EDGE / 2, -change / 2), (at + STEP_EDGE / 2, change / 2)],
                     0, "slicer", "thdac", "vdd"))
    saved = [f"v(dac{side}{k})" for k in range(len(rows)) for side in "pn"]
    bench.stiff = frozenset(range(len(rows)))
    try:
        # no decision is read here, so the run stops soon after t_l
        _, time, wave = bench.simulate(rows, 1, saved, end=latch + LATCH_MARGIN)
    finally:
        bench.stiff = frozenset()
    time, wave = _before_latch(time, wave)

    def at_latch(k):
        return float(np.interp(latch, time, wave[f"v(dacp{k})"] - wave[f"v(dacn{k})"]))

    fractions = step_fractions([at_latch(k) for k in range(2, len(rows))], at_latch(0), at_latch(1))
    return aperture(steps, fractions)


def measure(point, folder):
    """The slicer's input-referred noise and aperture and the clock buffer's random jitter at one corner."""
    bench = StepBench(point, pathlib.Path(folder))
    bench.operating_point()
    noise, gain, capacitance, instant = slicer_noise(bench)
    width = slicer_aperture(bench, instant)
    jitter_rms, buffer_noise, slope, trip_gain = buffer_jitter(bench)
    return {"slicer_noise_rms_v": noise, "slicer_gain": gain, "slicer_cint_f": capacitance,
            "slicer_latch_s": instant, "slicer_aperture_s": width, "buffer_jitter_rms_s": jitter_rms,
            "buffer_noise_v": buffer_noise, "buffer_slope_v_per_s": slope, "buffer_dc_gain": trip_gain,
            "runs_retried": bench.retries, "source": SOURCE}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    ngspice.at_option(parser)
    args = parser.parse_args(argv)
    point = ngspice.corner(args.corner, **ngspice.changes(args.at))
    folder = ngspice.work_folder("sampler", point, args.dir)
    began = slicer.cpu()
    found = measure(point, folder)
    print(f"note: {found.pop('source')}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_sampler_s = {slicer.cpu() - began:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ngspice.InputError, MeasurementError) as problem:
        print(f"sampler failed: {problem}", file=sys.stderr)
        sys.exit(1)
