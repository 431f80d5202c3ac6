import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402

PACKAGE = ngspice.ROOT / "channel" / "package.sp"
PORT = 50.0
UI = 125e-12
EDGE = 30e-12
RAMP = EDGE / 0.8
LOSS_HZ = 4e9
STEP_HZ = 25e6
TOP_HZ = 100e9
PULSE_START = 100e-12
TRAN_END = 3e-9
TRAN_STEP = 1e-12
LOSS_TOLERANCE_DB = 0.1
# the 1 ps transient lands within 0.05% of the pulse from its own ac, and 1% of the peak still catches an edge moved
# by 1 ps or a ramp 20% short
PULSE_TOLERANCE_PCT = 1.0


def _grid(frequency, least=3):
    """A frequency grid that starts at 0 Hz with equal steps; returns the step."""
    frequency = ngspice.vector(frequency, "frequencies", least)
    steps = np.diff(frequency)
    if frequency[0] != 0 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ValueError("the frequencies must start at 0 Hz and rise in equal steps")
    return steps.mean()


def sdd21(output, source):
    """SDD21 between 100 ohm ports, from the differential load voltage and the source's open-circuit voltage, with
    2 x 50 ohm at both ends."""
    output = ngspice.vector(output, "output", 1, complex)
    source = np.asarray(source, dtype=complex)
    if source.ndim == 0:
        source = np.full(output.size, source)
    source = ngspice.vector(source, "source", 1, complex)
    if source.size != output.size:
        raise ValueError("output and source differ in count")
    if np.any(source == 0):
        raise ValueError("the source voltage is zero")
    return 2 * output / source


def loss_db(frequency, s21, at):
    """-20 log10 |S21| at one frequency, interpolated linearly in dB."""
    frequency = ngspice.vector(frequency, "frequencies", 2)
    s21 = ngspice.vector(s21, "S21", 2, complex)
    if frequency.size != s21.size:
        raise ValueError("frequencies and S21 differ in count")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    if np.any(s21 == 0):
        raise ValueError("S21 is zero at some frequency")
    return -np.interp(at, frequency, 20 * np.log10(np.abs(s21)))


def delays(frequency, s21, at):
    """(phase delay, group delay) in s at one frequency: -phase / w and -d phase / d w, with the phase unwrapped
    from 0 Hz."""
    frequency = ngspice.vector(frequency, "frequencies", 3)
    s21 = ngspice.vector(s21, "S21", 3, complex)
    if frequency.size != s21.size:
        raise ValueError("frequencies and S21 differ in count")
    if frequency[0] != 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must start at 0 Hz and rise")
    if not 0 < at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep or at 0 Hz")
    if np.any(s21 == 0):
        raise ValueError("S21 is zero at some frequency")
    phase = np.unwrap(np.angle(s21))
    omega = 2 * np.pi * frequency
    return -np.interp(at, frequency, phase) / (2 * np.pi * at), -np.interp(at, frequency, np.gradient(phase, omega))


def trapezoid_spectrum(frequency, width=UI, ramp=RAMP, start=0.0):
    """Spectrum of a unit pulse with linear ramps of the given length, width between its 50% points, whose rise
    starts at start."""
    frequency = np.asarray(frequency, dtype=float)
    if width <= 0 or ramp <= 0 or ramp > width:
        raise ValueError("the pulse needs 0 < ramp <= width")
    centre = start + (width + ramp) / 2
    return width * np.sinc(frequency * width) * np.sinc(frequency * ramp) * np.exp(-2j * np.pi * frequency * centre)


