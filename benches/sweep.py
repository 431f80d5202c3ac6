import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RULE_FILES = (ROOT / "signoff" / "grips.limits.toml", ROOT / "signoff" / "grips.toml")
RESULTS = ROOT / "doc" / "runs"
RUN = ROOT / "build" / "run"

BLOCKS = ("vga", "ldo", "ctle", "vga_ctle", "slicer")
LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
# case, locked corner, changes
CROSSINGS = (
    ("ss_hot_rc0.8", "ss_hot", {"rscale": 0.8, "cscale": 0.8}),
    ("ss_cold_rc0.8", "ss_cold", {"rscale": 0.8, "cscale": 0.8}),
    ("ff_hot_rc1.2", "ff_hot", {"rscale": 1.2, "cscale": 1.2}),
    ("ff_cold_rc1.2", "ff_cold", {"rscale": 1.2, "cscale": 1.2}),
    ("ff_hot_vdd0.665", "ff_hot", {"vdd": 0.665}),
    ("ff_cold_vdd0.665", "ff_cold", {"vdd": 0.665}),
    ("ss_hot_vdd0.735", "ss_hot", {"vdd": 0.735}),
    ("ss_cold_vdd0.735", "ss_cold", {"vdd": 0.735}),
)
WIRES = tuple((f"{corner}_wires2", corner, {"wscale": 2.0}) for corner in LOCKED)
NINE_DB = tuple((f"{corner}_9db", corner, {"lossdb": 9.0}) for corner in LOCKED)
# the channel bench has no transistors, so no sweep runs it
SWEEPS = {
    "crossed": {"benches": BLOCKS, "cases": CROSSINGS, "results": "crossed_corners.csv"},
    "wires": {"benches": BLOCKS + ("lane",), "cases": WIRES, "results": "wires_doubled.csv"},
    # the two stretch rows run in sign-off at two corners each, and here at all five
    "stretch": {"benches": ("lane",), "cases": NINE_DB + WIRES, "results": "stretch.csv"},
}
# every ngspice run of a bench is single-threaded, so this bounds the simulations at once
WORKERS = 3
# only a hung process meets this; a lane takes 10 to 20 CPU minutes
TIMEOUT_S = 3600
LONGEST_FIRST = ("lane", "slicer")

COLUMNS = ("case", "bench", "figure", "value", "min", "max", "verdict")
FAILING = ("fail", "missing", "run failed")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class RuleError(ValueError):
    pass


# judging

def figures(text):
    """{name: value} of a bench's lines 'name = number', names in lower case; a garbled number is a ValueError.

    Lines that are not of the form 'name = ...' (notes, per-seed lines) are not figures.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"garbled figure line '{line.strip()}'") from None
    return found


def _bound(row, key):
    if key not in row:
        return None
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"row {row.get('name', '?')}: {key} is not a number")
    return float(value)


def applies(row, corner, changes):
    """Whether a row judges a run at the locked corner with changes: its corners list and its 'at' values hold."""
    if "corners" in row and corner not in row["corners"]:
        return False
    for key, wanted in row.get("at", {}).items():
        wanted = wanted if isinstance(wanted, list) else [wanted]
        if key not in changes or changes[key] not in wanted:
            return False
    return True


def limits(rows, bench, corner, changes):
    """{figure: (min, max)} of the rows that judge bench at this case; where rows share a figure the tighter
    bounds hold. A row without a bench.name figure or without min and max is a RuleError."""
    found = {}
    for row in rows:
        figure = row.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1:
            raise RuleError(f"row {row.get('name', '?')}: the figure must be BENCH.NAME, not {figure!r}")
        owner, name = figure.lower().split(".")
        if owner != bench or not applies(row, corner, changes):
            continue
        low, high = _bound(row, "min"), _bound(row, "max")
        if low is None and high is None:
            raise RuleError(f"row {row.get('name', '?')}: neither min nor max")
        old_low, old_high = found.get(name, (None, None))
        if old_low is not None:
            low = old_low if low is None else max(low, old_low)
        if old_high is not None:
            high = old_high if high is None else min(high, old_high)
        found[name] = (low, high)
    return found


def verdict(value, low, high):
    """'pass', 'fail', 'missing' (a row without its figure) or 'no row' (a figure that is printed only)."""
    if low is None and high is None:
        return "no row"
    if value is None:
        return "missing"
    if not math.isfinite(value):
        return "fail"
    if low is not None and value < low:
        return "fail"
    if high is not None and value > high:
        return "fail"
    return "pass"


def failure(status, error):
    """The last error line of a run that exited non-zero, or its exit status; None for a run that exited 0."""
    if status == 0:
        return None
    lines = [line.strip() for line in (error or "").splitlines() if line.strip()]
    return lines[-1] if lines else f"exit status {status}"


def judge(case, bench, status, output, error, bounds):
    """Result lines (dicts of COLUMNS) of one run: every printed figure and every row's figure, or one line
    'run failed' with the last error line when the run failed or printed a garbled figure."""
    failed = failure(status, error)
    if failed is None:
        try:
            found = figures(output)
        except ValueError as problem:
            failed = str(problem)
    if failed is not None:
        return [{"case": case, "bench": bench, "figure": "", "value": failed, "min": "", "max": "",
                 "verdict": "run failed"}]
    lines = []
    for name in list(found) + [name for name in bounds if name not in found]:
        low, high = bounds.get(name, (None, None))
        value = found.get(name)
        lines.append({"case": case, "bench": bench, "figure": name, "value": "" if value is None else f"{value:g}",
                      "min": "" if low is None else f"{low:g}", "max": "" if high is None else f"{high:g}",
                      "verdict": verdict(value, low, high)})
    return lines


def rows(paths=RULE_FILES):
    """The [[spec]] rows of the locked limits file and of the project's file."""
    found = []
    for path in paths:
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    if not found:
        raise RuleError("no [[spec]] rows")
    return found


