import argparse
import json
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import characterise  # noqa: E402
import model  # noqa: E402
import monitor  # noqa: E402
import ngspice  # noqa: E402
import reset  # noqa: E402

ROOT = model.ROOT
OFFSET_SEED = 7
SLICER_SIGMA_MV = 12.0
STAGE_SIGMA_MV = {"vga": 4.0, "ctle": 4.0, "postamp": 5.0}
TRAIN_LIMIT_US = 50.0
# no trim cancels 320 mV: code -128 lies near -250 mV on the slicer bench, and the characterisation's coarse end
# of the curve near -281 mV
UNREACHABLE_MV = 320.0
# an upper slicer whose trim lands near +60 codes leaves no room for trim + Vo inside the dac
NO_ROOM_MV = -120.0
# 30 mVppd stays below the target even at code 15 in the top coarse state
WEAK_VINPPD = 0.03
# training starts in coarse state 2, so 330 mVppd ends in state 0 and 70 mVppd in state 3 only through handovers
STRONG_HANDOVER_VINPPD = 0.33
WEAK_HANDOVER_VINPPD = 0.07
INJECTS = 5
# the checker is self-synchronising, so one flipped bit counts three mismatches
MISMATCHES_PER_INJECT = 3


def cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def offsets(seed=OFFSET_SEED):
    """Seeded input offsets in mV: twelve slicers and the three stages ahead of them, as plusargs."""
    draw = np.random.default_rng(seed)
    found = {f"slicer{s}_offset_mv": round(float(v), 3) for s, v in enumerate(draw.normal(0, SLICER_SIGMA_MV, 12))}
    for stage, sigma in STAGE_SIGMA_MV.items():
        found[f"{stage}_offset_mv"] = round(float(draw.normal(0, sigma)), 3)
    found["monitor_offset_mv"] = round(float(draw.normal(0, SLICER_SIGMA_MV)), 3)
    return found


def best_boost(characterisation):
    instants = model.model_params.render(characterisation)[1]
    return int(np.argmax(instants["linear_eyes"]))


class Bench:
    def __init__(self, characterisation, folder):
        self.characterisation = characterisation
        self.folder = pathlib.Path(folder)
        self.boost = best_boost(characterisation)
        self.offsets = offsets()

    def run(self, name, program, vinppd=0.24, characterisation=None, **options):
        settings = dict(self.offsets)
        settings.update(options)
        if program not in ("loopback",):
            settings.setdefault("boost", self.boost)
        return model.simulate(characterisation or self.characterisation, self.folder / name, program, vinppd,
                              **settings)


def mission(result, vinppd):
    problems = []
    if result["state"] != 3 or result["flags"] != "none" or result["mission_clean"] != 1:
        problems.append(f"state {result['state']}, flags {result['flags']}")
    if "train_us" not in result or result["train_us"] > TRAIN_LIMIT_US:
        problems.append(f"train_us {result.get('train_us')}")
    if result.get("checker_lock") != 1 or result.get("checked_words", 0) <= 0:
        problems.append(f"checker lock {result.get('checker_lock')}, {result.get('checked_words')} words checked")
    if result.get("errors") != 0 or result.get("decision_errors") != 0:
        problems.append(f"{result.get('errors')} checker errors, {result.get('decision_errors')} decision errors")
    detail = (f"{vinppd * 1e3:.0f} mVppd, train_us {result.get('train_us')}, code {result['vga_code']}, coarse state "
              f"{result['coarse']}, {result.get('checked_words')} words checked")
    return problems, detail


def case_mission_240(bench):
    return mission(bench.run("mission_240", "train", 0.24), 0.24)


def case_mission_120(bench):
    return mission(bench.run("mission_120", "train", 0.12), 0.12)


def flagged(result, flag, state):
    problems = []
    if result[f"flag_{flag}"] != 1:
        problems.append(f"{flag} not raised (flags {result['flags']})")
    if result["state"] != state:
        problems.append(f"state {result['state']}, not {state}")
    if "train_us" in result:
        problems.append("train_us printed")
    return problems, f"flags {result['flags']}, state {result['state']}"


