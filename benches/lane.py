import argparse
import resource
import sys

import numpy as np

import ngspice
import pam4
import slicer as slicer_bench

UI = pam4.UI
PERIOD = 4 * UI
SETTLE = 24
COMPARED = 128
LEAD = 1.0e-9
TARGET = 0.150
STEP = 1e-12
CAPTURE_LOAD = "1f"
PHASE_EDGE = 20e-12
PHASE_IMPEDANCE = 50
LOWER, MIDDLE, UPPER = 0, 1, 2


def cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def controls(setting):
    """Static control levels for the lane's ports, as name: 0 or 1."""
    levels = {f"code{i}": int(i < setting["code"]) for i in range(15)}
    levels |= {"mute": 0, "coarse": setting["coarse"]}
    levels |= {f"boost{i}": (setting["boost"] >> i) & 1 for i in range(3)}
    for slicer, dac in enumerate(setting["dac"]):
        word = dac & 0xFF
        levels |= {f"dac{slicer}_{bit}": (word >> bit) & 1 for bit in range(8)}
    return levels


def lane_ports():
    """The supply node is not called vdd: on an instance line this long, ngspice 45 turns a node that shares its name
    with a parameter into that parameter's expression, and the lane loses its supply."""
    return (["padp", "padn", "ph0", "ph1", "ph2", "ph3"] + [f"d{i}" for i in range(12)] + [f"ck{i}" for i in range(4)]
            + [f"code{i}" for i in range(15)] + ["mute", "coarse", "boost0", "boost1", "boost2"]
            + [f"dac{s}_{b}" for s in range(12) for b in range(8)] + ["ibias", "supply", "0"])


def frame(point, setting, source, phases, altered=()):
    """The lane deck without its analysis: supply, reference, source, channel, lane, clocks and loads. Controls are
    tied to the supply or to ground, because an ideal source that drives only gates can stall the transient with
    'timestep too small'; those named in altered get sources, for an AC deck that alters them."""
    lines = [f"* grips lane at {point['name']}", ngspice.header(point), ngspice.cells("channel/package.sp"),
             "vdd supply 0 {vdd}", "iref supply ibias 10u"]
    # a 1 Gohm shunt on every node (0.7 nA at vdd, against DAC units near 1 uA) lets the operating point converge
    # at ff_cold, where gmin and source stepping both fail
    lines.append(".option rshunt=1e9")
    lines += source
    lines += ["rsp srcpo srcp 50", "rsn srcno srcn 50", "xch srcp srcn padp padn 0 package lossdb={lossdb}"]
    lines += phases
    nodes = {}
    for name, level in controls(setting).items():
        if any(name.startswith(prefix) for prefix in altered):
            lines.append(f"v{name} {name} 0 {{vdd*{level}}}")
            nodes[name] = name
        else:
            nodes[name] = "supply" if level else "0"
    lines += [f"cd{i} d{i} 0 {CAPTURE_LOAD}" for i in range(12)] + [f"cck{i} ck{i} 0 {CAPTURE_LOAD}" for i in range(4)]
    lines.append("xlane " + " ".join(nodes.get(port, port) for port in lane_ports()) + " rx_lane")
    return lines


def quiet_phases():
    return [f"vph{k} ph{k} 0 0" for k in range(4)]


def ac_source():
    return ["vsp srcpo 0 dc 0 ac 0.5", "vsn srcno 0 dc 0 ac -0.5"]


def front_end_gain(point, folder, setting, combinations, name="gain"):
    """Differential gain from the source's open-circuit swing to the slicer inputs at 50 MHz, for (coarse, code) pairs."""
    lines = frame(point, setting, ac_source(), quiet_phases(), altered=("code", "coarse"))
    lines.append(".control")
    for coarse, code in combinations:
        for i in range(15):
            lines.append(f"alter vcode{i} dc = {point['vdd'] * (i < code)}")
        lines.append(f"alter vcoarse dc = {point['vdd'] * coarse}")
        lines += ["ac lin 1 50meg 50meg", "let g = mag(v(xlane.sp) - v(xlane.sn))", f'echo "gain_{coarse}_{code} = $&g"',
                  "destroy all"]
    lines += [".endc"]
    values = ngspice.values(ngspice.run("\n".join(lines), folder, name))
    found = {}
    for coarse, code in combinations:
        key = f"gain_{coarse}_{code}"
        if key not in values:
            raise ngspice.SimulationError(f"the gain at coarse {coarse}, code {code} was not printed")
        found[coarse, code] = values[key]
    return found


