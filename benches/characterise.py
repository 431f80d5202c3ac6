import argparse
import concurrent.futures
import json
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import pam4  # noqa: E402
import sampler  # noqa: E402
import slicer as slicer_bench  # noqa: E402
import vga as vga_bench  # noqa: E402

UI = pam4.UI
EDGE = 30e-12
CODES = 16
BOOSTS = 8
COARSE = 4
# coarse is the post-amplifier's state, 2 coarse1 + coarse0. the noise and the CTLE are taken in state 1, where
# 240 mVppd trains at tt
SETTING = {"code": 0, "coarse": 1, "boost": 0}
SLICERS = 13
EVALUATING = 7
# signoff runs benches side by side, so each characterisation runs one simulation at a time
WORKERS = 1

REFERENCE_HZ = 50e6
# the post-amplifier's delay beyond its pole is taken up to the Nyquist frequency, where the eye's timing is set
DELAY_TOP_HZ = 4e9
SWEEP = "ac dec 20 1e7 4e10"
FIT_TOP_HZ = 20e9
PULSE_STEP_HZ = 50e6
PULSE_TOP_HZ = 40e9
PULSE_DT = 5e-12
PULSE_LENGTH = 16e-9
TAU_SWEEP = "ac dec 10 1e3 1e8"
TAU_TOP_HZ = 1e6
NOISE_SWEEP = "noise v(sp,sn) vsp dec 10 1e6 4e10"
NOISE_SUMMARY = NOISE_SWEEP + " 1"
GAIN_SWEEP = "ac dec 10 1e6 4e10"
NOISE_ENTRY = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")
NOISE_GENERATOR = re.compile(r"(.+)_(id|thermal|1overf|rd|rs|rg|igs|igd|igb|igbs|igbd|corl)")
NOISE_BLOCKS = {"xterm": "term", "xvga": "vga", "xctle": "ctle", "xpost": "postamp", "xch": "package",
                "rsp": "source", "rsn": "source"}
NOISE_BLOCK_NAMES = ("term", "vga", "ctle", "postamp", "slicers", "package", "source", "other")
SHARE_TOLERANCE = 0.03
INPUT_SPOT_HZ = 1e9
INPUT_BAND_HZ = (10e6, 5e9)

CURVE_POINTS = 41
CURVE_MARGIN = 1.5
MINIMUM_SPAN = 0.1
LAUNCHED = 0.24
VGA_CURVE_CODES = (0, 4, 15)

SLICER_CODES = (-128, -80, -65, -50, -25, 0, 25, 50, 65, 80, 127)
SLICER_LSB = 0.0019
SLICER_WINDOW = 0.006
SLICER_SPREAD = 0.25
# the ends of the dac only bound the calibration's walk, so they get wide windows and two halvings
SLICER_ENDS = 100
SLICER_END_SPREAD = 0.6
SLICER_STEPS = (2, 6, 6, 6, 6, 6, 6, 6, 6, 6, 2)
SLICER_WIDENINGS = 3
REFINE_ROUNDS = 2
REFINE_MARGIN = 0.004
REFINE_STEPS = 5
DELAY_WINDOW = (0.0, 96e-12)
DELAY_STEPS = 5
DELAY_HALVINGS = 4


class CharacterisationError(ValueError):
    pass


def cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def ac_source():
    return ["vsp srcpo 0 dc 0 ac 0.5", "vsn srcno 0 dc 0 ac -0.5"]


# small signal

def coarse_nodes(state):
    """coarse0 and coarse1 of a post-amplifier state, tied to the supply or to ground."""
    if state not in range(COARSE):
        raise CharacterisationError(f"the post-amplifier has no state {state!r}")
    return " ".join("supply" if (state >> bit) & 1 else "0" for bit in range(2))


def front_lines(point, code, coarse, name, boost=0):
    """Source, package, rx_term, supply, reference, VGA, CTLE, post-amplifier and the thirteen slicers as in the lane,
    with boost from sources at 0 or vdd. The DAC and clock buffers are left out: they sit behind the slicers' inputs
    and add half the devices. Seven slicers are held in evaluation and six in reset: two phases' six data slicers
    evaluate at any instant of the running lane, and the monitor evaluates with phase 0."""
    codes = " ".join("supply" if i < code else "0" for i in range(15))
    lines = [f"* grips front end for {name} at {point['name']}", ngspice.header(point),
             ngspice.cells("channel/package.sp"), ".option rshunt=1e9", "vdd supply 0 {vdd}", "iref supply ibias 10u",
             "xldo supply 0 ildo vddr vga_ldo", "xbias supply 0 ibias ildo iref bias"]
    lines += ac_source() + ["rsp srcpo srcp 50", "rsn srcno srcn 50"]
    lines += ["xch srcp srcn padp padn 0 package lossdb={lossdb}", "xterm padp padn vinp vinn vbias 0 rx_term",
              f"xvga vinp vinn vgap vgan {codes} 0 vbias vddr 0 vga",
              "xctle vgap vgan ctp ctn boost0 boost1 boost2 vddr 0 ctle",
              f"xpost ctp ctn sp sn {coarse_nodes(coarse)} vddr 0 postamp",
              *(f"vboost{bit} boost{bit} 0 {'{vdd}' if (boost >> bit) & 1 else 0}" for bit in range(3))]
    lines += [f"xs{k} sp sn {'supply' if k < EVALUATING else '0'} q{k} qb{k} supply 0 dp{k} dn{k} slicer"
              for k in range(SLICERS)]
    return lines


FIXED_NODES = r"(supply|srcpo|srcno|boost\d|0)"
PRINTED_NODE = re.compile(r"(?m)^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$")


def operating_point(point, folder, code, coarse):
    """Node voltages of the front end at one setting, from an operating point started from zero."""
    name = f"op_{code}_{coarse}"
    lines = front_lines(point, code, coarse, name) + [".control", "op", "print all", ".endc"]
    found = {node: float(value) for node, value in PRINTED_NODE.findall(ngspice.run("\n".join(lines), folder, name))}
    found = {node: value for node, value in found.items() if not re.fullmatch(FIXED_NODES, node)}
    if len(found) < 100:
        raise ngspice.SimulationError(f"{name}: the operating point printed {len(found)} node voltages")
    return found


def nodesets(solution):
    """.nodeset lines of an operating point. From zero the front end takes 600 Newton steps and gmin stepping; from its
    own solution it takes five. Started from another code's solution it fails over to gmin stepping again, so every
    code gets its own operating point, while boost, which moves no dc level, reuses it. Another post-amplifier state
    moves only the post-amplifier's nodes, and from the same code's solution its short gmin stepping costs a small
    part of a start from zero."""
    pairs = list(solution.items())
    return [".nodeset " + " ".join(f"v({node})={value:.10g}" for node, value in pairs[i:i + 16])
            for i in range(0, len(pairs), 16)]