def case_cal_fail(bench):
    result = bench.run("cal_fail", "train", 0.24, slicer5_offset_mv=UNREACHABLE_MV)
    return flagged(result, "cal_fail", 4)


def case_cal_no_room(bench):
    result = bench.run("cal_no_room", "train", 0.24, slicer5_offset_mv=NO_ROOM_MV)
    problems, detail = flagged(result, "cal_fail", 4)
    trim = result["trim5"]
    if not 128 - result["target"] <= trim <= 126:
        problems.append(f"trim {trim} is not inside the room that only the Vo bound catches")
    return problems, f"{detail}, trim {trim}"


def case_agc_saturated(bench):
    result = bench.run("agc_saturated", "train", WEAK_VINPPD)
    problems, detail = flagged(result, "agc_saturated", 3)
    if (result["vga_code"], result["coarse"]) != (15, 3):
        problems.append(f"ended at code {result['vga_code']}, coarse state {result['coarse']}")
    return problems, detail


def handover(result, vinppd, state):
    problems, detail = mission(result, vinppd)
    if result["coarse"] != state:
        problems.append(f"ended in coarse state {result['coarse']}, not {state}")
    return problems, f"{detail}, {result['agc_steps']} AGC steps in {result['agc_rounds']} rounds"


def case_handover_down(bench):
    result = bench.run("handover_down", "train", STRONG_HANDOVER_VINPPD)
    return handover(result, STRONG_HANDOVER_VINPPD, 0)


def case_handover_up(bench):
    result = bench.run("handover_up", "train", WEAK_HANDOVER_VINPPD)
    return handover(result, WEAK_HANDOVER_VINPPD, 3)


def case_cal_timeout(bench):
    result = bench.run("cal_timeout", "stop", 0.24, stop_ns=100, timeout=256)
    return flagged(result, "cal_timeout", 4)


def case_agc_timeout(bench):
    result = bench.run("agc_timeout", "stop", 0.24, stop_ns=700, timeout=256)
    return flagged(result, "agc_timeout", 4)


def scan_points(result, prefix):
    """(codes, errors) of a printed margin scan, in the order scanned."""
    count = result[f"{prefix}_points"]
    try:
        codes = np.array([result[f"{prefix}_code{i}"] for i in range(count)])
        errors = np.array([result[f"{prefix}_errors{i}"] for i in range(count)])
    except KeyError as missing:
        raise model.ModelError(f"the scan printed no {missing}") from None
    if np.any(np.diff(codes) <= 0):
        raise model.ModelError("the scan's codes do not rise")
    return codes, errors


def scan_shape(codes, errors, mission_code, low, high, valid):
    """Problems with a margin scan: the mission code must sit in a zero-error run that errors bound on both sides,
    and the errors at each end must be at least those next to the run."""
    if codes.size < 5:
        return [f"only {codes.size} points"]
    problems = []
    if not valid:
        problems.append("margin not valid")
    if not low <= mission_code <= high:
        problems.append(f"mission code {mission_code} outside the run {low} to {high}")
    inside = (codes >= low) & (codes <= high)
    if not inside.any() or errors[inside].any():
        problems.append("the run holds errors or no point")
    below, above = errors[codes < low], errors[codes > high]
    if below.size < 2 or above.size < 2 or below[-1] == 0 or above[0] == 0:
        problems.append("the zero-error run is not bounded on both sides")
    elif below[0] < below[-1] or above[-1] < above[0] or below.max() <= below[-1] or above.max() <= above[0]:
        problems.append("errors do not grow towards the ends")
    return problems


def case_margin_scan(bench):
    slicer = 1
    result = bench.run("margin_scan", "scan", 0.24, scan_slicer=slicer, scan_span=64, scan_step_log=2,
                       scan_words_log=5)
    if result["state"] != 3:
        return [f"training ended in state {result['state']}"], ""
    codes, errors = scan_points(result, f"scan_m_s{slicer}")
    low, high = result[f"scan_m_s{slicer}_low"], result[f"scan_m_s{slicer}_high"]
    mission_code = result[f"scan_m_s{slicer}_mission"]
    problems = scan_shape(codes, errors, mission_code, low, high, result[f"scan_m_s{slicer}_valid"])
    return problems, f"run {low} to {high} about {mission_code}, end errors {errors[0]} and {errors[-1]}"