def pick_gain(outer):
    """The training rule on outer(coarse, code), the settled outer level: coarse set first, cleared only when code 0 is
    still above target; then the code whose level lies nearest the target, found by bisection on the rising levels."""
    coarse = 0 if outer(1, 0) > TARGET else 1
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if outer(coarse, middle) > TARGET:
            high = middle
        else:
            low = middle
    code = min((low, high), key=lambda code: abs(outer(coarse, code) - TARGET))
    return coarse, code, outer(coarse, code)


def response(point, folder, setting, boosts, step=100e6, top=40e9):
    """Complex differential response to the source's open-circuit voltage for each boost code, on a uniform grid."""
    points = int(round(top / step))
    lines = frame(point, setting, ac_source(), quiet_phases(), altered=("boost",))
    lines.append(".control")
    for boost in boosts:
        for bit in range(3):
            lines.append(f"alter vboost{bit} dc = {point['vdd'] * ((boost >> bit) & 1)}")
        lines += [f"ac lin {points} {step} {top}", "let h = v(xlane.sp) - v(xlane.sn)",
                  f"wrdata response{boost}.txt real(h) imag(h)", "destroy all"]
    lines.append(".endc")
    ngspice.run("\n".join(lines), folder, "response")
    found = {}
    for boost in boosts:
        frequency, columns = ngspice.read_table(folder / f"response{boost}.txt", 2)
        if frequency.size != points or abs(frequency[0] - step) > step * 1e-6:
            raise ngspice.SimulationError(f"response{boost}.txt does not hold the {points} points asked for")
        found[boost] = (frequency, columns[:, 0] + 1j * columns[:, 1])
    return found


def pulse_response(frequency, h, ui=UI, edge=30e-12):
    """Response to a one-UI pulse of unit open-circuit height with linear edges, by inverse FFT; step is 1/(2 top)."""
    step = frequency[1] - frequency[0]
    spectrum = np.concatenate(([h[0].real], h))
    grid = np.concatenate(([0.0], frequency))
    ramp = edge / 0.8
    omega = 2 * np.pi * grid
    with np.errstate(invalid="ignore", divide="ignore"):
        shape = np.where(grid > 0, np.sinc(grid * ramp) * (1 - np.exp(-1j * omega * ui)) / (1j * omega), ui)
    shape = shape * np.exp(-1j * omega * ramp / 2)
    values = np.fft.irfft(spectrum * shape, n=2 * (grid.size - 1)) * 2 * (grid.size - 1) * step
    dt = 1 / (2 * (grid.size - 1) * step)
    return np.arange(values.size) * dt, values


def linear_wave(pulse_time, pulse, sent, start, end, step=STEP):
    """The superposed response to a symbol sequence: symbol n starts at start + n UI with height n/3 of the outer."""
    time = np.arange(0, end, step)
    wave = np.zeros(time.size)
    for index, level in enumerate(sent):
        wave += level / 3 * np.interp(time - start - index * UI, pulse_time, pulse, left=0, right=0)
    return time, wave


def best_instant(pulse_time, pulse, sent, outer):
    """The instant after a symbol's start at which the smallest of the three linear eyes is widest open; (instant,
    openings there). It starts from the pulse response's peak."""
    peak = pulse_time[np.argmax(pulse)]
    time, wave = linear_wave(pulse_time, pulse * outer, sent, 0.0, (sent.size + 8) * UI + peak)
    _, _, _, openings = pam4.eyes(time, wave, sent[SETTLE:SETTLE + COMPARED], peak + SETTLE * UI)
    column = openings.min(axis=0).argmax()
    offset = (column - (openings.shape[1] - 1) / 2) * STEP
    return peak + offset, openings[:, column]


def pattern(count):
    bits = pam4.prbs7(2 * count)
    return pam4.symbols(bits)


def source_lines(point, sent):
    times, values = pam4.pwl(sent, start=0.0, hold=LEAD)
    amplitude = point["vinppd"] / 3
    corners = " ".join(f"{t:.10e} {v * amplitude / 2:.6g}" for t, v in zip(times, values))
    negative = " ".join(f"{t:.10e} {-v * amplitude / 2:.6g}" for t, v in zip(times, values))
    return [f"vsp srcpo 0 pwl({corners})", f"vsn srcno 0 pwl({negative})"]


def phase_lines(point, edge):
    """Four 2 GHz phases, phase k rising (50%) at edge + k UI, each through a driver's impedance."""
    lines = []
    for k in range(4):
        rise = (edge + k * UI - PHASE_EDGE / 2) % PERIOD
        lines += [f"vph{k} pho{k} 0 pulse(0 {{vdd}} {rise:.10e} {PHASE_EDGE} {PHASE_EDGE} {PERIOD / 2 - PHASE_EDGE:.10e} {PERIOD})",
                  f"rph{k} pho{k} ph{k} {PHASE_IMPEDANCE}"]
    return lines