def pulse_from_s21(frequency, s21, amplitude, width=UI, ramp=RAMP, start=PULSE_START):
    """Load voltage for a pulse of the given open-circuit height, by inverse FFT of S21 on a grid from 0 Hz;
    (time, wave) at a step of 1 / (2 top)."""
    frequency = ngspice.vector(frequency, "frequencies", 3)
    step = _grid(frequency)
    s21 = ngspice.vector(s21, "S21", 3, complex)
    if s21.size != frequency.size:
        raise ValueError("frequencies and S21 differ in count")
    spectrum = s21 / 2 * amplitude * trapezoid_spectrum(frequency, width, ramp, start)
    count = 2 * (s21.size - 1)
    if start + width + ramp >= 1 / step:
        raise ValueError("the pulse does not fit in the period of the frequency step")
    if frequency[-1] < 2 / ramp:
        raise ValueError("the sweep stops too low to resolve the pulse's edges")
    wave = np.fft.irfft(spectrum, count) * count * step
    return np.arange(count) / (count * step), wave


def largest_difference_pct(time, wave, reference_time, reference, start, stop):
    """Largest |wave - reference| over [start, stop], at the reference's times, as a percentage of the reference's
    largest magnitude; (percentage, time of the largest difference)."""
    time = ngspice.vector(time, "times", 2)
    wave = ngspice.vector(wave, "wave", 2)
    reference_time = ngspice.vector(reference_time, "reference times", 2)
    reference = ngspice.vector(reference, "reference", 2)
    if time.size != wave.size or reference_time.size != reference.size:
        raise ValueError("each wave needs one value for each time")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(reference_time) <= 0):
        raise ValueError("the times must rise")
    if stop <= start or start < time[0] or stop > time[-1] or start < reference_time[0] or stop > reference_time[-1]:
        raise ValueError("the window lies outside a wave")
    inside = (reference_time >= start) & (reference_time <= stop)
    peak = np.abs(reference[inside]).max()
    if peak == 0:
        raise ValueError("the reference is zero over the window")
    difference = np.abs(np.interp(reference_time[inside], time, wave) - reference[inside])
    worst = difference.argmax()
    return 100 * difference[worst] / peak, reference_time[inside][worst]


def read_response(path, points, top=TOP_HZ):
    """(frequency, complex response) from a wrdata table of real and imaginary parts on the grid 0 to top."""
    frequency, columns = ngspice.read_table(path, 2)
    if frequency.size != points:
        raise ngspice.SimulationError(f"{path} holds {frequency.size} points, not {points}")
    if frequency[0] != 0 or abs(frequency[-1] - top) > 1e-6 * top:
        raise ngspice.SimulationError(f"{path} does not run from 0 Hz to {top:g} Hz")
    return frequency, columns[:, 0] + 1j * columns[:, 1]


def read_wave(path, end):
    """(time, wave) from a wrdata table of one transient vector that must reach end."""
    time, columns = ngspice.read_table(path, 1)
    if time.size < 2 or time[-1] < end * 0.999:
        raise ngspice.SimulationError(f"{path} stops at {time[-1]:g} s, before {end:g} s")
    return time, columns[:, 0]


def deck(point, amplitude):
    """The package between a 2 x 50 ohm source and a 2 x 50 ohm load, with a 1 V differential ac source and a
    one-UI pulse of the given open-circuit height."""
    flat = UI - RAMP
    return "\n".join([
        f"* package at lossdb {point['lossdb']:g}",
        ngspice.header(point),
        f'.include "{PACKAGE}"',
        f"vsp srcpo 0 dc 0 ac 0.5 pulse(0 {amplitude / 2:g} {PULSE_START:g} {RAMP:g} {RAMP:g} {flat:g} 1)",
        f"vsn srcno 0 dc 0 ac -0.5 pulse(0 {-amplitude / 2:g} {PULSE_START:g} {RAMP:g} {RAMP:g} {flat:g} 1)",
        f"rsp srcpo srcp {PORT:g}",
        f"rsn srcno srcn {PORT:g}",
        "xch srcp srcn padp padn 0 package lossdb={lossdb}",
        f"rlp padp 0 {PORT:g}",
        f"rln padn 0 {PORT:g}",
    ])