def ac_deck(point, code, coarse, solution, boosts=(0,), extra=()):
    name = f"ac_{code}_{coarse}"
    lines = front_lines(point, code, coarse, name) + nodesets(solution) + [".control"]
    for boost in boosts:
        lines += [f"alter vboost{bit} dc = {point['vdd'] * ((boost >> bit) & 1)}" for bit in range(3)]
        lines += [SWEEP, "let vin = v(vinp) - v(vinn)", "let vga = v(vgap) - v(vgan)", "let ctle = v(ctp) - v(ctn)",
                  "let post = v(sp) - v(sn)",
                  f"wrdata {name}_{boost}.txt real(vga/vin) imag(vga/vin) real(ctle/vga) imag(ctle/vga) "
                  "real(post/ctle) imag(post/ctle)", "destroy all"]
    lines += [f"alter vboost{bit} dc = 0" for bit in range(3)] + list(extra) + [".endc"]
    return name, "\n".join(lines)


def pulse_and_coupling():
    """Analyses at boost 0 added to the deck of the noise setting: the VGA's input on a uniform grid and the coupling
    high-pass at low frequency."""
    points = int(round(PULSE_TOP_HZ / PULSE_STEP_HZ))
    return [f"ac lin {points} {PULSE_STEP_HZ:g} {PULSE_TOP_HZ:g}", "let h = v(vinp) - v(vinn)",
            "wrdata channel.txt real(h) imag(h)", "destroy all",
            TAU_SWEEP, "let h = v(vinp) - v(vinn)", "wrdata coupling.txt real(h) imag(h)", "destroy all"]


def noise_deck(point, solution):
    """.noise in a deck of its own: after alter and ac in the same run, ngspice 45 stops with an internal error."""
    code, coarse = SETTING["code"], SETTING["coarse"]
    lines = front_lines(point, code, coarse, "noise") + nodesets(solution)
    lines += [".control", NOISE_SWEEP, "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc"]
    return "noise", "\n".join(lines)


def ac_settings():
    """(code, state) of the AC decks, with the boosts run in each: every boost at the noise setting, and boost 0 at VGA
    code 15 in each post-amplifier state, which does not move the VGA's response."""
    settings = {(SETTING["code"], SETTING["coarse"]): tuple(range(BOOSTS))}
    return settings | {(CODES - 1, state): (0,) for state in range(COARSE)}


def small_signal(point, folder):
    """AC runs of the front end: {(code, state, boost): (frequency, [vga, ctle, post])}, the coupling response and
    the channel's response at the VGA pins, and the noise density at the slicer inputs."""
    settings = ac_settings()
    noise_setting = (SETTING["code"], SETTING["coarse"])
    first = {}
    for code, state in settings:
        first.setdefault(code, (code, state))

    def run_ac(key):
        code, state = key
        extra = pulse_and_coupling() if key == noise_setting else ()
        name, deck = ac_deck(point, code, state, solutions[first[code]], settings[key], extra)
        try:
            ngspice.run(deck, folder, name)
        except ngspice.SimulationError:
            if key == first[code]:
                raise
            # a state that does not converge from its neighbour's solution gets its own from zero
            name, deck = ac_deck(point, code, state, operating_point(point, folder, code, state), settings[key], extra)
            ngspice.run(deck, folder, name)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        starts = list(dict.fromkeys(first.values()))
        solutions = dict(zip(starts, pool.map(lambda key: operating_point(point, folder, *key), starts)))
        list(pool.map(run_ac, settings))
        name, deck = noise_deck(point, solutions[noise_setting])
        ngspice.run(deck, folder, name)
    responses = {}
    for (code, coarse), boosts in settings.items():
        for boost in boosts:
            responses[code, coarse, boost] = read_complex(folder / f"ac_{code}_{coarse}_{boost}.txt", 3)
    channel = read_complex(folder / "channel.txt", 1)
    coupling = read_complex(folder / "coupling.txt", 1)
    frequency, noise = ngspice.read_table(folder / "noise.txt", 1)
    return responses, channel, coupling, (frequency, noise[:, 0])


def postamp_by_state(responses, code=CODES - 1, reference=SETTING["coarse"]):
    """Gain at REFERENCE_HZ and bandwidth of the post-amplifier in each state, state 0 first, from the boost-0 runs at
    code, and the CTLE's gain in each state over its gain in the reference state. The model takes the CTLE in the
    reference state only, so the change of the CTLE's gain under each state's input load counts against the
    post-amplifier, as boost2's load on the VGA counts against the CTLE. The gains must rise with the state."""
    missing = [state for state in range(COARSE) if (code, state, 0) not in responses]
    if missing:
        raise CharacterisationError(f"the post-amplifier has no boost-0 run at code {code} in state {missing}")
    frequency, (_, ctle_reference, _) = responses[code, reference, 0]
    gain, pole, load, delay = [], [], [], []
    for state in range(COARSE):
        at, (_, ctle, post) = responses[code, state, 0]
        if not np.array_equal(at, frequency):
            raise CharacterisationError("the post-amplifier's states were run at different frequencies")
        ratio = ngspice.vector(ctle, "CTLE responses", 3, complex) / ngspice.vector(ctle_reference, "CTLE responses",
                                                                                     3, complex)
        gain.append(level_at(frequency, post * ratio, REFERENCE_HZ))
        pole.append(bandwidth(frequency, post * ratio))
        load.append(level_at(frequency, ratio, REFERENCE_HZ))
        delay.append(excess_delay(frequency, post * ratio, pole[-1]))
    if np.any(np.diff(gain) <= 0):
        raise CharacterisationError(f"the post-amplifier's gains {np.round(gain, 3)} do not rise with the state: are "
                                    "coarse0 and coarse1 swapped?")
    return gain, pole, load, delay


def excess_delay(frequency, h, pole_hz, top=DELAY_TOP_HZ):
    """Delay of h beyond the one pole at pole_hz that the model gives it, from the phase of their ratio below top:
    the least-squares slope of the phase against angular frequency, through the origin."""
    frequency = ngspice.vector(frequency, "frequencies", 3)
    h = ngspice.vector(h, "response", 3, complex)
    if frequency.size != h.size:
        raise CharacterisationError("a response needs one value at each frequency")
    if not np.isfinite(pole_hz) or pole_hz <= 0:
        raise CharacterisationError(f"a pole at {pole_hz} Hz is not a positive frequency")
    band = frequency <= top
    if np.count_nonzero(band) < 3 or frequency[0] >= top / 4:
        raise CharacterisationError(f"the response has too few points below {top:g} Hz for its delay")
    omega = 2 * np.pi * frequency[band]
    phase = np.unwrap(np.angle(h[band] * (1 + 1j * frequency[band] / pole_hz)))
    return float(-np.dot(phase, omega) / np.dot(omega, omega))


