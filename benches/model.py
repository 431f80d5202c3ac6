import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_params  # noqa: E402
import ngspice  # noqa: E402
import pam4  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI_PS = pam4.UI * 1e12
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
# Icarus prints $error as ERROR, $fatal as FATAL, and its own run-time faults as VVP ERROR
FAULT = re.compile(r"(?im)^\s*(error|fatal|vvp error)\b|\berror:|assert(ion)? fail|segmentation fault|internal error")
# notes that Icarus prints for rtl/ while it compiles; they change nothing
COMPILE_NOTES = re.compile(r"sorry: (constant selects in always_\* processes|case unique/unique0 qualities are ignored)", re.I)
TRAINING = ["state", "mission_clean", "flags", "vga_code", "coarse", "boost", "agc_steps", "agc_rounds"]
TRAINING += [f"trim{s}" for s in range(12)] + [f"dac{s}" for s in range(12)] + ["mon_trim", "mon_code"]
COUNT = ["decision_errors", "decisions", "checker_lock", "errors", "checked_words", "bubbles"]
EXPECTED = {
    "train": TRAINING,
    "stop": TRAINING,
    "scan": TRAINING,
    "boost": TRAINING + ["best_boost"] + [f"boost_trained_{b}" for b in range(8)],
    "eye": ["vga_code", "coarse", "boost", "dump_start_ps"] + [f"dac{s}" for s in range(12)] + COUNT,
    "random": TRAINING,
    "loopback": ["checker_lock", "errors", "checked_words", "injects"],
    "monitor": TRAINING,
}
MONITOR = ["monitor_done", "monitor_closed", "monitor_timeout", "monitor_limit", "monitor_us", "monitor_lag_valid",
           "monitor_lag", "monitor_lag_misses", "monitor_trim"]
MONITOR += [f"monitor_eye{k}_{part}" for k in range(3) for part in ("lower", "upper", "valid", "closed", "limit")]
DEFAULT_BOUND_US = {"train": 60, "stop": 60, "scan": 80, "boost": 300, "eye": 30, "random": 200, "loopback": 10,
                    "monitor": 120}


class ModelError(RuntimeError):
    pass


def sources():
    model = ROOT / "model"
    package = model / "lane_params.sv"
    blocks = sorted(path for path in model.glob("*.sv") if path != package)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not package.exists() or not blocks or not rtl:
        raise ModelError("model/ or rtl/ holds no SystemVerilog to compile")
    return [package] + blocks + rtl + [ROOT / "tb" / "lane_tb.sv"]


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise ModelError(f"{name} is not on PATH")
    return found


def compile_harness(folder):
    target = folder / "lane.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-I", str(ROOT / "tb"), "-o", str(target)] + [str(path) for path in sources()],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if not COMPILE_NOTES.search(line)]
    if done.returncode != 0 or not target.exists() or any(FAULT.search(line) for line in lines):
        raise ModelError(f"iverilog failed, see {folder / 'compile.log'}")
    return target