def points():
    return int(round(TOP_HZ / STEP_HZ)) + 1


def run_ac(point, folder):
    """(frequency, SDD21) of the package at the point's lossdb, from 0 Hz to TOP_HZ."""
    lines = [deck(point, 0.0), ".control", f"ac lin {points()} 0 {TOP_HZ:g}", "let h = v(padp) - v(padn)",
             "wrdata response.txt real(h) imag(h)", ".endc"]
    ngspice.run("\n".join(lines), folder, "response")
    frequency, output = read_response(folder / "response.txt", points())
    return frequency, sdd21(output, 1.0)


def curve(lossdb, folder=None, corner=None):
    """(frequency in Hz, |SDD21| in dB, so -7 at 4 GHz for lossdb 7) of the package, from 0 Hz to TOP_HZ."""
    point = ngspice.corner(corner, lossdb=lossdb)
    folder = ngspice.work_folder("channel", point, folder)
    frequency, s21 = run_ac(point, folder)
    return frequency, 20 * np.log10(np.abs(s21))


def measure(point, folder):
    """The figures of the package at the point: loss, dc loss and the transient pulse against the ac pulse."""
    amplitude = 2 * point["vinppd"]
    lines = [deck(point, amplitude), ".control", f"ac lin {points()} 0 {TOP_HZ:g}", "let h = v(padp) - v(padn)",
             "wrdata response.txt real(h) imag(h)", "destroy all", f"tran {TRAN_STEP:g} {TRAN_END:g} 0 {TRAN_STEP:g}",
             "let d = v(padp) - v(padn)", "wrdata pulse.txt d", "let tran_end = time[length(time) - 1]",
             'echo "tran_end = $&tran_end"', ".endc"]
    ngspice.run("\n".join(lines), folder, "channel", tran_end=TRAN_END)
    frequency, output = read_response(folder / "response.txt", points())
    s21 = sdd21(output, 1.0)
    time, wave = read_wave(folder / "pulse.txt", TRAN_END)
    expected_time, expected = pulse_from_s21(frequency, s21, amplitude)
    error_pct, _ = largest_difference_pct(time, wave, expected_time, expected, 0.0, TRAN_END)
    phase_delay, group_delay = delays(frequency, s21, LOSS_HZ)
    return {"loss_db": loss_db(frequency, s21, LOSS_HZ), "dc_loss_db": loss_db(frequency, s21, 0.0),
            "pulse_peak_mv": wave.max() * 1e3, "pulse_error_pct": error_pct, "phase_delay_ps": phase_delay * 1e12,
            "group_delay_ps": group_delay * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--lossdb", type=float)
    args = parser.parse_args(argv)
    try:
        point = ngspice.corner(args.corner, lossdb=args.lossdb)
        folder = ngspice.work_folder("channel", point, args.dir)
        figures = measure(point, folder)
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"failed: {failure}", file=sys.stderr)
        return 1
    print(f"loss_db = {figures['loss_db']:.3f}")
    print(f"dc_loss_db = {figures['dc_loss_db']:.3f}")
    print(f"pulse_peak_mv = {figures['pulse_peak_mv']:.2f}")
    print(f"pulse_error_pct = {figures['pulse_error_pct']:.3f}")
    print(f"phase_delay_ps = {figures['phase_delay_ps']:.1f}")
    print(f"group_delay_ps = {figures['group_delay_ps']:.1f}")
    failed = False
    if abs(figures["loss_db"] - point["lossdb"]) > LOSS_TOLERANCE_DB:
        print(f"failed: the loss at 4 GHz misses {point['lossdb']:g} dB by more than {LOSS_TOLERANCE_DB} dB",
              file=sys.stderr)
        failed = True
    if figures["pulse_error_pct"] > PULSE_TOLERANCE_PCT:
        print(f"failed: the transient pulse departs from the ac pulse by more than {PULSE_TOLERANCE_PCT}% of its peak",
              file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