# the coarse step of the boost program's scans in the harness (EdgeStepLog)
EDGE_STEP = 16


def case_scan_edges(bench):
    """The boost program's edges, a coarse scan refined by halving, must land where a scan of every code puts them."""
    # slicer 2, because on the committed tt characterisation slicer 1's upper edge lies on the coarse grid
    slicer = 2
    result = bench.run("scan_edges", "scan", 0.24, scan_slicer=slicer, scan_span=48, scan_step_log=0,
                       scan_words_log=5, scan_edges=1)
    if result["state"] != 3:
        return [f"training ended in state {result['state']}"], ""
    if not result[f"scan_m_s{slicer}_valid"] or not result[f"scan_e_s{slicer}_valid"]:
        return ["a scan found no zero-error run"], ""
    low, high = result[f"scan_m_s{slicer}_low"], result[f"scan_m_s{slicer}_high"]
    edge_low, edge_high = result[f"scan_e_s{slicer}_edge_low"], result[f"scan_e_s{slicer}_edge_high"]
    mission_code = result[f"scan_m_s{slicer}_mission"]
    problems = []
    if (mission_code - low) % EDGE_STEP == 0 or (high - mission_code) % EDGE_STEP == 0:
        problems.append(f"an edge of {low} to {high} lies on the coarse grid about {mission_code}, so the case "
                        "does not try the refinement")
    if (edge_low, edge_high) != (low, high):
        problems.append(f"edges {edge_low} to {edge_high} against {low} to {high} code by code")
    if result["scan_edges_margin"] != min(mission_code - low, high - mission_code):
        problems.append(f"margin {result['scan_edges_margin']} about {mission_code}")
    return problems, f"edges {edge_low} to {edge_high} about {mission_code}, as code by code"


# a threshold DAC whose step above zero is this many times the one below, and its inverse
STEP_RATIO = 1.1
CENTRE_CODES = 1.0


def unequal_steps(characterisation, ratio):
    """The characterisation with a threshold DAC of two straight steps about code 0, the one above ratio times the one
    below, whose mean is the measured curve's mean step between codes -50 and 50, so that only the logic is tried."""
    slicer = characterisation["slicer"]
    codes, volts = np.asarray(slicer["codes"], float), np.asarray(slicer["threshold_v"], float)
    zero = float(np.interp(0, codes, volts))
    mean = (np.interp(50, codes, volts) - np.interp(-50, codes, volts)) / 100
    if mean <= 0:
        raise ValueError("the DAC's curve does not rise through code 0")
    above, below = 2 * ratio / (1 + ratio) * mean, 2 / (1 + ratio) * mean
    changed = json.loads(json.dumps(characterisation))
    changed["slicer"]["threshold_v"] = [float(zero + (above if code > 0 else below) * code) for code in codes]
    return changed


def centre_misses(characterisation, offsets_mv, codes, centres):
    """Distance in codes from each slicer's code to the code whose threshold (curve plus the slicer's offset) lies at
    its eye's centre; slicer 3k + j sits in eye j."""
    slicer = characterisation["slicer"]
    curve_codes, volts = np.asarray(slicer["codes"], float), np.asarray(slicer["threshold_v"], float)
    misses = []
    for s, code in enumerate(codes):
        wanted = centres[s % 3] - offsets_mv[f"slicer{s}_offset_mv"] * 1e-3
        if not volts[0] <= wanted <= volts[-1]:
            raise ValueError(f"slicer {s}'s eye centre lies outside the DAC's curve")
        misses.append(code - float(np.interp(wanted, volts, curve_codes)))
    return np.array(misses)