def scaled_input(inputs, outputs, factor):
    """A static curve's outputs at factor times each input: linear between the samples, and along the end segments
    beyond them, where a factor above 1 reaches."""
    inputs = ngspice.vector(inputs, "curve inputs", 2)
    outputs = ngspice.vector(outputs, "curve outputs", 2)
    if inputs.size != outputs.size or np.any(np.diff(inputs) <= 0):
        raise CharacterisationError("a curve needs rising inputs and one output for each")
    if not np.isfinite(factor) or factor <= 0:
        raise CharacterisationError(f"an input scale of {factor} is not a positive number")
    wanted = factor * inputs
    found = np.interp(wanted, inputs, outputs)
    below, above = wanted < inputs[0], wanted > inputs[-1]
    found[below] = outputs[0] + (wanted[below] - inputs[0]) * (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    found[above] = outputs[-1] + (wanted[above] - inputs[-1]) * (outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2])
    return found


def read_complex(path, columns):
    frequency, table = ngspice.read_table(path, 2 * columns)
    return frequency, [table[:, 2 * k] + 1j * table[:, 2 * k + 1] for k in range(columns)]


def level_at(frequency, h, at):
    """|h| at one frequency, interpolated on a log axis."""
    frequency, magnitude = ngspice.magnitude_response(frequency, np.abs(h))
    if not frequency[0] <= at <= frequency[-1]:
        raise CharacterisationError(f"{at:g} Hz lies outside the sweep")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(magnitude)))


def coupling_tau(frequency, h, top=TAU_TOP_HZ):
    """Time constant of a one-pole high-pass fitted to h below top: 1/h = a + b/(j w), tau = a/b."""
    if np.iscomplexobj(frequency):
        raise CharacterisationError("the frequencies are complex: are the arguments swapped?")
    frequency = ngspice.vector(frequency, "frequencies", 3)
    h = ngspice.vector(h, "responses", 3, complex)
    if frequency.size != h.size:
        raise CharacterisationError("frequencies and responses differ in count")
    inside = (frequency > 0) & (frequency <= top)
    if np.count_nonzero(inside) < 3:
        raise CharacterisationError("the sweep holds fewer than three points below the fit's top")
    if np.any(h[inside] == 0):
        raise CharacterisationError("the response is zero at some frequency")
    omega = 2 * np.pi * frequency[inside]
    inverse = 1 / h[inside]
    weight = np.abs(h[inside])
    matrix = np.stack([np.ones(omega.size), 1 / (1j * omega)], axis=1) * weight[:, None]
    (a, b), *_ = np.linalg.lstsq(matrix, inverse * weight, rcond=None)
    tau = (a / b).real
    if not np.isfinite(tau) or tau <= 0 or abs((a / b).imag) > 0.05 * abs(tau):
        raise CharacterisationError("the low-frequency response is not a one-pole high-pass")
    return float(tau)


def high_pass(frequency, tau):
    omega = 2j * np.pi * np.asarray(frequency, float)
    return omega * tau / (1 + omega * tau)


def pulse_from_response(frequency, h, dc, ui=UI, edge=EDGE, dt=PULSE_DT, length=PULSE_LENGTH, height=2.0):
    """Response to a one-UI pulse of the given open-circuit height with linear edges (10 to 90% in edge), rising from
    t = 0, from a response h on a uniform grid that starts one step above 0 Hz, with dc at 0 Hz; (dt, samples)."""
    frequency = ngspice.vector(frequency, "frequencies", 3)
    h = ngspice.vector(h, "responses", 3, complex)
    step = frequency[0]
    if frequency.size != h.size or step <= 0 or np.any(np.abs(np.diff(frequency) - step) > 1e-6 * step):
        raise CharacterisationError("the response needs a uniform grid from one step above 0 Hz")
    if not np.isfinite(dc):
        raise CharacterisationError("the dc value is not finite")
    if length > 1 / step or 1 / dt < 2 * frequency[-1]:
        raise CharacterisationError("the grid is too coarse for the pulse asked for")
    grid = np.concatenate(([0.0], frequency))
    spectrum = np.concatenate(([dc], h))
    ramp = edge / 0.8
    omega = 2 * np.pi * grid
    with np.errstate(invalid="ignore", divide="ignore"):
        shape = np.where(grid > 0, (1 - np.exp(-1j * omega * ui)) / (1j * omega), ui)
    shape = shape * np.sinc(grid * ramp) * np.exp(-1j * omega * ramp / 2)
    count = int(round(1 / (step * dt)))
    values = np.fft.irfft(spectrum * shape * height, n=count) * count * step
    return dt, values[:int(round(length / dt))]


def largest_swing(dt, pulse, outer, ui=UI):
    """Largest |v| that PAM4 of outer level outer can reach through a pulse response: the worst sum of |taps|."""
    pulse = ngspice.vector(pulse, "pulse", 2)
    steps = int(round(ui / dt))
    if steps < 1 or abs(steps * dt - ui) > 1e-3 * ui:
        raise CharacterisationError("the pulse's step does not divide the UI")
    padded = np.concatenate((pulse, np.zeros((-pulse.size) % steps)))
    return float(outer * np.abs(padded.reshape(-1, steps)).sum(axis=0).max())


def bandwidth(frequency, h, reference=REFERENCE_HZ):
    return float(vga_bench.bandwidth(frequency, np.abs(h), reference))


def one_zero_two_poles(frequency, dc, zero, pole1, pole2):
    s = 2j * np.pi * np.asarray(frequency, float)
    return dc * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def _shape_db(frequency, logs):
    zero, pole1, pole2 = 10.0 ** np.asarray(logs)
    return 20 * np.log10(np.abs(one_zero_two_poles(frequency, 1.0, zero, pole1, pole2)))