def parse(text):
    """{name: value} of the 'name = value' lines; numbers become int or float, anything else stays a string."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            found[name] = value
            continue
        if not np.isfinite(number):
            raise ModelError(f"{name} printed as {value}")
        found[name] = int(number) if re.fullmatch(r"[-+]?\d+", value) else number
    return found


def check(result, program, text, log):
    if bad := FAULT.search(text):
        raise ModelError(f"the model run printed '{bad.group(0).strip()}', see {log}")
    if result.get("done") != 1:
        raise ModelError(f"the model run did not finish, see {log}")
    missing = [name for name in EXPECTED[program] if name not in result]
    if missing:
        raise ModelError(f"the model run printed no {', '.join(missing)}, see {log}")
    if "flags" in result:
        clean = result["flags"] == "none" and result.get("mission_clean") == 1
        if clean and "train_us" not in result:
            raise ModelError(f"training ended clean but printed no train_us, see {log}")
        if not clean and "train_us" in result:
            raise ModelError(f"training printed train_us with flags '{result['flags']}', see {log}")
        if result.get("state") == 3 and program in ("train", "random") and not all(name in result for name in COUNT):
            raise ModelError(f"the run reached mission but printed no checker counts, see {log}")
        if result.get("state") == 3 and program == "monitor" and not all(name in result for name in MONITOR + COUNT):
            raise ModelError(f"the run reached mission but printed no monitor scan, see {log}")
    if program == "boost":
        check_sweep(result, log)


def check_sweep(result, log):
    """The boost program's sweep: every boost trained (1), untrained (0) or skipped past the peak (-1), the skipped
    ones a tail after boost 2 with no margin or width, the others with both, and the best a boost that trained."""
    states = [result[f"boost_trained_{b}"] for b in range(8)]
    if any(state not in (-1, 0, 1) for state in states):
        raise ModelError(f"the boost program printed boost_trained {states}, see {log}")
    run = 8 - states.count(-1)
    if run < 3 or states[run:] != [-1] * (8 - run):
        raise ModelError(f"the boost program skipped boosts {states} other than a tail after boost 2, see {log}")
    for b in range(8):
        printed = [name for name in (f"boost_margin_{b}", f"boost_width_{b}") if name in result]
        if len(printed) != (2 if b < run else 0):
            raise ModelError(f"boost {b} ({states[b]} trained) printed {printed or 'no margin or width'}, see {log}")
    best = result["best_boost"]
    if best not in range(run) or (1 in states and states[best] != 1):
        raise ModelError(f"the boost program chose boost {best} of {states}, see {log}")


def plusargs(options):
    found = []
    for name, value in options.items():
        if isinstance(value, bool):
            value = int(value)
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise ModelError(f"option {name} is no plusarg name")
        found.append(f"+{name}={value}")
    return found


def simulate(characterisation, folder, program, vinppd, seed=1, **options):
    """Runs one program of tb/lane_tb.sv on the model made from the characterisation; returns the printed figures."""
    if program not in EXPECTED:
        raise ModelError(f"unknown program {program}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = str(characterisation.get("corner", "a characterisation"))
    summary = model_params.write(characterisation, folder / "lane.params", f"the {source} characterisation")
    program_file = compile_harness(folder)
    options.setdefault("max_us", DEFAULT_BOUND_US[program])
    command = ngspice.YIELDING + [tool("vvp"), "-n", str(program_file), f"+params={folder / 'lane.params'}", f"+program={program}",
               f"+vinppd={vinppd}", f"+seed={seed}", f"+dump={folder / 'eye.txt'}"] + plusargs(options)
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = folder / f"{program}.log"
    text = done.stdout + done.stderr
    log.write_text(" ".join(command) + "\n" + text)
    if done.returncode != 0:
        raise ModelError(f"vvp exit code {done.returncode}, see {log}")
    result = parse(done.stdout)
    check(result, program, text, log)
    result["linear_eyes"] = [float(eye) for eye in summary["linear_eyes"]]
    result["instants_ps"] = [float(instant) * 1e12 for instant in summary["instants"]]
    return result


def read_eye(path):
    """(time in s, slicer-input differential voltage) of an eye dump, one line a model step, time in ps."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise ModelError(f"{path} is garbled: {garbled}") from None
    if data.shape[1] != 2 or data.shape[0] < 16:
        raise ModelError(f"{path} needs two columns and at least 16 lines")
    time, signal = data[:, 0] * 1e-12, data[:, 1]
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean() + 1e-16:
        raise ModelError(f"{path} does not hold equal rising time steps")
    if not np.all(np.isfinite(signal)):
        raise ModelError(f"{path} holds a value that is not finite")
    return time, signal


def eye_samples(result, path, fine_step=1e-12):
    """An eye run's dump upsampled with the slicers' interpolation between steps, and the whole symbols in it:
    (time, signal, symbols, instant of the first, index of the first from the data start). The symbols are the
    harness's PRBS7 from its data start, and symbol n is sampled by phase n mod 4."""
    time, signal = read_eye(path)
    step = time[1] - time[0]
    factor = max(1, int(round(step / fine_step)))
    fine = model_params.upsample(signal, factor)
    grid = time[0] + np.arange(fine.size) * step / factor
    start = result["data_start_ps"] * 1e-12
    instant = result["instant_ps"] * 1e-12
    first = int(np.ceil((time[0] - start - instant) / pam4.UI + 0.5))
    last = int(np.floor((time[-1] - start - instant) / pam4.UI - 0.5))
    if last - first < 16:
        raise ModelError("the eye dump holds fewer than 16 whole symbols")
    sent = pam4.symbols(pam4.prbs7(2 * (last + 1)))
    return grid, fine, sent[first:last], start + first * pam4.UI + instant, first


def eye(result, path, fine_step=1e-12):
    """Eye heights (V), widths (UI) and best offsets (s) of an eye run's dump, over every whole symbol in it."""
    grid, fine, sent, first_time, _ = eye_samples(result, path, fine_step)
    heights, widths, best, _ = pam4.eyes(grid, fine, sent, first_time, step=grid[1] - grid[0])
    return heights, widths, best


def openings(result, path, fine_step=1e-12):
    """Each eye's opening at the sampling instant, in V, of an eye run's dump."""
    grid, fine, sent, first_time, _ = eye_samples(result, path, fine_step)
    return pam4.openings_at(grid, fine, sent, first_time)


def eye_centres(result, path, fine_step=1e-12):
    """Each eye's vertical centre at the sampling instant, in V, of an eye run's dump."""
    grid, fine, sent, first_time, _ = eye_samples(result, path, fine_step)
    return pam4.eye_centres(grid, fine, sent, first_time)


if __name__ == "__main__":
    import argparse
    import json

    parser = argparse.ArgumentParser()
    parser.add_argument("characterisation")
    parser.add_argument("program")
    parser.add_argument("--vinppd", type=float, default=0.24)
    parser.add_argument("--dir", default=str(ROOT / "build" / "model" / "run"))
    parser.add_argument("--set", action="append", default=[], help="name=value plusargs")
    args = parser.parse_args()
    extra = dict(item.split("=", 1) for item in args.set)
    figures = simulate(json.loads(pathlib.Path(args.characterisation).read_text()), args.dir, args.program,
                       args.vinppd, **extra)
    for key, value in figures.items():
        print(f"{key} = {value}")
