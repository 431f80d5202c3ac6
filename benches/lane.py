import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import budget  # noqa: E402
import characterise  # noqa: E402
import model  # noqa: E402
import monitor  # noqa: E402
import ngspice  # noqa: E402
import pam4  # noqa: E402
import vga_ctle  # noqa: E402
from characterise import cpu  # noqa: E402

UI = pam4.UI
PERIOD = 4 * UI
SETTLE = 24
COMPARED = 128
LEAD = 1.0e-9
# a 3 ps ceiling moved the eyes by under 0.3 mV and the widths by at most 1 ps against 2 ps, in 73% of the time;
# 4 ps stalled at ff_cold. with the sources behavioural the step stays at the ceiling: at tt the slicer inputs moved
# by at most 0.71 mV (0.12 mV rms) against pulse and pwl sources, on 6913 points in place of 14082
STEP = 3e-12
FINE_STEP = 2e-12
PHASE_EDGE = 20e-12
PHASE_IMPEDANCE = 50
LOWER, MIDDLE, UPPER = 0, 1, 2
SLICERS = 12
CAPTURE_LOAD = "1f"
# 32 words give phase 0 every symbol of the PRBS7 period once
MONITOR_WORDS = 32
MONITOR_VINPPD = 0.24
WORD = 16
MONITOR_BITS = 8
# the logic's DAC output changes on the word clock with 400 ps of output delay
MONITOR_DELAY = 400e-12
# a DFFHQNx1 output, whose delay grows by about 4 ps a fF in the kit's TT library
MONITOR_DRIVE = 4000
# the staircase reaches a fifth of an eye spacing past each outer eye's centre
MONITOR_REACH = 1.2
# the 3 ps step moved the slicer inputs by up to 0.71 mV, and at tt a measured code of the DAC curve inside +-80 lies
# up to 1.35 mV off the line through its neighbours
MONITOR_GUARD = 3e-3


def controls(setting):
    """Static control levels for the lane's ports, as name: 0 or 1."""
    levels = {f"code{i}": int(i < setting["code"]) for i in range(15)}
    levels |= {"mute": 0} | {f"coarse{bit}": (setting["coarse"] >> bit) & 1 for bit in range(2)}
    levels |= {f"boost{i}": (setting["boost"] >> i) & 1 for i in range(3)}
    for slicer, dac in enumerate(setting["dac"]):
        word = dac & 0xFF
        levels |= {f"dac{slicer}_{bit}": (word >> bit) & 1 for bit in range(8)}
    return levels


def lane_ports():
    """The supply node is not called vdd: on an instance line this long, ngspice 45 turns a node that shares its name
    with a parameter into that parameter's expression, and the lane loses its supply."""
    return (["padp", "padn", "ph0", "ph1", "ph2", "ph3"] + [f"d{i}" for i in range(12)] + [f"ck{i}" for i in range(4)]
            + ["m", "ckm"]
            + [f"code{i}" for i in range(15)] + ["mute", "coarse0", "coarse1", "boost0", "boost1", "boost2"]
            + [f"dac{s}_{b}" for s in range(12) for b in range(8)] + [f"mon{b}" for b in range(MONITOR_BITS)]
            + ["ibias", "supply", "0"])


def frame(point, setting, source, phases, monitor):
    """The lane deck without its analysis: supply, reference, source, channel, lane, clocks, the monitor's code and
    loads. Static controls are tied to the supply or to ground, because an ideal source that drives only gates can
    stall the transient with 'timestep too small'; the monitor's code comes through its drivers' resistance."""
    lines = [f"* grips lane at {point['name']}", ngspice.header(point), ngspice.cells("channel/package.sp"),
             "vdd source 0 {vdd}", "rvdd source supply 10m", "iref supply ibias 10u"]
    # the supply comes through 10 mohm of package: with an ideal source on the supply node the ff_cold transient
    # stopped with "timestep too small" on the source's branch at a breakpoint of the data source
    # a 1 Gohm shunt on every node (0.7 nA at vdd, against DAC units near 1 uA) lets the operating point converge
    # at ff_cold, where gmin and source stepping both fail
    lines.append(".option rshunt=1e9 klu")
    lines += source
    lines += ["rsp srcpo srcp 50", "rsn srcno srcn 50", "xch srcp srcn padp padn 0 package lossdb={lossdb}"]
    lines += phases + monitor
    nodes = {name: "supply" if level else "0" for name, level in controls(setting).items()}
    lines += [f"cd{i} d{i} 0 {CAPTURE_LOAD}" for i in range(12)] + [f"cck{i} ck{i} 0 {CAPTURE_LOAD}" for i in range(4)]
    lines += [f"cm m 0 {CAPTURE_LOAD}", f"cckm ckm 0 {CAPTURE_LOAD}"]
    lines.append("xlane " + " ".join(nodes.get(port, port) for port in lane_ports()) + " rx_lane")
    return lines