def at_text(changes):
    return ",".join(f"{key}={value:g}" for key, value in changes.items())


# running

def simulate(bench, case, corner, changes, run_root, timeout=TIMEOUT_S):
    """(exit status, stdout, stderr) of one bench run in run_root/bench/case. A time-out is a failed run."""
    folder = pathlib.Path(run_root) / bench / case
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [sys.executable, str(ROOT / "benches" / f"{bench}.py"), "--corner", corner, "--dir", str(folder)]
    if changes:
        command += ["--at", at_text(changes)]
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        output, error = process.communicate(timeout=timeout)
        status = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, error = process.communicate()
        status = -1
        error = (error or "") + f"\ntimed out after {timeout} s\n"
    (folder / "bench.out").write_text(output or "")
    (folder / "bench.err").write_text(error or "")
    return status, output or "", error or ""


def write(lines, path, sweep):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by benches/sweep.py {sweep} (`make {sweep}`); figures from the schematic; a failed "
                     "run has one line with its last error line as the value\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--dir", help="run folder, one sub-folder a bench and case")
    parser.add_argument("--out", help="results file")
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulations at once")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 8:
        parser.error("--workers must lie from 1 to 8")
    sweep = SWEEPS[args.sweep]
    folder = args.dir or str(RUN / args.sweep)
    out = args.out or str(RESULTS / sweep["results"])
    spec = rows()
    jobs = [(bench, case, corner, changes) for case, corner, changes in sweep["cases"] for bench in sweep["benches"]]
    bounds = {(bench, case): limits(spec, bench, corner, changes) for bench, case, corner, changes in jobs}

    results = {}
    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        running = {pool.submit(simulate, bench, case, corner, changes, folder): (bench, case)
                   for bench, case, corner, changes in sorted(jobs, key=lambda job: job[0] not in LONGEST_FIRST)}
        for future in concurrent.futures.as_completed(running):
            bench, case = running[future]
            try:
                results[bench, case] = future.result()
            except OSError as problem:
                results[bench, case] = (-1, "", f"could not run: {problem}")
            print(f"{case} {bench}: exit {results[bench, case][0]} at {time.monotonic() - began:.0f} s", flush=True)

    lines = []
    for bench, case, _, _ in jobs:
        lines += judge(case, bench, *results[bench, case], bounds[bench, case])
    write(lines, out, args.sweep)
    misses = [line for line in lines if line["verdict"] in FAILING]
    for line in misses:
        print(f"{line['verdict']}: {line['case']} {line['bench']} {line['figure']} = {line['value']} "
              f"(min {line['min'] or '-'}, max {line['max'] or '-'})")
    judged = sum(line["verdict"] != "no row" for line in lines)
    print(f"{judged} judged lines, {len(misses)} failing, written to {out}")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuleError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"sweep failed: {problem}", file=sys.stderr)
        sys.exit(1)