def transient(point, folder, setting, sent, edge, end):
    lines = frame(point, setting, source_lines(point, sent), phase_lines(point, edge))
    saved = ["v(xlane.sp)", "v(xlane.sn)", "v(padp)", "v(padn)", "v(xlane.vinp)", "v(xlane.vinn)", "i(vdd)"]
    saved += [f"v(d{i})" for i in range(12)] + [f"v(ck{k})" for k in range(4)]
    lines.append(".save " + " ".join(saved))
    lines += [".control", f"tran {STEP} {end} 0 {STEP}", "let tran_end = time[length(time) - 1]",
              'echo "tran_end = $&tran_end"', "wrdata wave.txt " + " ".join(saved), ".endc"]
    ngspice.run("\n".join(lines), folder, "lane", tran_end=end)
    time, columns = ngspice.read_table(folder / "wave.txt", len(saved))
    time, columns = once_a_time(time, columns)
    return time, dict(zip(saved, columns.T))


def once_a_time(time, columns):
    """ngspice writes a breakpoint's time twice; the second sample of each pair is kept. Times that fall fail."""
    if np.any(np.diff(time) < 0):
        raise ngspice.SimulationError("the transient's times fall")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], columns[keep]


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def decisions(time, wave, point, edge, count):
    """The level that the three slicers of each symbol's phase decided, read at the next rising edge of the opposite
    phase's buffered clock, as the logic captures it. Symbol n is sampled by phase n mod 4 at edge + n UI."""
    half = point["vdd"] / 2
    received = []
    bubbles = 0
    for n in range(count):
        k = n % 4
        sampled = edge + n * UI
        opposite = crossings(time, wave[f"v(ck{(k + 2) % 4})"], half)
        later = opposite[opposite > sampled + UI]
        if later.size == 0:
            raise ngspice.SimulationError(f"no capture edge after symbol {n}")
        at = later[0]
        row = [int(np.interp(at, time, wave[f"v(d{3 * k + j})"]) > half) for j in (LOWER, MIDDLE, UPPER)]
        level, bubble = pam4.decide([row])
        received.append(int(level[0]))
        bubbles += int(bubble[0])
    return np.array(received), bubbles


