import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pam4  # noqa: E402

UI = pam4.UI
STEPS_PER_UI = 4
CURVE_POINTS = 101
MAX_TAPS = 24
# the pulse is cut after the last UI that still holds a sample above this fraction of its peak
TAIL_FRACTION = 2e-3
EYE_STEP = 1e-12
EYE_SYMBOLS = 127
EYE_SETTLE = 24
CODES = 16
BOOSTS = 8
COARSE = 4
# steps of delay through the model's chain, one for each pole
LATENCY = 4


def _vector(value, what, count=None, least=2):
    array = np.asarray(value, dtype=float)
    if array.ndim != 1 or array.size < least or (count is not None and array.size != count):
        raise ValueError(f"{what} needs {count if count is not None else f'at least {least}'} values in one row")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds a value that is not finite")
    return array


def _positive(value, what):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive number")
    return value


def _curve(inputs, outputs, what):
    """A static curve on a uniform grid of CURVE_POINTS over the characterised span."""
    inputs = _vector(inputs, f"{what} curve_in_v", least=3)
    outputs = _vector(outputs, f"{what} curve_out_v", inputs.size)
    if np.any(np.diff(inputs) <= 0):
        raise ValueError(f"{what} curve_in_v must rise")
    if np.any(np.diff(outputs) <= 0):
        raise ValueError(f"{what} curve_out_v must rise with its input")
    if not inputs[0] < 0 < inputs[-1]:
        raise ValueError(f"{what} curve must span zero input")
    grid = np.linspace(inputs[0], inputs[-1], CURVE_POINTS)
    return grid, np.interp(grid, inputs, outputs)


def _slope(grid, values):
    return float(np.interp(0.0, grid[:-1] + np.diff(grid) / 2, np.diff(values) / np.diff(grid)))


def check(characterisation):
    """The characterisation, read into arrays and checked; raises ValueError on anything missing or garbled."""
    c = characterisation
    try:
        ui = _positive(c["ui_s"], "ui_s")
        if abs(ui - UI) > 1e-15:
            raise ValueError(f"ui_s is {ui}, the model runs at {UI}")
        found = {"corner": str(c.get("corner", "unknown")), "ui": ui}
        found["pulse_dt"] = _positive(c["channel"]["dt_s"], "channel dt_s")
        found["pulse"] = _vector(c["channel"]["pulse_v"], "channel pulse_v", least=8)
        found["tau"] = _positive(c["term"]["tau_s"], "term tau_s")

        vga = c["vga"]
        found["vga_pole"] = np.array([_positive(v, "vga pole_hz") for v in _vector(vga["pole_hz"], "vga pole_hz", CODES)])
        if len(vga["curve_out_v"]) != CODES:
            raise ValueError("vga curve_out_v needs one curve for each of the 16 codes")
        curves = [_curve(vga["curve_in_v"], out, f"vga code {code}") for code, out in enumerate(vga["curve_out_v"])]
        found["vga_grid"] = curves[0][0]
        found["vga_curve"] = np.array([values for _, values in curves])
        found["vga_offset"] = float(vga["offset_v"])

        ctle = c["ctle"]
        for key in ("dc_gain", "zero_hz", "pole1_hz", "pole2_hz"):
            found["ctle_" + key] = _vector(ctle[key], f"ctle {key}", BOOSTS)
            if np.any(found["ctle_" + key] <= 0):
                raise ValueError(f"ctle {key} must be positive")
        grid, values = _curve(ctle["curve_in_v"], ctle["curve_out_v"], "ctle")
        found["ctle_grid"] = grid
        found["ctle_curve"] = values / _slope(grid, values)
        found["ctle_offset"] = float(ctle["offset_v"])

        post = c["postamp"]
        found["post_pole"] = np.array([_positive(v, "postamp pole_hz") for v in _vector(post["pole_hz"], "postamp pole_hz", COARSE)])
        if len(post["curve_out_v"]) != COARSE:
            raise ValueError("postamp curve_out_v needs one curve for each of the 4 coarse states")
        curves = [_curve(post["curve_in_v"], out, f"postamp coarse state {k}")
                  for k, out in enumerate(post["curve_out_v"])]
        found["post_grid"] = curves[0][0]
        found["post_curve"] = np.array([values for _, values in curves])
        found["post_offset"] = float(post["offset_v"])
        delays = _vector(post["excess_delay_s"], "postamp excess_delay_s", COARSE)
        if np.any(np.abs(delays) > UI / 4):
            raise ValueError("postamp excess_delay_s must lie within a quarter UI")
        found["post_delay"] = float(delays.mean())

        slicer = c["slicer"]
        codes = _vector(slicer["codes"], "slicer codes")
        if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0) or codes[0] < -128 or codes[-1] > 127:
            raise ValueError("slicer codes must be rising integers within -128 to 127")
        found["slicer_codes"] = codes.astype(int)
        found["slicer_threshold"] = _vector(slicer["threshold_v"], "slicer threshold_v", codes.size)
        if np.any(np.diff(found["slicer_threshold"]) <= 0):
            raise ValueError("slicer threshold_v must rise with the code")
        found["sample_delay"] = _positive(slicer["sample_delay_s"], "slicer sample_delay_s")
        found["clk_to_q"] = _positive(slicer["clk_to_q_s"], "slicer clk_to_q_s")
        if found["clk_to_q"] <= 2 * UI / STEPS_PER_UI:
            raise ValueError("the slicer's clock-to-output must exceed two of the model's steps")
        found["noise_rms"] = float(c["noise"]["slicer_input_rms_v"])
    except KeyError as missing:
        raise ValueError(f"the characterisation lacks {missing}") from None
    except TypeError as garbled:
        raise ValueError(f"the characterisation is garbled: {garbled}") from None
    return found