def pattern(count):
    bits = pam4.prbs7(2 * count)
    return pam4.symbols(bits)


def corners_of(points):
    """A behavioural pwl() of time through (time, value) points whose times rise."""
    return "pwl(time, " + ", ".join(f"{t:.10e}, {v:.6g}" for t, v in points) + ")"


def source_lines(point, sent):
    """The launched pattern, as behavioural sources: a pwl() of time in a B source sets no breakpoints, so the step
    stays at its ceiling through an edge rather than starting again at a tenth of it after every corner of the
    pattern."""
    times, values = pam4.pwl(sent, start=0.0, hold=LEAD)
    amplitude = point["vinppd"] / 3
    corners = corners_of(zip(times, values * amplitude / 2))
    return [f"bsp srcpo 0 v={corners}", f"bsn srcno 0 v=-{corners}"]


def phase_lines(edge, end):
    """Four 2 GHz phases to end, phase k rising (50%) at edge + k UI, each through a driver's impedance, as
    behavioural sources for the reason of source_lines."""
    lines = []
    for k in range(4):
        rise = (edge + k * UI - PHASE_EDGE / 2) % PERIOD
        points = [(0.0, 0.0)]
        for start in rise + PERIOD * np.arange(int((end - rise) // PERIOD) + 2):
            points += [(start, 0.0), (start + PHASE_EDGE, 1.0), (start + PERIOD / 2, 1.0),
                       (start + PERIOD / 2 + PHASE_EDGE, 0.0)]
        points = [point for n, point in enumerate(points) if n == 0 or point[0] > points[n - 1][0]]
        lines += [f"bph{k} pho{k} 0 v=vdd*{corners_of(points)}", f"rph{k} pho{k} ph{k} {PHASE_IMPEDANCE}"]
    return lines


def monitor_schedule(edge, codes):
    """(times, codes) of the monitor's code: the first code from the start, then code w from MONITOR_DELAY after the
    phase-0 edge that starts word w, the first word starting one word before the compared symbols."""
    first = SETTLE - WORD
    if first < 0 or first % 4:
        raise ValueError("the monitor's first word must start on a phase-0 symbol before the compared ones")
    times = [0.0] + [edge + (first + WORD * w) * UI + MONITOR_DELAY for w in range(1, len(codes))]
    return np.array(times), np.array(codes, int)


def monitor_lines(times, codes, end):
    """Behavioural sources of the monitor's code bits, two's complement, with PHASE_EDGE edges centred on the
    schedule's times and held to end, each through its driver's resistance. pwl() carries its last slope on past its
    last point, so every bit gets a flat point after end."""
    if len(times) != len(codes) or len(codes) == 0 or np.any(np.diff(times) <= PHASE_EDGE):
        raise ValueError("the monitor's schedule needs a code for each of its rising times")
    if end <= times[-1] + PHASE_EDGE:
        raise ValueError("the monitor's last change comes too late for the transient")
    if any(not -128 <= code <= 127 for code in codes):
        raise ValueError(f"a monitor code lies outside -128 to 127: {list(codes)}")
    lines = []
    for bit in range(MONITOR_BITS):
        levels = [(int(code) & 0xFF) >> bit & 1 for code in codes]
        points = [(0.0, levels[0])]
        for at, before, after in zip(times[1:], levels[:-1], levels[1:]):
            points += [(at - PHASE_EDGE / 2, before), (at + PHASE_EDGE / 2, after)]
        points.append((end + PERIOD, levels[-1]))
        lines += [f"bmon{bit} mono{bit} 0 v=vdd*{corners_of(points)}", f"rmon{bit} mono{bit} mon{bit} {MONITOR_DRIVE}"]
    return lines


def transient(point, folder, setting, sent, edge, end, monitor=((0.0,), (0,))):
    """The lane's waveforms and the step ceiling used. A run that stops at the 3 ps ceiling is run again at 2 ps.
    monitor is the monitor's (times, codes) schedule."""
    lines = frame(point, setting, source_lines(point, sent), phase_lines(edge, end), monitor_lines(*monitor, end))
    saved = ["v(xlane.sp)", "v(xlane.sn)", "v(padp)", "v(padn)", "v(xlane.vinp)", "v(xlane.vinn)", "i(vdd)"]
    saved += [f"v(d{i})" for i in range(12)] + [f"v(ck{k})" for k in range(4)] + ["v(m)", "v(ckm)", "v(ph0)"]
    lines.append(".save " + " ".join(saved))

    def deck(step):
        return "\n".join(lines + [".control", f"tran {step} {end} 0 {step}", "let tran_end = time[length(time) - 1]",
                                  'echo "tran_end = $&tran_end"', "wrdata wave.txt " + " ".join(saved), ".endc"])

    _, again = ngspice.run_again(deck(STEP), deck(FINE_STEP), folder, "lane", tran_end=end)
    step = FINE_STEP if again else STEP
    time, columns = ngspice.read_table(folder / "wave.txt", len(saved))
    time, columns = once_a_time(time, columns)
    return time, dict(zip(saved, columns.T)), step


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


def monitor_setting(result):
    """(trim, Vo code) of the monitor from a model run: its trim from calibration and the AGC's target."""
    try:
        trim, target = int(result["mon_trim"]), int(result["target"])
    except (KeyError, TypeError, ValueError) as missing:
        raise ValueError(f"the model run did not give the monitor's trim and the Vo code: {missing}") from None
    if not -128 <= trim <= 127 or not 0 < target <= 127:
        raise ValueError(f"the monitor's trim {trim} or the Vo code {target} is out of range")
    return trim, target


def monitor_codes(trim, target, count):
    """The monitor's staircase: count codes rising evenly through trim, MONITOR_REACH times the outer eyes' centre
    offset round(2 Vo / 3) either side of it."""
    if count < 3:
        raise ValueError("the monitor's staircase needs at least three codes")
    reach = MONITOR_REACH * round(2 * target / 3)
    codes = trim + np.round(np.linspace(-reach, reach, count)).astype(int)
    if codes[0] < -128 or codes[-1] > 127:
        raise ValueError(f"the monitor's staircase {list(codes)} leaves -128 to 127")
    return [int(code) for code in codes]


def monitor_reads(time, clock, output, level, start, stop):
    """(rising edges, decisions) of the monitor's evaluations whose clock rises from start to stop, each decision
    read at the clock's next falling edge, where the logic captures it."""
    rises = crossings(time, clock, level)
    falls = crossings(time, clock, level, rising=False)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise ValueError("the monitor's clock does not rise in the compared window")
    reads = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"the monitor's clock does not fall after its edge at {rise * 1e12:.1f} ps")
        reads.append(later[0])
    return rises, (np.interp(reads, time, output) > level).astype(int)


def edge_delay(edges, reference):
    """Mean delay of each edge after the nearest reference edge, which must lie within a quarter period of it."""
    edges, reference = np.asarray(edges, float), np.asarray(reference, float)
    if edges.size == 0 or reference.size == 0:
        raise ValueError("there are no edges to compare")
    nearest = reference[np.argmin(np.abs(edges[:, None] - reference[None, :]), axis=1)]
    if np.any(np.abs(edges - nearest) > PERIOD / 4):
        raise ValueError("an edge has no reference edge within a quarter period")
    return float(np.mean(edges - nearest))


def code_at(instants, times, codes):
    """The monitor's code in force at each instant of a (times, codes) schedule. An instant within an edge of a
    change has no single code."""
    instants, times = np.asarray(instants, float), np.asarray(times, float)
    index = np.searchsorted(times, instants, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an instant comes before the monitor's schedule")
    if np.any(np.abs(instants[:, None] - times[None, 1:]) < PHASE_EDGE):
        raise ValueError("an instant falls on a change of the monitor's code")
    return np.asarray(codes)[index]


def monitor_errors(samples, thresholds, decisions, guard):
    """(judged, disagreements): a decision is judged where its sample lies more than guard from its threshold, and
    disagrees where it differs from sample > threshold."""
    samples, thresholds, decisions = (np.asarray(x, float) for x in (samples, thresholds, decisions))
    if samples.size == 0 or not samples.shape == thresholds.shape == decisions.shape:
        raise ValueError("the monitor's samples, thresholds and decisions do not pair up")
    if not np.all(np.isfinite(samples)) or not np.all(np.isfinite(thresholds)):
        raise ValueError("a monitor sample or threshold is not finite")
    if not np.all((decisions == 0) | (decisions == 1)) or not guard >= 0:
        raise ValueError("the monitor's decisions must be 0 or 1 and its guard band not negative")
    judged = np.abs(samples - thresholds) > guard
    return int(judged.sum()), int(np.count_nonzero(judged & (decisions != (samples > thresholds))))


def setting_from_model(result):
    """VGA code, post-amplifier state, boost and the twelve DAC codes that the logic drives at the end of a model
    run."""
    try:
        setting = {"code": int(result["vga_code"]), "coarse": int(result["coarse"]), "boost": int(result["boost"]),
                   "dac": [int(result[f"dac{s}"]) for s in range(SLICERS)]}
    except (KeyError, TypeError, ValueError) as missing:
        raise ValueError(f"the model run did not give the lane's controls: {missing}") from None
    if not 0 <= setting["code"] <= 15 or not 0 <= setting["coarse"] <= 3 or not 0 <= setting["boost"] <= 7:
        raise ValueError(f"the model's controls are out of range: {setting}")
    if any(not -128 <= code <= 127 for code in setting["dac"]):
        raise ValueError(f"a DAC code lies outside -128 to 127: {setting['dac']}")
    return setting


class Untrained(ValueError):
    pass


def boosted_setting(found, folder, vinppd, spent):
    """The boost program's run on the model and the setting that it ends on. A run that ends outside mission is
    Untrained."""
    began = cpu()
    boosted = model.simulate(found, folder, "boost", vinppd)
    spent["boost"] = cpu() - began
    if boosted.get("state") != 3:
        raise Untrained(f"the boost program on the model ended in state {boosted.get('state')} with flags "
                        f"{boosted.get('flags')}, so there are no codes for the noise estimate")
    return boosted, setting_from_model(boosted)


def eye_options(setting, symbols):
    """The model's eye program at the codes of setting_from_model, over so many symbols."""
    return ({"vga_code": setting["code"], "coarse": setting["coarse"], "boost": setting["boost"], "eye_symbols": symbols}
            | {f"dac{s}": code for s, code in enumerate(setting["dac"])})


def level_figures(time, signal, compared, first):
    """(outer level in V, spacing ratio) of the four levels' means at the sampling instants first + n UI."""
    levels = pam4.levels_at(time, signal, compared, first)
    return vga_ctle.outer(levels), vga_ctle.spacing_ratio(levels)


def eye_error_pct(model_height, transistor_height):
    """100 |model - transistor| / transistor of the smallest eye height; a closed transistor eye has no error."""
    if not np.isfinite(model_height) or not np.isfinite(transistor_height):
        raise ValueError("an eye height is not finite")
    if transistor_height <= 0:
        raise ValueError(f"the transistor eye is closed ({transistor_height * 1e3:.2f} mV), so the model has no "
                         "error against it")
    return 100 * abs(model_height - transistor_height) / transistor_height


def threshold_curve(slicer):
    """The DAC's measured threshold curve (codes, V) of a characterisation's slicer part, which must rise."""
    codes = np.asarray(slicer["codes"], float)
    volts = np.asarray(slicer["threshold_v"], float)
    if codes.size < 2 or codes.size != volts.size or np.any(np.diff(codes) <= 0) or np.any(np.diff(volts) <= 0):
        raise ValueError("the DAC's threshold curve is not rising over its codes")
    return codes, volts


def mission_thresholds(setting, slicer):
    """Threshold in V of each slicer at its code, [phase][eye], read through the measured curve. Slicer 3k + j is
    phase k's lower, middle or upper slicer."""
    codes, volts = threshold_curve(slicer)
    dac = np.asarray(setting["dac"], float)
    if dac.size != SLICERS or np.any(dac < codes[0]) or np.any(dac > codes[-1]):
        raise ValueError(f"the DAC codes {setting['dac']} are not twelve codes inside the measured curve")
    return np.interp(dac, codes, volts).reshape(4, 3)


def report_threshold_errors(prefix, thresholds, centres):
    """Prints each eye's largest threshold distance from its centre over the four phases, in mV."""
    errors = pam4.threshold_errors(thresholds, centres)
    offsets = ", ".join(f"{name} {' '.join(f'{v * 1e3:+.1f}' for v in (thresholds - centres)[:, index])}"
                        for index, name in enumerate(budget.NAMES))
    print(f"note: {prefix}threshold less the eye's centre at the sampling instant in mV, phases 0 to 3: {offsets}")
    for name, error in zip(budget.NAMES, errors):
        print(f"{prefix}threshold_error_mv_{name} = {error * 1e3:.2f}")
    print(f"{prefix}threshold_error_mv = {errors.max() * 1e3:.2f}")


def boost_openings_mv(result, slicer):
    """Smallest eye opening in mV over the scanned slicers at each boost code of a margin-scan run: the span between
    the edges of the error-free run of threshold codes, read through the DAC's measured threshold curve. A scan that
    found no error-free code, or a boost at which training did not reach mission, counts as closed. A boost that the
    program skipped past the margin's peak (boost_trained -1) has None, and so has none left after it."""
    codes, volts = threshold_curve(slicer)
    openings = []
    for boost in range(8):
        trained = result.get(f"boost_trained_{boost}")
        if trained not in (-1, 0, 1):
            raise ValueError(f"the model run printed boost_trained_{boost} = {trained}")
        if trained == -1:
            if boost < 3:
                raise ValueError(f"the model run skipped boost {boost}, before boost 3")
            openings.append(None)
            continue
        if openings and openings[-1] is None:
            raise ValueError(f"the model run went on to boost {boost} after skipping boost {boost - 1}")
        if trained == 0:
            openings.append(0.0)
            continue
        prefix = f"scan_b{boost}_s"
        slicers = sorted({name[len(prefix):].split("_")[0] for name in result if name.startswith(prefix)
                          and name.endswith("_valid")})
        if not slicers:
            raise ValueError(f"the model run has no margin scan at boost {boost}")
        smallest = np.inf
        for index in slicers:
            try:
                valid = int(result[f"{prefix}{index}_valid"])
                if not valid:
                    smallest = 0.0
                    continue
                low, high = int(result[f"{prefix}{index}_edge_low"]), int(result[f"{prefix}{index}_edge_high"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"the margin scan of slicer {index} at boost {boost} is incomplete") from None
            if high < low:
                raise ValueError(f"the margin scan of slicer {index} at boost {boost} ends below its start")
            opening = 1e3 * float(np.interp(high, codes, volts) - np.interp(low, codes, volts))
            smallest = min(smallest, opening)
        openings.append(smallest)
    return openings


def report_openings(result, slicer):
    """Prints the opening at each boost that the boost program ran and the chosen boost's gain over boost 0."""
    openings = boost_openings_mv(result, slicer)
    for boost, opening in enumerate(openings):
        if opening is not None:
            print(f"boost_eye_mv_{boost} = {opening:.1f}")
    skipped = [str(boost) for boost, opening in enumerate(openings) if opening is None]
    if skipped:
        print(f"note: the boost program stopped past the margin's peak and skipped boost{'s' * (len(skipped) > 1)} "
              f"{', '.join(skipped)}, so there is no boost_eye_mv for them")
    print(f"boost_gain_mv = {openings[int(result['best_boost'])] - openings[0]:.1f}")


def slicer_terms(found):
    """The estimate's slicer noise from the characterisation, and a plain word on the clock buffers' jitter."""
    slicer = found["slicer"]
    print(f"slicer_noise_mv = {slicer['noise_rms_v'] * 1e3:.3f}")
    print("note: a static .noise at the clock buffer's trip point (benches/sampler.py) overstates its jitter by the dc "
          "gain that the edge never sees, so the assumed jitter at the slicers stands for the phases and the buffers "
          "together")
    return {"slicer_noise_rms": slicer["noise_rms_v"], "slicer_noise_source": slicer["noise_source"]}


def report_noise(point, folder, setting, spent):
    """Runs the front end's noise at the setting and prints its figures; returns characterise.noise_at's dict."""
    began = cpu()
    found = characterise.noise_at(point, folder, setting)
    spent["noise"] = cpu() - began
    print(f"note: the noise figures come from {found['source']}")
    print("note: the input noise is referred to the pads (v(padp) - v(padn)) through the gain of an ac run at the "
          "same setting")
    print(f"noise_mv = {found['rms_v'] * 1e3:.3f}")
    for name in ("code", "coarse", "boost"):
        print(f"noise_{name} = {found['setting'][name]}")
    for block, share in found["shares"].items():
        print(f"noise_share_{block}_pct = {share * 100:.2f}")
    print(f"input_noise_1ghz_nv = {found['input_spot_v'] * 1e9:.3f}")
    print(f"input_noise_5ghz_uv = {found['input_band_rms_v'] * 1e6:.2f}")
    return found


def model_eye(found, folder, point, setting, spent):
    """The model's eye program at the setting: (run, dump, heights)."""
    began = cpu()
    run = model.simulate(found, folder, "eye", point["vinppd"], **eye_options(setting, COMPARED))
    heights, _, _ = model.eye(run, folder / "eye.txt")
    spent["model_eye"] = cpu() - began
    return run, folder / "eye.txt", heights


def report_training(result):
    """The model's training figures, and whether mission was reached with no flag; train_us is printed only then."""
    clean = result.get("flags") == "none" and result.get("mission_clean") == 1
    print(f"note: training on the model, state {result.get('state')}, flags: {result.get('flags')}")
    flags = {name[5:]: value for name, value in result.items() if name.startswith("flag_")}
    for name, value in sorted(flags.items()):
        print(f"flag_{name} = {int(value)}")
    print(f"mission_clean = {int(clean)}")
    if clean:
        print(f"train_us = {float(result['train_us']):.3f}")
    for name in ("vga_code", "coarse", "boost", "agc_steps", "agc_rounds"):
        if name in result:
            print(f"{name} = {int(result[name])}")
    for s in range(SLICERS):
        if f"dac{s}" in result:
            print(f"dac{s}_code = {int(result[f'dac{s}'])}")
    if "best_boost" in result:
        for boost in range(8):
            trained = int(result[f"boost_trained_{boost}"])
            print(f"boost_trained_{boost} = {trained}")
            if trained != -1:
                print(f"boost_margin_{boost} = {int(result[f'boost_margin_{boost}'])}")
                print(f"boost_width_{boost} = {int(result[f'boost_width_{boost}'])}")
    return clean


def estimate(point, folder, found, spent):
    """The noise bench: the front end's noise, the model's eye and the error-rate estimate at the codes that the boost
    program ends on. A boost program that ends outside mission prints boost_clean = 0 and no estimate."""
    try:
        boosted, setting = boosted_setting(found, folder / "boost", point["vinppd"], spent)
    except Untrained as problem:
        print(f"note: {problem}; no noise, eye or estimate is run")
        print("boost_clean = 0")
        report_cpu(spent)
        return 0
    print("note: the noise, the model's eye and the estimate are taken at the VGA code, post-amplifier state, boost "
          f"and DAC codes that the boost program ends on, whose training ended with flags: {boosted.get('flags')}")
    print(f"boost_clean = {int(boosted.get('flags') == 'none' and boosted.get('mission_clean') == 1)}")
    noise = report_noise(point, folder / "noise", setting, spent)
    eye_run, dump, model_heights = model_eye(found, folder / "eye", point, setting, spent)
    for name, height in zip(budget.NAMES, model_heights):
        print(f"model_eye_height_{name}_mv = {height * 1e3:.2f}")
    print(f"model_eye_height_mv = {model_heights.min() * 1e3:.2f}")
    report_threshold_errors("model_", mission_thresholds(setting, found["slicer"]), model.eye_centres(eye_run, dump))
    budget.report(eye_run, dump, noise["rms_v"], noise["source"], **slicer_terms(found))
    report_cpu(spent)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", choices=("model", "noise", "lane"), default="lane")
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--lossdb", type=float)
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--vinppd", type=float)
    ngspice.at_option(parser)
    args = parser.parse_args(argv)
    changes = ngspice.changes(args.at) | {key: value for key, value in
                                          (("lossdb", args.lossdb), ("wscale", args.wscale), ("vinppd", args.vinppd))
                                          if value is not None}
    point = ngspice.corner(args.corner, **changes)
    folder = ngspice.work_folder(args.bench, point, args.dir)
    spent = {}

    # model parameters from block runs in this bench's own folder
    found = characterise.characterise(point, folder / "characterise", spent)
    (folder / "characterisation.json").write_text(json.dumps(found, indent=1))
    print(f"note: the model's parameters come from block runs at {point['name']} in this run")

    if args.bench == "noise":
        return estimate(point, folder, found, spent)

    # the real logic on the model
    began = cpu()
    program = "train" if args.bench == "model" else "boost"
    trained = model.simulate(found, folder / "model", program, point["vinppd"])
    spent["model"] = cpu() - began
    clean = report_training(trained)
    if "best_boost" in trained:
        report_openings(trained, found["slicer"])
    if args.bench == "model":
        if np.isclose(point["vinppd"], MONITOR_VINPPD) and clean:
            scan_monitor(found, folder / "monitor", point, spent)
        elif not clean:
            print("note: the monitor's scan needs a lane that trains into a clean mission, and training did not, so "
                  "the monitor prints no figures here")
        else:
            print(f"note: the monitor's scan runs at {MONITOR_VINPPD * 1e3:.0f} mVppd, where its row is judged, and not "
                  f"at {point['vinppd'] * 1e3:.0f}")
        report_cpu(spent)
        return 0
    if trained.get("state") != 3:
        raise ValueError(f"training on the model ended in state {trained.get('state')} with flags "
                         f"{trained.get('flags')}, so there are no codes for the transistor lane")
    setting = setting_from_model(trained)
    trim, target = monitor_setting(trained)
    instant = float(trained.get("instant_ps", trained["instants_ps"][setting["boost"]])) * 1e-12
    delay = found["slicer"]["sample_delay_s"]
    print("note: the VGA code, post-amplifier state, boost, DAC codes and sampling instant are the logic's, found on "
          "the model")
    print("note: the lane deck has no mismatch")
    print(f"sample_delay_ps = {delay * 1e12:.2f}")
    print(f"instant_ps = {instant * 1e12:.2f}")

    # transistor lane
    began = cpu()
    sent = pattern(SETTLE + COMPARED + 8)
    centre = LEAD + instant
    edge = centre - delay
    end = centre + (SETTLE + COMPARED + 3) * UI
    schedule = monitor_schedule(edge, monitor_codes(trim, target, COMPARED // WORD + 1))
    time, wave, step = transient(point, folder, setting, sent, edge, end, schedule)
    spent["lane"] = cpu() - began
    print(f"step_ceiling_ps = {step * 1e12:g}")

    # comparison and eyes
    began = cpu()
    count = SETTLE + COMPARED
    received, bubbles = decisions(time, wave, point, edge, count)
    errors, lag = pam4.compare(sent, received[SETTLE:], lags=[SETTLE + lag for lag in range(-2, 3)])
    signal = wave["v(xlane.sp)"] - wave["v(xlane.sn)"]
    compared = sent[SETTLE:SETTLE + COMPARED]
    heights, widths, best, _ = pam4.eyes(time, signal, compared, centre + SETTLE * UI)
    outer_level, spacing = level_figures(time, signal, compared, centre + SETTLE * UI)
    start, stop = centre + SETTLE * UI, centre + (SETTLE + COMPARED) * UI
    energy = pam4.energy_pj_per_bit(time, -wave["i(vdd)"], point["vdd"], start, stop)
    wander = pam4.baseline_wander(time, signal, compared, centre + SETTLE * UI)
    spent["compare"] = cpu() - began

    # the model's eye at the same codes, over a whole PRBS7 period
    eye_run, dump, model_heights = model_eye(found, folder / "eye", point, setting, spent)

    print(f"lag = {lag - SETTLE}")
    print(f"bubbles = {bubbles}")
    print(f"errors = {errors}")
    print(f"symbols = {COMPARED}")
    print(f"bits_simulated = {2 * int(round((end - LEAD) / UI))}")
    for name, index in (("lower", 0), ("middle", 1), ("upper", 2)):
        print(f"eye_height_{name}_mv = {heights[index] * 1e3:.2f}")
        print(f"eye_width_{name}_ui = {widths[index]:.3f}")
        print(f"eye_offset_{name}_ps = {best[index] * 1e12:.1f}")
        print(f"model_eye_height_{name}_mv = {model_heights[index] * 1e3:.2f}")
    print(f"eye_height_mv = {heights.min() * 1e3:.2f}")
    print(f"eye_width_ui = {widths.min():.3f}")
    print(f"model_eye_height_mv = {model_heights.min() * 1e3:.2f}")
    print(f"model_eye_error_pct = {eye_error_pct(model_heights.min(), heights.min()):.2f}")
    thresholds = mission_thresholds(setting, found["slicer"])
    report_threshold_errors("", thresholds, pam4.eye_centres(time, signal, compared, centre + SETTLE * UI))
    report_threshold_errors("model_", thresholds, model.eye_centres(eye_run, dump))
    print("note: outer_level_mv and spacing_ratio take each level's mean at the logic's sampling instant over the "
          "compared symbols, at the slicer inputs")
    print(f"outer_level_mv = {outer_level * 1e3:.1f}")
    print(f"spacing_ratio = {spacing:.4f}")
    print(f"energy_pj_bit = {energy:.4f}")
    print("note: baseline_mv is the largest mean shift of the slicer inputs' levels over 32 compared symbols "
          "against their means over all of them, at the sampling instant")
    print(f"baseline_mv = {wander * 1e3:.3f}")
    rises, instants = report_monitor(time, wave, signal, point, found["slicer"], schedule, start, stop, folder)
    if searched(point):
        began = cpu()
        search_errors = monitor_height(point, folder, setting, sent, edge, end, found["slicer"], (rises, instants),
                                       (time, signal, received, centre))
        spent["monitor_search"] = cpu() - began
        errors = max(errors, search_errors)
    print("note: the monitor's code steps through its staircase over every compared symbol, and at tt through each "
          "search run, so the lane's errors are those made while it scans")
    print(f"monitor_scan_errors = {errors}")
    noise = report_noise(point, folder / "noise", setting, spent)
    budget.report(eye_run, dump, noise["rms_v"], noise["source"], **slicer_terms(found))
    report_cpu(spent)
    np.savez(folder / "lane.npz", time=time, signal=signal, sent=sent, centre=centre, heights=heights)
    return 0


def scan_monitor(found, folder, point, spent):
    """Training at the boost of the characterisation's best linear eye, the eye of the mission words that follow, and
    the monitor's scan of it, with its figures printed."""
    began = cpu()
    boost = int(np.argmax(model.model_params.render(found)[1]["linear_eyes"]))
    scanned = model.simulate(found, folder, "monitor", point["vinppd"], dump_mission=MONITOR_WORDS, boost=boost)
    spent["monitor"] = cpu() - began
    print(f"monitor_boost = {boost}")
    if scanned.get("state") != 3:
        raise ValueError(f"training before the monitor's scan ended in state {scanned.get('state')} with flags "
                         f"{scanned.get('flags')}")
    print(f"note: the monitor scans at boost {boost}, the best linear eye of the characterisation, after training "
          f"there ended with flags: {scanned['flags']}. Its heights are read through the DAC's measured curve of this "
          "corner and compared with the openings of the model's waveform at the sampling instant, over the mission "
          "words before the scan")
    monitor.report(scanned, found["slicer"], model.openings(scanned, folder / "eye.txt"))


def report_monitor(time, wave, signal, point, slicer, schedule, start, stop, folder):
    """Compares the monitor's decisions on the symbols sampled from start to stop with its samples against its
    threshold, and prints its figures."""
    half = point["vdd"] / 2
    buffer = edge_delay(crossings(time, wave["v(ck0)"], half), crossings(time, wave["v(ph0)"], half))
    aperture = slicer["sample_delay_s"] - buffer
    rises, decided = monitor_reads(time, wave["v(ckm)"], wave["v(m)"], half, start - UI / 2 - aperture,
                                   stop - UI / 2 - aperture)
    instants = rises + aperture
    samples = np.interp(instants, time, signal)
    codes = code_at(instants, *schedule)
    curve = threshold_curve(slicer)
    thresholds = np.interp(codes, *curve)
    judged, wrong = monitor_errors(samples, thresholds, decided, MONITOR_GUARD)
    skew = edge_delay(rises, crossings(time, wave["v(ck0)"], half))
    np.savetxt(folder / "monitor.txt", np.column_stack([instants * 1e12, samples * 1e3, codes, thresholds * 1e3,
                                                        decided]),
               fmt=["%.2f", "%.3f", "%d", "%.3f", "%d"], header="instant_ps sample_mv code threshold_mv decision")
    print(f"note: the monitor samples at ckm's rising 50% crossing plus {aperture * 1e12:.2f} ps, the "
          f"characterisation's sample delay of {slicer['sample_delay_s'] * 1e12:.2f} ps less clkbuf's "
          f"{buffer * 1e12:.2f} ps from ph0 to ck0 in this run")
    print(f"note: the monitor's codes a word: {' '.join(str(code) for code in schedule[1])}, through the "
          "characterisation's DAC curve")
    print(f"note: {decided.size - judged} of the monitor's decisions lie within the guard band of their threshold "
          "and are not judged")
    print(f"monitor_decisions = {decided.size}")
    print(f"monitor_judged = {judged}")
    print(f"monitor_decision_errors = {wrong}")
    print(f"monitor_guard_mv = {MONITOR_GUARD * 1e3:.2f}")
    print(f"monitor_skew_ps = {skew * 1e12:.2f}")
    return rises, instants


def searched(point):
    """The monitor's height on transistors is measured at tt, 240 mVppd, the 7 dB channel and nominal wire loads."""
    nominal = {"vinppd": 0.24, "lossdb": 7.0, "wscale": 1.0, "rscale": 1.0, "cscale": 1.0, "vdd": 0.7}
    return point["name"] == "tt" and all(np.isclose(point[key], value) for key, value in nominal.items())


def monitor_height(point, folder, setting, sent, edge, end, slicer, monitored, lane_run):
    """The monitor's in-service height on the transistor lane. The stimulus is deterministic, so each run repeats the
    same samples, and three more runs halve each phase-0 sample's flip code with the monitor at a code of its own for
    every sample, starting from the code of its sample in the first run. The walk's edges with a target of 1 follow
    from the flip codes and the data levels. Returns the most data errors of the search runs."""
    rises, instants = monitored
    time, signal, received, centre = lane_run
    codes, volts = threshold_curve(slicer)
    half = point["vdd"] / 2
    symbols = np.rint((instants - centre) / UI).astype(int)
    if np.any(symbols % 4) or np.any(np.abs(instants - centre - symbols * UI) > UI / 4):
        raise ValueError("the monitor's instants are not phase 0's")
    levels = received[symbols]
    predicted = np.interp(np.interp(instants, time, signal), volts, codes)
    worst, run = 0, 0

    def decide(trial):
        nonlocal worst, run
        run += 1
        times = np.concatenate([[0.0], instants - PERIOD / 2])
        (folder / f"monitor_search{run}").mkdir(parents=True, exist_ok=True)
        search_time, search_wave, _ = transient(point, folder / f"monitor_search{run}", setting, sent, edge, end,
                                                (times, np.concatenate([[trial[0]], trial])))
        found, decided = monitor_reads(search_time, search_wave["v(ckm)"], search_wave["v(m)"], half, rises[0] - UI,
                                       rises[-1] + UI)
        if found.size != rises.size or np.any(np.abs(found - rises) > 1e-12):
            raise ngspice.SimulationError("the monitor's clock moved between the search runs")
        again, _ = decisions(search_time, search_wave, point, edge, SETTLE + COMPARED)
        errors, _ = pam4.compare(sent, again[SETTLE:], lags=[SETTLE + lag for lag in range(-2, 3)])
        worst = max(worst, errors)
        return decided

    flips, saturated = monitor.search(predicted, decide)
    edges = monitor.search_edges(flips, saturated, levels)
    heights = np.array([np.interp(upper + 0.5, codes, volts) - np.interp(lower - 0.5, codes, volts)
                        for lower, upper in edges])
    compared = sent[SETTLE:SETTLE + COMPARED]
    openings = pam4.openings_at(time, signal, compared, centre + SETTLE * UI)
    print(f"note: the monitor's height on transistors comes from {len(monitor.SEARCH_STEPS)} more runs of the same "
          f"stimulus, which halve the flip code of each of its {flips.size} phase-0 samples; {int(saturated.sum())} "
          "samples ended at an end of their window")
    for (lower, upper), height, opening, name in zip(edges, heights, openings, ("lower", "middle", "upper")):
        print(f"monitor_{name}_edges = {lower} {upper}")
        print(f"monitor_height_{name}_mv = {height * 1e3:.2f}")
        print(f"opening_{name}_mv = {opening * 1e3:.2f}")
    print(f"monitor_height_mv = {heights.min() * 1e3:.2f}")
    print(f"monitor_height_error_mv = {monitor.height_error(heights, openings) * 1e3:.2f}")
    print(f"monitor_search_errors = {worst}")
    return worst


def report_cpu(spent):
    for part, seconds in spent.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(spent.values()):.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, model.ModelError, ValueError) as problem:
        print(f"lane failed: {problem}", file=sys.stderr)
        sys.exit(1)