def baseline(time, wave, start, stop):
    """Change of the differential voltage across the coupling capacitors between the window's first and last 8 UI."""
    across = (wave["v(padp)"] - wave["v(xlane.vinp)"]) - (wave["v(padn)"] - wave["v(xlane.vinn)"])

    def mean(begin):
        inside = (time >= begin) & (time <= begin + 8 * UI)
        if np.count_nonzero(inside) < 2:
            raise ngspice.SimulationError("the baseline window holds no samples")
        return np.trapezoid(across[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    return abs(mean(stop - 8 * UI) - mean(start))


def slicer_settings(point, folder):
    """DAC codes of the three thresholds and the sampling delay through clkbuf, from the slicer bench's runs at this
    corner. The codes are searched on the slicer itself, because the DAC's threshold per code is not constant."""
    place = folder / "slicer"
    place.mkdir(exist_ok=True)
    bench = slicer_bench.Bench(point, place)
    bench.operating_point()
    codes = threshold_codes(bench.decide, TARGET * 2 / 3)
    bench.zero_threshold()
    rising, falling = bench.sample_delay()
    return {"codes": codes, "sample_delay_ps": (rising + falling) / 2 * 1e12}


def threshold_codes(decide, level):
    """Codes of the lower, middle and upper slicers whose thresholds lie at -level, 0 and +level, by bisection on the
    code. decide(inputs, codes, instances) gives each slicer's decision, 1 where its input is above its threshold.
    Each result is the lowest code whose threshold is not below its level."""
    inputs = [-level, 0.0, level]
    low = np.array([-129, -33, -1])
    high = np.array([1, 32, 127])
    instances = [("slicer", "thdac")] * 3
    while np.any(high - low > 1):
        middle = (low + high) // 2
        decided = np.asarray(decide(inputs, [int(code) for code in middle], instances))
        low = np.where(decided == 1, middle, low)
        high = np.where(decided == 1, high, middle)
    if high[0] > 0 or high[2] < 0 or high[2] == 127 or high[0] == -128:
        raise ngspice.SimulationError(f"the threshold codes {list(high)} do not straddle zero inside the DAC's range")
    return [int(code) for code in high]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--lossdb", type=float)
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--vinppd", type=float)
    args = parser.parse_args(argv)
    point = ngspice.corner(args.corner, lossdb=args.lossdb, wscale=args.wscale, vinppd=args.vinppd)
    folder = ngspice.work_folder("lane", point, args.dir)
    spent = {}

    # settings from short block runs
    began = cpu()
    slicer = slicer_settings(point, folder)
    setting = {"code": 4, "coarse": 0, "boost": 0, "dac": slicer["codes"] * 4}
    sent = pattern(SETTLE + COMPARED + 8)
    responses = response(point, folder, setting, range(8))
    ranked = {}
    for boost, (frequency, h) in responses.items():
        pulse_time, pulse = pulse_response(frequency, h)
        ranked[boost] = best_instant(pulse_time, pulse, sent, point["vinppd"])
    setting["boost"] = max(ranked, key=lambda boost: ranked[boost][1].min())
    levels = {}

    def outer_level(coarse, code):
        if (coarse, code) not in levels:
            gain = front_end_gain(point, folder, setting, [(coarse, code)], f"gain_{coarse}_{code}")[coarse, code]
            levels[coarse, code] = gain * point["vinppd"]
        return levels[coarse, code]

    setting["coarse"], setting["code"], outer = pick_gain(outer_level)
    frequency, h = response(point, folder, setting, [setting["boost"]])[setting["boost"]]
    pulse_time, pulse = pulse_response(frequency, h)
    instant, linear = best_instant(pulse_time, pulse, sent, point["vinppd"])
    spent["settings"] = cpu() - began
    print("note: the VGA code, coarse step, boost, thresholds and sampling instant come from block runs at this corner")
    print("note: the slicer offsets are not trimmed; the lane deck has no mismatch")
    print(f"vga_code = {setting['code']}")
    print(f"coarse = {setting['coarse']}")
    print(f"boost = {setting['boost']}")
    print(f"outer_linear_mv = {outer * 1e3:.2f}")
    print(f"linear_eye_mv = {linear.min() * 1e3:.2f}")
    for name, code in zip(("lower", "middle", "upper"), slicer["codes"]):
        print(f"dac_{name}_code = {code}")
    print(f"sample_delay_ps = {slicer['sample_delay_ps']:.2f}")

    # transistor lane
    began = cpu()
    centre = LEAD + instant
    edge = centre - slicer["sample_delay_ps"] * 1e-12
    end = centre + (SETTLE + COMPARED + 3) * UI
    time, wave = transient(point, folder, setting, sent, edge, end)
    spent["lane"] = cpu() - began

    # comparison and eyes
    began = cpu()
    count = SETTLE + COMPARED
    received, bubbles = decisions(time, wave, point, edge, count)
    errors, lag = pam4.compare(sent, received[SETTLE:], lags=[SETTLE + lag for lag in range(-2, 3)])
    signal = wave["v(xlane.sp)"] - wave["v(xlane.sn)"]
    compared = sent[SETTLE:SETTLE + COMPARED]
    heights, widths, best, _ = pam4.eyes(time, signal, compared, centre + SETTLE * UI)
    start, stop = centre + SETTLE * UI, centre + (SETTLE + COMPARED) * UI
    energy = pam4.energy_pj_per_bit(time, -wave["i(vdd)"], point["vdd"], start, stop)
    drift = baseline(time, wave, start, stop)
    spent["compare"] = cpu() - began

    print(f"lag = {lag - SETTLE}")
    print(f"bubbles = {bubbles}")
    print(f"errors = {errors}")
    print(f"symbols = {COMPARED}")
    print(f"bits_simulated = {2 * int(round((end - LEAD) / UI))}")
    for name, index in (("lower", 0), ("middle", 1), ("upper", 2)):
        print(f"eye_height_{name}_mv = {heights[index] * 1e3:.2f}")
        print(f"eye_width_{name}_ui = {widths[index]:.3f}")
        print(f"eye_offset_{name}_ps = {best[index] * 1e12:.1f}")
    print(f"eye_height_mv = {heights.min() * 1e3:.2f}")
    print(f"eye_width_ui = {widths.min():.3f}")
    print(f"energy_pj_bit = {energy:.4f}")
    print(f"baseline_mv = {drift * 1e3:.3f}")
    for part, seconds in spent.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    np.savez(folder / "lane.npz", time=time, signal=signal, sent=sent, centre=centre, heights=heights)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as problem:
        print(f"lane failed: {problem}", file=sys.stderr)
        sys.exit(1)