def centred(bench, ratio, name):
    """Training on a DAC with unequal steps about zero, and the model's eye over the mission words that follow it:
    every mission threshold must end within CENTRE_CODES of its eye's centre."""
    characterisation = unequal_steps(bench.characterisation, ratio)
    trained = bench.run(name, "train", 0.24, characterisation, dump_mission=1, mission_words=32)
    problems, detail = mission(trained, 0.24)
    if problems:
        return problems, detail
    codes = [int(trained[f"dac{s}"]) for s in range(12)]
    centres = model.eye_centres(trained, bench.folder / name / "eye.txt")
    misses = centre_misses(characterisation, bench.offsets, codes, centres)
    worst = int(np.argmax(np.abs(misses)))
    if abs(misses[worst]) > CENTRE_CODES:
        problems.append(f"slicer {worst} sits {misses[worst]:+.2f} codes from its eye centre")
    return problems, f"codes {codes}, largest miss {misses[worst]:+.2f} codes (slicer {worst}), train_us {trained['train_us']}"


def case_centre_step_above(bench):
    return centred(bench, STEP_RATIO, "centre_step_above")


def case_centre_step_below(bench):
    return centred(bench, 1 / STEP_RATIO, "centre_step_below")


def case_centre_no_pattern(bench):
    """Random symbols in place of the PRBS7 training pattern: the reference never locks, and training ends in mission
    at the arithmetic codes with centre_nolock set."""
    result = bench.run("centre_no_pattern", "random", 0.24, random_symbols=16)
    problems, detail = flagged(result, "centre_nolock", 3)
    step = (2 * result["target"] + 1) // 3
    arithmetic = [result[f"trim{s}"] + (-step, 0, step)[s % 3] for s in range(12)]
    codes = [result[f"dac{s}"] for s in range(12)]
    if codes != arithmetic:
        problems.append(f"codes {codes} are not the arithmetic {arithmetic}")
    return problems, f"{detail}, codes at trim and trim +-{step}"


def case_loopback(bench):
    result = bench.run("loopback", "loopback", 0.24, injects=INJECTS)
    problems = []
    if result["checker_lock"] != 1:
        problems.append("checker not locked")
    if result["errors"] != MISMATCHES_PER_INJECT * INJECTS:
        problems.append(f"{result['errors']} errors for {INJECTS} injected bits")
    return problems, f"{result['errors']} errors in {result['checked_words']} words"


# the model's monitor against the waveform's openings, as the model bench's row
MONITOR_LIMIT_MV = 10.0
# a post-cursor this large against the pulse's peak closes every eye
ECHO = 0.9


def monitor_scan(result):
    """Problems with a monitor scan that must find every eye open, with the data clean while it ran."""
    problems = []
    if result["state"] != 3:
        return [f"training ended in state {result['state']}"]
    if result["monitor_done"] != 1 or result["monitor_closed"] or result["monitor_timeout"] or result["monitor_limit"]:
        problems.append(f"scan done {result['monitor_done']}, closed {result['monitor_closed']}, time-out "
                        f"{result['monitor_timeout']}, limit {result['monitor_limit']}")
    if result["monitor_lag_valid"] != 1:
        problems.append("no lag found")
    if result["errors"] != 0 or result["decision_errors"] != 0 or result["checker_lock"] != 1:
        problems.append(f"{result['errors']} checker errors and {result['decision_errors']} decision errors while the "
                        "monitor scanned")
    return problems


def case_monitor_mission(bench):
    """The monitor maps the three eyes in mission on the PRBS7 traffic, every eye open, the data clean, and the
    smallest in-service height within MONITOR_LIMIT_MV of the waveform's smallest opening."""
    result = bench.run("monitor_mission", "monitor", 0.24, dump_mission=32)
    problems = monitor_scan(result)
    if problems:
        return problems, ""
    slicer = bench.characterisation["slicer"]
    heights = monitor.heights(result, slicer["codes"], slicer["threshold_v"])
    openings = model.openings(result, bench.folder / "monitor_mission" / "eye.txt")
    error = monitor.height_error(heights, openings)
    if error * 1e3 > MONITOR_LIMIT_MV:
        problems.append(f"height {heights.min() * 1e3:.1f} mV against an opening of {openings.min() * 1e3:.1f} mV")
    return problems, (f"lag {result['monitor_lag']}, heights {' '.join(f'{h * 1e3:.1f}' for h in heights)} mV against "
                      f"{' '.join(f'{o * 1e3:.1f}' for o in openings)}, {result['monitor_us']:.1f} us, "
                      f"{result['checked_words']} words clean")