def pulse_table(found, steps=STEPS_PER_UI):
    """p(k UI + j dt) for k taps and j steps, and the tail left out (largest left-out sample over the peak).
    The post-amplifier's delay beyond its pole, the mean over its states, delays the whole pulse, because a fixed
    delay passes through every stage of the chain unchanged."""
    dt = UI / steps
    pulse = found["pulse"]
    time = np.arange(pulse.size) * found["pulse_dt"] + found["post_delay"]
    peak = np.abs(pulse).max()
    if peak <= 0:
        raise ValueError("the channel pulse is zero")
    last = np.nonzero(np.abs(pulse) > TAIL_FRACTION * peak)[0][-1]
    taps = min(int(np.ceil(time[last] / UI)) + 1, MAX_TAPS)
    grid = np.arange(taps * steps) * dt
    table = np.interp(grid, time, pulse, left=0.0, right=0.0)
    beyond = np.abs(pulse[time >= taps * UI])
    return table.reshape(taps, steps), (beyond.max() / peak if beyond.size else 0.0)


def pole_coefficients(pole_hz, dt):
    """1 / (1 + s / wp) over one step, exact for an input that follows the Catmull-Rom cubic through its samples:
    (decay, weights of x[n-2], x[n-1], x[n], x[n+1]), as the model's stages step it."""
    h = 2 * np.pi * pole_hz * dt
    decay = np.exp(-h)
    m0 = 1 - decay
    m1 = 1 - m0 / h
    m2 = 1 - 2 * m1 / h
    m3 = 1 - 3 * m2 / h
    return decay, (-0.5 * m1 + m2 - 0.5 * m3, m0 - 2.5 * m2 + 1.5 * m3, 0.5 * m1 + 2 * m2 - 1.5 * m3,
                   -0.5 * m2 + 0.5 * m3)


def run_pole(x, pole_hz, dt):
    """The pole's output, one step late as in the model: y[n] is the response at step n - 1."""
    decay, weights = pole_coefficients(pole_hz, dt)
    padded = np.concatenate((np.zeros(3), np.asarray(x, float)))
    y = np.zeros(len(x))
    state = 0.0
    for n in range(len(x)):
        state = decay * state + np.dot(weights, padded[n:n + 4])
        y[n] = state
    return y


def run_ctle(x, found, boost, dt):
    """dc_gain (r + (1 - r) / (1 + s / wp1)) / (1 + s / wp2) with r = wp1 / wz, two steps late as in the model."""
    ratio = found["ctle_pole1_hz"][boost] / found["ctle_zero_hz"][boost]
    x = found["ctle_dc_gain"][boost] * np.asarray(x, float)
    middle = ratio * np.concatenate(([0.0], x[:-1])) + (1 - ratio) * run_pole(x, found["ctle_pole1_hz"][boost], dt)
    return run_pole(middle, found["ctle_pole2_hz"][boost], dt)


def cascade_pulse(found, boost, steps=STEPS_PER_UI, vga_code=8, coarse=0):
    """Pulse response of the linearised chain at the model's step, as the model computes it, with the chain's
    delay of LATENCY steps taken out as the model takes it out."""
    dt = UI / steps
    table, _ = pulse_table(found, steps)
    x = np.concatenate((table.ravel(), np.zeros(16 * steps)))
    x = _slope(found["vga_grid"], found["vga_curve"][vga_code]) * run_pole(x, found["vga_pole"][vga_code], dt)
    x = run_ctle(x, found, boost, dt)
    x = _slope(found["post_grid"], found["post_curve"][coarse]) * run_pole(x, found["post_pole"][coarse], dt)
    return np.arange(x.size - LATENCY) * dt, x[LATENCY:]