def fit_ctle(frequency, h, top=FIT_TOP_HZ):
    """dc, zero, pole1 and pole2 (Hz, pole1 <= pole2) of H = dc (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) fitted to |h|
    in dB up to top, and the largest magnitude error of the fit there in dB. A grid search is polished by
    Levenberg-Marquardt on the logarithms of the frequencies; dc follows in closed form."""
    frequency, magnitude = ngspice.magnitude_response(frequency, np.abs(h))
    inside = frequency <= top
    if np.count_nonzero(inside) < 6:
        raise CharacterisationError("the fit needs at least six points below its top")
    frequency, measured = frequency[inside], 20 * np.log10(magnitude[inside])
    low, high = np.log10(frequency[0]) - 1, np.log10(frequency[-1]) + 1.5

    def residual(logs):
        shape = _shape_db(frequency, logs)
        return shape - measured + np.mean(measured - shape)

    axis = np.linspace(low, high, 26)
    corner = 20 * np.log10(np.abs(1 + 1j * frequency[None, :] / 10 ** axis[:, None]))
    shapes = corner[:, None, None, :] - corner[None, :, None, :] - corner[None, None, :, :]
    errors = shapes - measured
    costs = np.sum((errors - errors.mean(axis=-1, keepdims=True)) ** 2, axis=-1)
    costs[:, axis[:, None] > axis[None, :]] = np.inf
    best = np.unravel_index(np.argmin(costs), costs.shape)
    logs, cost, damping = axis[list(best)], float(costs[best]), 1e-3
    for _ in range(200):
        base = residual(logs)
        jacobian = np.stack([(residual(logs + np.eye(3)[k] * 1e-6) - base) / 1e-6 for k in range(3)], axis=1)
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ base)
        trial = np.clip(logs + step, low - 1, high + 1)
        trial_cost = float(np.sum(residual(trial) ** 2))
        if trial_cost < cost:
            done = cost - trial_cost < 1e-14 * max(cost, 1e-30)
            logs, cost, damping = trial, trial_cost, damping / 3
            if done:
                break
        else:
            damping *= 4
            if damping > 1e8:
                break
    zero, pole1, pole2 = 10.0 ** logs
    pole1, pole2 = sorted((pole1, pole2))
    shape = _shape_db(frequency, np.log10([zero, pole1, pole2]))
    dc = 10 ** (np.mean(measured - shape) / 20)
    error = float(np.abs(shape + 20 * np.log10(dc) - measured).max())
    return float(dc), float(zero), float(pole1), float(pole2), error


def channel_pulse(channel, coupling):
    """Pulse response at the VGA pins without the coupling high-pass, which is divided out of the uniform sweep; its
    value at 1 MHz stands in for dc."""
    low, (low_h,) = coupling
    tau = coupling_tau(low, low_h)
    frequency, (h,) = channel
    h = h / high_pass(frequency, tau)
    middle = int(np.argmin(np.abs(low - TAU_TOP_HZ)))
    dc = (low_h[middle] / high_pass(low[middle], tau)).real
    dt, pulse = pulse_from_response(frequency, h, dc)
    return tau, dt, pulse


def enabled_fins(netlist=None):
    """Input fins of the VGA's always-on cell plus its enabled code cells, for each code 0 to 15, read off one side."""
    text = netlist if netlist is not None else (ngspice.ANALOG / "vga.sp").read_text()
    always = re.search(r"(?im)^xonp\s.*\bfins\s*=\s*(\d+)", text)
    cells = {int(i): int(f) for i, f in re.findall(r"(?im)^xcp(\d+)\s.*\bfins\s*=\s*(\d+)", text)}
    if always is None or sorted(cells) != list(range(CODES - 1)):
        raise CharacterisationError("the VGA netlist does not hold xonp and xcp0 to xcp14 with their fins")
    return np.cumsum([int(always.group(1))] + [cells[i] for i in range(CODES - 1)]).astype(float)


def by_fins(fins, measured):
    """Values at every code, linear in the enabled input fins between the codes measured ({code: value or array}).
    The cells are fin multiples of one drawing, so gain, pole and curve move with the fins that are on."""
    fins = ngspice.vector(fins, "fins", 2)
    codes = sorted(measured)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != fins.size - 1:
        raise CharacterisationError("the measured codes must include the first and the last")
    if np.any(np.diff(fins) <= 0):
        raise CharacterisationError("the fins must rise with the code")
    found = []
    for code in range(fins.size):
        right = next(c for c in codes if c >= code)
        left = max(c for c in codes if c <= code)
        if left == right:
            found.append(np.asarray(measured[code], float))
            continue
        weight = (fins[code] - fins[left]) / (fins[right] - fins[left])
        found.append((1 - weight) * np.asarray(measured[left], float) + weight * np.asarray(measured[right], float))
    return found


def integrated_noise(frequency, density):
    """rms of an output noise density (V/sqrt(Hz)) over the sweep, trapezoidal in the power density."""
    frequency = ngspice.vector(frequency, "frequencies", 2)
    density = ngspice.vector(density, "densities", 2)
    if frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise CharacterisationError("the noise needs rising frequencies and one density for each")
    if np.any(density < 0):
        raise CharacterisationError("a noise density is negative")
    if not np.any(density > 0):
        raise CharacterisationError("the noise density is zero everywhere: the output nodes may not exist")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


# noise at a setting

def setting_noise_deck(point, setting, solution):
    """.noise with a summary at one setting, then the gain from the pads to the slicer inputs over the same sweep. The
    ac may follow the noise in one run, while a noise after alter or ac stops ngspice 45 (see noise_deck)."""
    code, coarse, boost = checked_setting(setting)
    name = f"noise_{code}_{coarse}_{boost}"
    lines = front_lines(point, code, coarse, name, boost) + nodesets(solution)
    lines += [".control", NOISE_SUMMARY, "setplot noise1", f"wrdata {name}_density.txt onoise_spectrum",
              "setplot noise2", "print all", GAIN_SWEEP, "let gain = (v(sp) - v(sn)) / (v(padp) - v(padn))",
              f"wrdata {name}_gain.txt real(gain) imag(gain)", ".endc"]
    return name, "\n".join(lines)


def checked_setting(setting):
    try:
        code, coarse, boost = (int(setting[key]) for key in ("code", "coarse", "boost"))
    except (KeyError, TypeError, ValueError):
        raise CharacterisationError(f"a setting needs a code, a coarse state and a boost, not {setting!r}") from None
    if code not in range(CODES) or coarse not in range(COARSE) or boost not in range(BOOSTS):
        raise CharacterisationError(f"the setting {code}, {coarse}, {boost} lies outside the front end's controls")
    return code, coarse, boost


def block_of(device):
    """The block that a device of the front end's deck belongs to, from its top instance."""
    parts = device.split(".")
    if len(parts) == 1:
        top = parts[0]
    elif len(parts) >= 3 and len(parts[0]) == 1:
        top = parts[1]
    else:
        raise CharacterisationError(f"the noise summary names a device '{device}' that is not in a known form")
    if re.fullmatch(r"xs(\d+)", top) and int(top[2:]) < SLICERS:
        return "slicers"
    return NOISE_BLOCKS.get(top, "other")