def echoed(characterisation, echo=ECHO):
    """The characterisation with the channel's pulse plus echo times itself one UI later."""
    changed = json.loads(json.dumps(characterisation))
    pulse = np.asarray(changed["channel"]["pulse_v"], float)
    shift = int(round(changed["ui_s"] / changed["channel"]["dt_s"]))
    if not 0 < shift < pulse.size:
        raise ValueError("the channel's pulse is shorter than a UI")
    later = np.zeros_like(pulse)
    later[shift:] = pulse[:-shift]
    changed["channel"]["pulse_v"] = [float(v) for v in pulse + echo * later]
    return changed


def case_monitor_closed(bench):
    """A channel whose echo closes every eye: training ends in mission with a flag, and the monitor's scan ends with
    every eye closed and the closed flag set."""
    result = bench.run("monitor_closed", "monitor", 0.24, echoed(bench.characterisation))
    if result["state"] != 3:
        return [f"training ended in state {result['state']}, so no scan ran"], ""
    problems = []
    if result["monitor_done"] != 1 or result["monitor_closed"] != 1 or result["monitor_timeout"]:
        problems.append(f"scan done {result['monitor_done']}, closed {result['monitor_closed']}, time-out "
                        f"{result['monitor_timeout']}")
    open_eyes = [eye for eye in range(3) if result[f"monitor_eye{eye}_valid"] or not result[f"monitor_eye{eye}_closed"]]
    if open_eyes:
        problems.append(f"eyes {open_eyes} not reported closed")
    return problems, f"flags {result['flags']}, every eye closed, {result['monitor_us']:.1f} us"


CASES = [case_mission_240, case_mission_120, case_handover_down, case_handover_up, case_cal_fail, case_cal_no_room,
         case_agc_saturated, case_cal_timeout, case_agc_timeout, case_margin_scan, case_scan_edges, case_loopback,
         case_centre_step_above, case_centre_step_below, case_centre_no_pattern, case_monitor_mission,
         case_monitor_closed]


def blocks_at_typical(folder):
    """The model's parameters from block runs at tt in this run's folder. The cases' stimuli are set for tt."""
    point = ngspice.corner()
    if point["name"] != "tt":
        raise ValueError(f"the logic bench runs at tt, not at {point['name']}")
    began = cpu()
    found = characterise.characterise(point, folder)
    print("note: model parameters from block runs at tt in this run")
    print(f"cpu_characterise_s = {cpu() - began:.1f}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--characterisation", help="model parameters from this file, in place of block runs at tt")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "run" / "logic")))
    parser.add_argument("--case", action="append", help="run only these cases")
    args = parser.parse_args(argv)
    if args.characterisation:
        path = pathlib.Path(args.characterisation)
        characterisation = json.loads(path.read_text())
        print(f"note: model parameters from {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    else:
        characterisation = blocks_at_typical(pathlib.Path(args.dir) / "characterise")
    bench = Bench(characterisation, args.dir)
    print(f"note: seeded offsets (seed {OFFSET_SEED}): slicers {SLICER_SIGMA_MV} mV sigma, stages "
          + ", ".join(f"{stage} {sigma} mV" for stage, sigma in STAGE_SIGMA_MV.items()))
    print(f"note: boost {bench.boost}, the best linear eye of the characterisation")
    failures = 0
    began = cpu()
    for case in CASES:
        name = case.__name__.removeprefix("case_")
        if args.case and name not in args.case:
            continue
        problems, detail = case(bench)
        failures += bool(problems)
        print(f"{'FAIL' if problems else 'PASS'} {name}: {'; '.join(problems) if problems else detail}")
    print(f"failures = {failures}")
    print(f"cpu_cases_s = {cpu() - began:.1f}")
    if not args.case:
        count = reset.run(sorted((ROOT / "rtl").glob("*.sv")), pathlib.Path(args.dir) / "reset")
        print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, RuntimeError, ValueError, OSError, KeyError) as problem:
        print(f"logic bench failed: {problem!r}", file=sys.stderr)
        sys.exit(1)