def upsample(wave, factor):
    """Catmull-Rom interpolation between samples, as the slicers sample the model; factor points a step."""
    wave = np.asarray(wave, float)
    padded = np.concatenate(([wave[0]], wave, [wave[-1], wave[-1]]))
    u = np.arange(factor) / factor
    p0, p1, p2, p3 = (padded[i:i + wave.size - 1, None] for i in range(4))
    out = p1 + 0.5 * u * (p2 - p0 + u * (2 * p0 - 5 * p1 + 4 * p2 - p3 + u * (3 * (p1 - p2) + p3 - p0)))
    return np.append(out.ravel(), wave[-1])


def best_instant(found, boost, steps=STEPS_PER_UI, coarse=0):
    """Instant after a symbol's launch at which the smallest of the three linear eyes is widest, on the model's grid
    with the slicers' interpolation, in a post-amplifier state; (instant, smallest opening for 1 V launched)."""
    dt = UI / steps
    time, pulse = cascade_pulse(found, boost, steps, coarse=coarse)
    sent = pam4.symbols(pam4.prbs7(2 * (EYE_SETTLE + EYE_SYMBOLS + 8)))
    wave = np.zeros(time.size + sent.size * steps)
    for n, level in enumerate(sent):
        wave[n * steps:n * steps + pulse.size] += level / 3 * pulse
    factor = int(round(dt / EYE_STEP))
    fine = upsample(wave, factor)
    grid = np.arange(fine.size) * dt / factor
    peak = time[np.argmax(pulse)]
    compared = sent[EYE_SETTLE:EYE_SETTLE + EYE_SYMBOLS]
    _, _, _, openings = pam4.eyes(grid, fine, compared, peak + EYE_SETTLE * UI, step=dt / factor)
    column = openings.min(axis=0).argmax()
    offset = (column - (openings.shape[1] - 1) / 2) * dt / factor
    return peak + offset, float(openings[:, column].min())


def _line(name, values, form="{:.9g}"):
    values = np.atleast_1d(values).ravel()
    return f"{name} {values.size} " + " ".join(form.format(v) for v in values)


def render(characterisation, source="characterisation", steps=STEPS_PER_UI):
    found = check(characterisation)
    table, tail = pulse_table(found, steps)
    instants = [[best_instant(found, boost, steps, coarse) for coarse in range(COARSE)] for boost in range(BOOSTS)]
    lines = [f"# generated by benches/model_params.py from {source} (corner {found['corner']}); do not edit",
             f"# pulse cut after {table.shape[0]} UI, largest sample left out {tail:.2%} of the peak",
             f"# pulse delayed by {found['post_delay'] * 1e12:.2f} ps, the post-amplifier's mean delay beyond its pole",
             "# ctle_curve is scaled to unit slope at zero; the model multiplies it by ctle_dc_gain of the boost",
             "# the curves hold each stage's own offset (offset_v), so the model adds only the offsets it is given",
             "# best_instant_s is the smallest eye's best sampling instant after a symbol's launch, for each boost and "
             "post-amplifier state, boost major",
             _line("ui_s", found["ui"]),
             _line("steps_per_ui", steps, "{:d}"),
             _line("channel_taps", table.shape[0], "{:d}"),
             _line("channel_pulse_v", table),
             _line("term_tau_s", found["tau"]),
             _line("vga_pole_hz", found["vga_pole"]),
             _line("vga_curve_first_v", found["vga_grid"][0]),
             _line("vga_curve_step_v", found["vga_grid"][1] - found["vga_grid"][0]),
             _line("vga_curve_points", found["vga_grid"].size, "{:d}"),
             _line("vga_curve_v", found["vga_curve"]),
             _line("ctle_dc_gain", found["ctle_dc_gain"]),
             _line("ctle_zero_hz", found["ctle_zero_hz"]),
             _line("ctle_pole1_hz", found["ctle_pole1_hz"]),
             _line("ctle_pole2_hz", found["ctle_pole2_hz"]),
             _line("ctle_curve_first_v", found["ctle_grid"][0]),
             _line("ctle_curve_step_v", found["ctle_grid"][1] - found["ctle_grid"][0]),
             _line("ctle_curve_points", found["ctle_grid"].size, "{:d}"),
             _line("ctle_curve_v", found["ctle_curve"]),
             _line("postamp_pole_hz", found["post_pole"]),
             _line("postamp_curve_first_v", found["post_grid"][0]),
             _line("postamp_curve_step_v", found["post_grid"][1] - found["post_grid"][0]),
             _line("postamp_curve_points", found["post_grid"].size, "{:d}"),
             _line("postamp_curve_v", found["post_curve"]),
             _line("slicer_codes", found["slicer_codes"], "{:d}"),
             _line("slicer_threshold_v", found["slicer_threshold"]),
             _line("slicer_sample_delay_s", found["sample_delay"]),
             _line("slicer_clk_to_q_s", found["clk_to_q"]),
             _line("best_instant_s", [instant for row in instants for instant, _ in row]),
             "end 0", ""]
    return "\n".join(lines), {"instants": [row[0][0] for row in instants], "linear_eyes": [row[0][1] for row in instants],
                              "instants_by_state": [[i for i, _ in row] for row in instants]}