def noise_shares(text, tolerance=SHARE_TOLERANCE):
    """(onoise_total in V rms, {block: share of the integrated noise power}) from `print all` in the noise2 plot.
    Each generator's entry is squared and summed by block. The entries of whole devices are not sums of their
    generators, so they are left out, and the generators must add up to onoise_total within the tolerance."""
    total, power = None, dict.fromkeys(NOISE_BLOCK_NAMES, 0.0)
    generators = 0
    for line in text.splitlines():
        if not line.lstrip().startswith("onoise_total"):
            continue
        match = NOISE_ENTRY.match(line)
        if match is None:
            raise CharacterisationError(f"the noise summary holds a garbled line '{line.strip()}'")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise CharacterisationError(f"the noise summary gives {name} as '{value}'") from None
        if not np.isfinite(value) or value < 0:
            raise CharacterisationError(f"the noise summary gives {name} as {value}")
        if name == "onoise_total":
            if total is not None:
                raise CharacterisationError("the noise summary gives onoise_total twice")
            total = value
            continue
        generator = NOISE_GENERATOR.fullmatch(name[len("onoise_total_"):])
        if generator is None:
            continue
        power[block_of(generator.group(1))] += value ** 2
        generators += 1
    if total is None or total <= 0:
        raise CharacterisationError("the noise summary holds no onoise_total above zero")
    if generators == 0:
        raise CharacterisationError("the noise summary holds no generator entries")
    summed = sum(power.values())
    if abs(np.sqrt(summed) / total - 1) > tolerance:
        raise CharacterisationError(f"the generators add up to {np.sqrt(summed) * 1e3:.3f} mV rms against an "
                                    f"onoise_total of {total * 1e3:.3f} mV")
    return total, {block: value / summed for block, value in power.items()}


def input_referred(frequency, density, gain_frequency, gain):
    """Output noise density over |gain| at each noise frequency, the gain interpolated on a log axis."""
    frequency = ngspice.vector(frequency, "noise frequencies", 2)
    density = ngspice.vector(density, "noise densities", 2)
    gain_frequency, magnitude = ngspice.magnitude_response(gain_frequency, np.abs(ngspice.vector(gain, "gains", 3,
                                                                                                   complex)))
    if frequency.size != density.size or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise CharacterisationError("the noise needs rising positive frequencies and one density for each")
    if frequency[0] < gain_frequency[0] * (1 - 1e-3) or frequency[-1] > gain_frequency[-1] * (1 + 1e-3):
        raise CharacterisationError("the gain's sweep does not cover the noise's")
    at = np.clip(np.log10(frequency), np.log10(gain_frequency[0]), np.log10(gain_frequency[-1]))
    return density / 10 ** np.interp(at, np.log10(gain_frequency), np.log10(magnitude))


def density_at(frequency, density, at):
    """A noise density at one frequency, interpolated on log axes."""
    frequency = ngspice.vector(frequency, "noise frequencies", 2)
    density = ngspice.vector(density, "noise densities", 2)
    if frequency.size != density.size or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise CharacterisationError("the noise needs rising positive frequencies and one density for each")
    if np.any(density <= 0):
        raise CharacterisationError("a noise density is not above zero")
    if not frequency[0] <= at <= frequency[-1]:
        raise CharacterisationError(f"{at:g} Hz lies outside the noise sweep")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density)))


def band_noise(frequency, density, low, high):
    """rms of a noise density from low to high, with the density at the band's ends interpolated on log axes."""
    if not 0 < low < high:
        raise CharacterisationError(f"the band {low:g} to {high:g} Hz is empty")
    ends = [density_at(frequency, density, edge) for edge in (low, high)]
    inside = (frequency > low) & (frequency < high)
    return integrated_noise(np.concatenate(([low], frequency[inside], [high])),
                            np.concatenate(([ends[0]], density[inside], [ends[1]])))


def noise_at(point, folder, setting):
    """The front end's noise at one setting (code, coarse, boost), from that setting's own operating point: the
    density at the slicer inputs and its rms, each block's share, and the noise referred to the pads."""
    code, coarse, boost = checked_setting(setting)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    solution = operating_point(point, folder, code, coarse)
    name, deck = setting_noise_deck(point, setting, solution)
    text = ngspice.run(deck, folder, name)
    frequency, density = ngspice.read_table(folder / f"{name}_density.txt", 1)
    density = density[:, 0]
    gain_frequency, (gain,) = read_complex(folder / f"{name}_gain.txt", 1)
    total, shares = noise_shares(text)
    referred = input_referred(frequency, density, gain_frequency, gain)
    return {"setting": {"code": code, "coarse": coarse, "boost": boost},
            "frequency_hz": frequency, "density_v": density, "rms_v": integrated_noise(frequency, density),
            "onoise_total_v": total, "shares": shares, "input_density_v": referred,
            "input_spot_v": density_at(frequency, referred, INPUT_SPOT_HZ),
            "input_band_rms_v": band_noise(frequency, referred, *INPUT_BAND_HZ),
            "source": (f"ngspice .noise of the front end at VGA code {code}, post-amplifier state {coarse}, boost "
                       f"{boost} from its own operating point, output density integrated from 1 MHz to 40 GHz, "
                       "without the slicers' own noise")}


# static curves

def chain_lines(point, cut, code=SETTING["code"], coarse=SETTING["coarse"]):
    """Supply, reference, VGA, CTLE and post-amplifier as in the lane, with the stage named by cut fed from b-sources
    at the common mode of the stage before it (its own inputs are gates)."""
    codes = " ".join("supply" if i < code else "0" for i in range(15))
    lines = [f"* grips chain for the {cut} curve at {point['name']}", ngspice.header(point), ngspice.cells(),
             ".option rshunt=1e9", "vdd supply 0 {vdd}", "iref supply ibias 10u",
             "xldo supply 0 ildo vddr vga_ldo", "xbias supply 0 ibias ildo iref bias"]
    vga_in = ("vinp", "vinn") if cut == "vga" else ("vbias", "vbias")
    ctle_in = ("cinp", "cinn") if cut == "ctle" else ("vgap", "vgan")
    post_in = ("pinp", "pinn") if cut == "postamp" else ("ctp", "ctn")
    lines += [f"xvga {vga_in[0]} {vga_in[1]} vgap vgan {codes} 0 vbias vddr 0 vga",
              f"xctle {ctle_in[0]} {ctle_in[1]} ctp ctn 0 0 0 vddr 0 ctle",
              f"xpost {post_in[0]} {post_in[1]} sp sn {coarse_nodes(coarse)} vddr 0 postamp"]
    # the thirteen slicers are left out: at dc their inputs are gates, whose leakage is nothing against the
    # post-amplifier's output, and they would double the cost of each operating point
    centre = {"vga": "v(vbias)", "ctle": "(v(vgap) + v(vgan)) / 2", "postamp": "(v(ctp) + v(ctn)) / 2"}[cut]
    positive, negative = {"vga": ("vinp", "vinn"), "ctle": ("cinp", "cinn"), "postamp": ("pinp", "pinn")}[cut]
    lines += [f"b{positive} {positive} 0 v = {centre} + v(difference) / 2",
              f"b{negative} {negative} 0 v = {centre} - v(difference) / 2", "vdifference difference 0 0"]
    return lines