def write(characterisation, path, source="characterisation", steps=STEPS_PER_UI):
    text, summary = render(characterisation, source, steps)
    pathlib.Path(path).write_text(text)
    return summary


def synthetic():
    """A characterisation of made-up but plausible blocks, for development and tests: a two-pole channel of about 7 dB
    at 4 GHz, weak-inversion VGA curves, tanh-shaped CTLE and post-amplifier curves."""
    dt = 1e-12
    time = np.arange(int(4e-9 / dt)) * dt
    ramp = 30e-12 / 0.8
    launched = np.clip(time / ramp, 0, 1) - np.clip((time - UI) / ramp, 0, 1)
    pulse = launched.copy()
    for pole in (2.5e9, 6e9):
        alpha = 1 - np.exp(-2 * np.pi * pole * dt)
        state = 0.0
        for n, value in enumerate(pulse):
            state += alpha * (value - state)
            pulse[n] = state
    delay = int(round(150e-12 / dt))
    pulse = 0.94 * np.concatenate((np.zeros(delay), pulse[:-delay]))

    gains = 10 ** ((-1.0 + 0.56 * np.arange(CODES)) / 20)
    vga_in = np.linspace(-0.4, 0.4, 81)
    scale = 0.12
    vga_out = [scale * np.arcsinh(g * np.sinh(vga_in / scale)) for g in gains]
    ctle_in = np.linspace(-0.8, 0.8, 81)
    ctle_out = 0.66 * 0.5 * np.tanh(ctle_in / 0.5)
    post_gain = [1.13, 1.6, 2.26, 3.19]
    post_in = np.linspace(-0.6, 0.6, 81)
    post_out = [g * 0.45 * np.tanh(post_in / 0.45) for g in post_gain]
    codes = [-128, -96, -64, -32, 0, 32, 64, 96, 127]
    threshold = [0.0005 + 0.00188 * code * (1 - 0.0005 * abs(code)) for code in codes]
    return {
        "corner": "synthetic", "process": "tt", "vdd": 0.7, "temp": 25, "rscale": 1, "cscale": 1, "wscale": 1,
        "lossdb": 7, "ui_s": UI,
        "note": "made-up blocks from benches/model_params.py --synthetic, not a characterisation of the lane",
        "channel": {"dt_s": dt, "pulse_v": [float(v) for v in pulse]},
        "term": {"tau_s": 2e-6},
        "vga": {"gain": [float(g) for g in gains], "pole_hz": [20e9] * CODES, "curve_in_v": list(vga_in),
                "curve_out_v": [list(map(float, out)) for out in vga_out], "offset_v": 0.0},
        "ctle": {"dc_gain": [0.66] * BOOSTS, "zero_hz": [6.0e9, 4.0e9, 3.0e9, 2.4e9, 2.0e9, 1.7e9, 1.5e9, 1.3e9],
                 "pole1_hz": [8e9] * BOOSTS, "pole2_hz": [20e9] * BOOSTS, "fit_error_db": [0.0] * BOOSTS,
                 "curve_in_v": list(ctle_in), "curve_out_v": list(map(float, ctle_out)), "offset_v": 0.0},
        "postamp": {"gain": post_gain, "pole_hz": [14e9] * COARSE, "excess_delay_s": [0.0] * COARSE,
                    "curve_in_v": list(post_in),
                    "curve_out_v": [list(map(float, out)) for out in post_out], "offset_v": 0.0},
        "slicer": {"codes": codes, "threshold_v": threshold, "sample_delay_s": 48.3e-12, "clk_to_q_s": 91.2e-12},
        "noise": {"slicer_input_rms_v": 1.5e-3, "source": "made up for the synthetic characterisation"},
        "cpu_s": 0.0,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("characterisation", nargs="?")
    parser.add_argument("--synthetic", help="write the synthetic characterisation to this JSON file")
    parser.add_argument("--out", help="parameters file to write")
    args = parser.parse_args(argv)
    if args.synthetic:
        pathlib.Path(args.synthetic).write_text(json.dumps(synthetic(), indent=1) + "\n")
    if args.characterisation and args.out:
        characterisation = json.loads(pathlib.Path(args.characterisation).read_text())
        summary = write(characterisation, args.out, pathlib.Path(args.characterisation).name)
        for boost, (instant, eye) in enumerate(zip(summary["instants"], summary["linear_eyes"])):
            print(f"best_instant_ps_{boost} = {instant * 1e12:.2f}")
            print(f"linear_eye_per_v_{boost} = {eye:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