def curve_deck(point, cut, span, code=SETTING["code"], coarse=SETTING["coarse"]):
    """A dc sweep of the stage's differential input. Every setting gets its own deck, because a sweep that steps a
    control fails to converge at each step on these blocks and falls back to gmin stepping."""
    step = 2 * span / (CURVE_POINTS - 1)
    output = {"vga": "v(vgap) - v(vgan)", "ctle": "v(ctp) - v(ctn)", "postamp": "v(sp) - v(sn)"}[cut]
    name = f"curve_{cut}_{code}_{coarse}"
    lines = chain_lines(point, cut, code, coarse)
    lines += [".control", f"dc vdifference {-span:.6g} {span + step / 4:.6g} {step:.6g}", f"let out = {output}",
              f"wrdata {name}.txt out", ".endc"]
    return name, "\n".join(lines)


def read_curve(path, span):
    inputs, table = ngspice.read_table(path, 1)
    if inputs.size != CURVE_POINTS or abs(inputs[0] + span) > 1e-6 or abs(inputs[-1] - span) > 1e-6:
        raise ngspice.SimulationError(f"{path} does not hold the {CURVE_POINTS} points from {-span} to {span} V")
    return inputs, table[:, 0]


def run_curves(point, folder, runs, span):
    """{(cut, code, state): (inputs, outputs)} of the runs, all over the same span."""
    decks = [curve_deck(point, cut, span, code, coarse) for cut, code, coarse in runs]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda deck: ngspice.run(deck[1], folder, deck[0]), decks))
    return {run: read_curve(folder / f"{name}.txt", span) for run, (name, _) in zip(runs, decks)}


def span_for(swing, least):
    """A curve's half span: 1.5 times the largest swing its stage sees, rounded up to 10 mV."""
    if not np.isfinite(swing) or swing <= 0:
        raise CharacterisationError(f"a stage's largest swing is {swing}")
    return max(least, float(np.ceil(swing * CURVE_MARGIN / 0.01) * 0.01))


def peaking(fits, top=FIT_TOP_HZ):
    """Largest |H| over dc of the fitted CTLE responses, up to top."""
    grid = np.logspace(6, np.log10(top), 300)
    return float(max(np.abs(one_zero_two_poles(grid, 1.0, *fit[1:4])).max() for fit in fits))


def static_curves(point, folder, swing_in, fits):
    """Static curves of the VGA at VGA_CURVE_CODES, the CTLE and the post-amplifier in each of its states, stage by
    stage: each curve spans 1.5 times the largest swing of its input at LAUNCHED, which the curves before it give. The
    VGA at code 15 sets the CTLE's, and the CTLE's curve with the most peaking of any boost the post-amplifier's."""
    spans, curves, state = {}, {}, SETTING["coarse"]
    spans["vga"] = span_for(swing_in, MINIMUM_SPAN)
    curves |= run_curves(point, folder, [("vga", code, state) for code in VGA_CURVE_CODES], spans["vga"])
    inputs, outputs = curves["vga", VGA_CURVE_CODES[-1], state]
    swing = {"vga": swing_in, "ctle": float(np.abs(outputs[np.abs(inputs) <= swing_in * (1 + 1e-9)]).max())}
    spans["ctle"] = span_for(swing["ctle"], MINIMUM_SPAN)
    curves |= run_curves(point, folder, [("ctle", SETTING["code"], state)], spans["ctle"])
    inputs, outputs = curves["ctle", SETTING["code"], state]
    swing["postamp"] = float(np.abs(outputs[np.abs(inputs) <= swing["ctle"] * (1 + 1e-9)]).max()) * peaking(fits)
    spans["postamp"] = span_for(swing["postamp"], MINIMUM_SPAN)
    curves |= run_curves(point, folder, [("postamp", SETTING["code"], coarse) for coarse in range(COARSE)],
                         spans["postamp"])
    return curves, swing


def slope_at_zero(inputs, outputs):
    """Slope of a static curve at zero input, from the two samples either side of it."""
    inputs = ngspice.vector(inputs, "curve inputs", 2)
    outputs = ngspice.vector(outputs, "curve outputs", 2)
    if inputs.size != outputs.size or np.any(np.diff(inputs) <= 0):
        raise CharacterisationError("a curve needs rising inputs and one output for each")
    if not inputs[0] < 0 < inputs[-1]:
        raise CharacterisationError("the curve does not span zero input")
    right = int(np.searchsorted(inputs, 0.0, side="right"))
    left = right - 1 if inputs[right - 1] < 0 or right == 1 else right - 2
    if inputs[right - 1] == 0:
        left, right = right - 2, right
    return float((outputs[right] - outputs[left]) / (inputs[right] - inputs[left]))


def input_offset(inputs, outputs):
    """Input that gives zero output, found on the curve: the systematic offset referred to the input, sign as added."""
    inputs = ngspice.vector(inputs, "curve inputs", 2)
    outputs = ngspice.vector(outputs, "curve outputs", 2)
    if inputs.size != outputs.size or np.any(np.diff(inputs) <= 0):
        raise CharacterisationError("a curve needs rising inputs and one output for each")
    crossing = np.nonzero(np.diff(np.sign(outputs)) != 0)[0]
    if crossing.size != 1 or np.any(np.diff(outputs) <= 0):
        raise CharacterisationError("the curve does not rise through zero output exactly once")
    k = crossing[0]
    at = inputs[k] - outputs[k] * (inputs[k + 1] - inputs[k]) / (outputs[k + 1] - outputs[k])
    return float(-at)


# slicer

def slicer_windows(codes, lsb=SLICER_LSB, window=SLICER_WINDOW):
    """Bisection windows (centres, half widths) about the nominal threshold of each code."""
    codes = np.asarray(codes, dtype=float)
    centres = codes * lsb
    spread = np.where(np.abs(codes) > SLICER_ENDS, SLICER_END_SPREAD, SLICER_SPREAD)
    return centres, window + spread * np.abs(centres)


def bisect(decide, low, high, steps, widenings=SLICER_WIDENINGS):
    """Thresholds where decide turns from 0 (at low) to 1 (at high), halving slicer k's window steps[k] times. Each
    round asks decide(indices, points) only for the slicers with halvings left. A threshold that never left its window
    (or lies within its last halving of an edge) is searched again in the window stretched by twice its width beyond
    that edge, at most widenings times, so that a DAC far from its nominal step is still measured; one that is still
    outside fails."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    steps = np.asarray(steps, dtype=int)
    if low.shape != high.shape or low.shape != steps.shape or low.ndim != 1 or np.any(high <= low) or np.any(steps < 1):
        raise CharacterisationError("bisection needs windows with high above low and at least one halving each")
    found = np.full(low.size, np.nan)
    unresolved = np.arange(low.size)
    for _ in range(widenings + 1):
        bottom, top = low[unresolved].copy(), high[unresolved].copy()
        lower, upper = bottom.copy(), top.copy()
        for round_ in range(steps[unresolved].max()):
            active = np.nonzero(steps[unresolved] > round_)[0]
            middle = (lower[active] + upper[active]) / 2
            answer = np.asarray(decide(unresolved[active], middle))
            if answer.shape != middle.shape or not np.all((answer == 0) | (answer == 1)):
                raise CharacterisationError(f"decide returned {answer!r}, not {middle.size} decisions of 0 or 1")
            upper[active] = np.where(answer == 1, middle, upper[active])
            lower[active] = np.where(answer == 1, lower[active], middle)
        under, over = lower == bottom, upper == top
        inside = ~(under | over)
        found[unresolved[inside]] = (lower[inside] + upper[inside]) / 2
        width = top - bottom
        low[unresolved], high[unresolved] = np.where(under, bottom - 2 * width, bottom), np.where(under, top, top + 2 * width)
        unresolved = unresolved[~inside]
        if unresolved.size == 0:
            return found
    raise CharacterisationError(f"no change of decision inside the widened windows of slicers {unresolved}")


def clock_to_q_times(time, phase, rising, falling, after, vdd):
    """(rise, fall): from the phase's first rising 50% point after `after` to the 50% points of a q that rises and a
    q that falls after it; each must have held the other level at the edge and moved within half a period."""
    edge = slicer_bench.crossing(time, phase, vdd / 2, True, after)
    held = np.interp(edge, time, rising), np.interp(edge, time, falling)
    if not (held[0] < vdd / 2 < held[1]):
        raise CharacterisationError("the slicers did not hold opposite levels before the measured evaluation")
    rise = slicer_bench.crossing(time, rising, vdd / 2, True, edge) - edge
    fall = slicer_bench.crossing(time, falling, vdd / 2, False, edge) - edge
    if max(rise, fall) > slicer_bench.PERIOD / 2:
        raise CharacterisationError("q did not follow the evaluation within half a period")
    return float(rise), float(fall)


def clock_to_q(bench):
    """Clock to q with the slicer bench's +-10 mV input about the code-0 threshold, in one run of two evaluations:
    two slicers take opposite inputs that swap between them, so one rises and one falls at the second."""
    edges = slicer_bench.LEAD + slicer_bench.PERIOD * np.arange(2)
    change = edges[1] - slicer_bench.PERIOD / 2 + slicer_bench.EDGE
    step = slicer_bench.CLOCK_TO_Q_INPUT

    def source(first, second):
        zero = bench.zero
        return [(0.0, zero + first), (change, zero + first), (change + slicer_bench.EDGE, zero + second)]

    rows = [(source(-step, step), 0, "slicer", "thdac", "vdd"), (source(step, -step), 0, "slicer", "thdac", "vdd")]
    edges, time, wave = bench.simulate(rows, 2, ["v(q0)", "v(q1)", "v(ph)"], tmax=slicer_bench.STEP)
    return clock_to_q_times(time, wave["v(ph)"], wave["v(q0)"], wave["v(q1)"], edges[1] - slicer_bench.PERIOD / 4,
                            bench.vdd)


def rising_thresholds(decide, thresholds, rounds=REFINE_ROUNDS):
    """Thresholds that rise with the code. Neighbours that do not, as where a DAC runs out of headroom and its
    coarsely measured end falls level with the next code, are measured again in windows about their first values;
    a pair still out of order after rounds such passes fails."""
    thresholds = np.array(thresholds, dtype=float)
    for _ in range(rounds):
        flat = np.nonzero(np.diff(thresholds) <= 0)[0]
        if flat.size == 0:
            return thresholds
        chosen = np.unique(np.concatenate((flat, flat + 1)))
        reach = np.zeros(thresholds.size)
        for k in flat:
            reach[[k, k + 1]] = np.maximum(reach[[k, k + 1]], thresholds[k] - thresholds[k + 1] + REFINE_MARGIN)
        found = bisect(lambda active, points: decide(chosen[active], points), thresholds[chosen] - reach[chosen],
                       thresholds[chosen] + reach[chosen], np.full(chosen.size, REFINE_STEPS))
        thresholds[chosen] = found
    if np.any(np.diff(thresholds) <= 0):
        raise CharacterisationError(f"the slicer thresholds {np.round(thresholds * 1e3, 2)} mV do not rise with code")
    return thresholds


def slicer_figures(point, folder):
    place = folder / "slicer"
    place.mkdir(exist_ok=True)
    bench = slicer_bench.Bench(point, place)
    bench.operating_point()
    centres, halves = slicer_windows(SLICER_CODES)

    def decide(active, points):
        return bench.decide(points, [SLICER_CODES[k] for k in active], [("slicer", "thdac")] * len(active), pad=False)

    # the codes share the dacs' reference, and one searched apart from the others moves by a few tenths of a
    # millivolt, so all are searched together
    thresholds = rising_thresholds(decide, bisect(decide, centres - halves, centres + halves, SLICER_STEPS))
    bench.zero = float(thresholds[SLICER_CODES.index(0)])
    rising, falling = bench.sample_delay(DELAY_WINDOW, DELAY_STEPS, DELAY_HALVINGS)
    rise, fall = clock_to_q(bench)
    noise, gain, capacitance, _ = sampler.slicer_noise(bench)
    return {"codes": [int(code) for code in SLICER_CODES], "threshold_v": [float(v) for v in thresholds],
            "sample_delay_s": float((rising + falling) / 2), "clk_to_q_s": float(max(rise, fall)),
            "noise_rms_v": float(noise),
            "noise_source": (f"kT/C of the integration nodes ({capacitance * 1e15:.2f} fF each) referred to the input "
                             f"through the pair's gain ({gain:.2f}) at the latch's take-over, from one evaluation "
                             "at +-5 mV; the pair's own drain noise over the integration is not in it"),
            "runs": bench.runs}


# whole

def front_end(point, folder, spent=None):
    """The characterisation of the lane's front end at one corner, without the slicers: channel, termination, VGA,
    CTLE, post-amplifier and the noise at their inputs."""
    spent = {} if spent is None else spent
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    began = cpu()
    responses, channel, coupling, (noise_frequency, noise_density) = small_signal(point, folder)
    tau, dt, pulse = channel_pulse(channel, coupling)
    noise_rms = integrated_noise(noise_frequency, noise_density)
    spent["small_signal"] = cpu() - began

    fins = enabled_fins()
    vga_pole, ctle_fit = {}, [None] * BOOSTS
    for (code, coarse, boost), (frequency, (vga, ctle, _)) in sorted(responses.items()):
        if boost == 0 and code not in vga_pole:
            vga_pole[code] = bandwidth(frequency, vga)
        if code == SETTING["code"]:
            open_frequency, (vga_open, _, _) = responses[code, coarse, 0]
            ctle_fit[boost] = fit_ctle(frequency, ngspice.referred_to_open_vga(frequency, ctle, vga, open_frequency,
                                                                                  vga_open))
    post_gain, post_pole, ctle_load, post_delay = postamp_by_state(responses)

    began = cpu()
    curves, reach = static_curves(point, folder, largest_swing(dt, pulse, LAUNCHED / 2), ctle_fit)
    spent["static_curves"] = cpu() - began
    state = SETTING["coarse"]
    vga_in = curves["vga", VGA_CURVE_CODES[0], state][0]
    vga_out = by_fins(fins, {code: curves["vga", code, state][1] for code in VGA_CURVE_CODES})
    vga_gain = by_fins(fins, {code: slope_at_zero(*curves["vga", code, state]) for code in VGA_CURVE_CODES})
    ctle_in, ctle_out = curves["ctle", SETTING["code"], state]
    post_in = curves["postamp", SETTING["code"], 0][0]
    post_out = [scaled_input(post_in, curves["postamp", SETTING["code"], coarse][1], ctle_load[coarse])
                for coarse in range(COARSE)]

    return {
        "generated_by": "benches/characterise.py",
        "corner": point["name"], "process": point["process"], "vdd": point["vdd"], "temp": point["temp"],
        "rscale": point["rscale"], "cscale": point["cscale"], "wscale": point["wscale"], "lossdb": point["lossdb"],
        "ui_s": UI,
        "channel": {"dt_s": dt, "pulse_v": [float(v) for v in pulse]},
        "term": {"tau_s": tau},
        "vga": {"gain": [float(g) for g in vga_gain], "pole_hz": [float(p) for p in by_fins(fins, vga_pole)],
                "curve_in_v": [float(v) for v in vga_in], "curve_out_v": [[float(v) for v in out] for out in vga_out],
                "offset_v": input_offset(vga_in, vga_out[SETTING["code"]]),
                "measured_codes": {"pole": sorted(vga_pole), "curve": list(VGA_CURVE_CODES)}},
        "ctle": {"dc_gain": [fit[0] for fit in ctle_fit], "zero_hz": [fit[1] for fit in ctle_fit],
                 "pole1_hz": [fit[2] for fit in ctle_fit], "pole2_hz": [fit[3] for fit in ctle_fit],
                 "fit_error_db": [fit[4] for fit in ctle_fit], "fit_top_hz": FIT_TOP_HZ,
                 "curve_in_v": [float(v) for v in ctle_in], "curve_out_v": [float(v) for v in ctle_out],
                 "offset_v": input_offset(ctle_in, ctle_out)},
        "postamp": {"gain": post_gain, "pole_hz": post_pole, "excess_delay_s": post_delay, "ctle_load_db": [float(20 * np.log10(k)) for k in ctle_load],
                    "curve_in_v": [float(v) for v in post_in],
                    "curve_out_v": [[float(v) for v in out] for out in post_out],
                    "offset_v": input_offset(post_in, post_out[state])},
        "noise": {"slicer_input_rms_v": noise_rms,
                  "source": ("ngspice .noise of the front end (package, rx_term, VGA, CTLE, post-amplifier and "
                             f"thirteen slicers, seven in evaluation) at VGA code {SETTING['code']}, post-amplifier "
                             f"state {SETTING['coarse']}, boost {SETTING['boost']}, output density integrated from "
                             "1 MHz to 40 GHz; the slicers' own noise is not in it")},
        "swing_v": reach,
        "notes": ["VGA gain, pole and curve between the measured codes are interpolated linearly in the enabled "
                  "input fins", f"offset_v is the systematic input offset read off the curve (code {SETTING['code']}, "
                  f"coarse state {state}) and is already in the curves", "the post-amplifier's lists hold its four "
                  "states in order, state = 2 coarse1 + coarse0", "the post-amplifier's gain, pole and curve in each "
                  f"state include the CTLE's change of gain under that state's load (ctle_load_db), against state "
                  f"{SETTING['coarse']}, where the CTLE is taken", "the lane deck has no mismatch"],
        "cpu_s": float(spent["small_signal"] + spent["static_curves"]),
    }


def slicer_part(point, folder, spent=None):
    """The slicers' part of the characterisation at one corner, which reads nothing of the channel."""
    spent = {} if spent is None else spent
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = cpu()
    found = slicer_figures(point, folder)
    spent["slicer"] = cpu() - began
    return found | {"cpu_s": spent["slicer"]}


def assemble(front, slicer):
    """The characterisation dict of the lane's blocks from its two parts."""
    slicer = dict(slicer)
    runs, cpu_s = slicer.pop("runs"), slicer.pop("cpu_s")
    return front | {"slicer": slicer, "slicer_runs": runs, "cpu_s": float(front["cpu_s"] + cpu_s)}


def characterise(point, folder, spent=None):
    """The characterisation dict of the lane's blocks at one corner."""
    spent = {} if spent is None else spent
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return assemble(front_end(point, folder, spent), slicer_part(point, folder, spent))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--json")
    parser.add_argument("--noise", metavar="CODE,STATE,BOOST", help="only the front end's noise at this setting")
    args = parser.parse_args(argv)
    point = ngspice.corner(args.corner)
    folder = ngspice.work_folder("characterise", point, args.dir)
    if args.noise:
        try:
            code, coarse, boost = (int(word) for word in args.noise.split(","))
        except ValueError:
            parser.error(f"--noise takes CODE,STATE,BOOST, not {args.noise}")
        found = noise_at(point, folder, {"code": code, "coarse": coarse, "boost": boost})
        print(f"note: {found['source']}")
        print(f"noise_mv = {found['rms_v'] * 1e3:.3f}")
        print(f"input_noise_1ghz_nv = {found['input_spot_v'] * 1e9:.2f}")
        print(f"input_noise_5ghz_uv = {found['input_band_rms_v'] * 1e6:.1f}")
        for block, share in found["shares"].items():
            print(f"noise_share_{block}_pct = {share * 100:.2f}")
        return 0
    spent = {}
    found = characterise(point, folder, spent)
    if args.json:
        found["generated_by"] = f"benches/characterise.py --corner {point['name']} --json {args.json}"
    text = json.dumps(found, indent=1)
    (folder / "characterisation.json").write_text(text)
    if args.json:
        pathlib.Path(args.json).write_text(text)
    for part, seconds in spent.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_characterise_s = {found['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as problem:
        print(f"characterise failed: {problem}", file=sys.stderr)
        sys.exit(1)
