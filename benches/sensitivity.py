import argparse
import concurrent.futures
import contextlib
import json
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import budget  # noqa: E402
import characterise  # noqa: E402
import lane  # noqa: E402
import model  # noqa: E402
import ngspice  # noqa: E402
import sweep  # noqa: E402
from characterise import cpu  # noqa: E402

TARGET = 1e-12
SWINGS_MV = (40, 240, 5)
START_MV = 120
RUNS = 8
RESULTS = sweep.RESULTS / "sensitivity.txt"
# only a hung process meets this; a corner takes up to about 30 CPU minutes
TIMEOUT_S = 4 * 3600


class SearchError(ValueError):
    pass


# search

def grid(low, high, step):
    """The swings in mVppd from low to high in steps of step, whole numbers."""
    if any(isinstance(value, bool) or not isinstance(value, int) for value in (low, high, step)):
        raise SearchError("the grid takes whole millivolts")
    if not 0 < low < high or step <= 0 or (high - low) % step:
        raise SearchError(f"no grid from {low} to {high} mVppd in steps of {step}")
    return list(range(low, high + step, step))


def checked(swing, value):
    """A run's estimate as a float, or None where the logic did not reach mission cleanly."""
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SearchError(f"the estimate at {swing} mVppd is {value!r}, not a rate")
    return float(value)


def meets(value, target=TARGET):
    return value is not None and value <= target


def confirm(runs, sensitivity, swings, target=TARGET):
    """Refuses a sensitivity whose neighbour below was not run or met the target, and any run that disagrees with a
    single crossing at the sensitivity."""
    index = swings.index(sensitivity)
    if index > 0:
        below = swings[index - 1]
        if below not in runs:
            raise SearchError(f"{below} mVppd, below the sensitivity of {sensitivity} mVppd, was not run")
        if meets(runs[below], target):
            raise SearchError(f"the estimate meets {target:g} at {below} mVppd, below the sensitivity of "
                              f"{sensitivity} mVppd, so it does not fall with the swing")
    for swing, value in runs.items():
        if (swing >= sensitivity) != meets(value, target):
            raise SearchError(f"the estimate at {swing} mVppd ({value}) disagrees with a sensitivity of "
                              f"{sensitivity} mVppd, so it does not fall with the swing")


def search(estimate, swings, start=START_MV, runs=RUNS, target=TARGET):
    """The smallest swing of the grid at which estimate(swing) meets target, found by halving between a failing and
    a meeting run. Returns {"status": "found", "not reached" or "unresolved", "sensitivity": swing or None, "runs":
    {swing: estimate} in run order}. estimate gives None where the logic did not reach mission, which does not meet
    the target."""
    if start not in swings:
        raise SearchError(f"the start of {start} mVppd is not on the grid")
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise SearchError(f"the search needs a bound of at least one run, not {runs!r}")
    found = {}
    failing = meeting = None
    last = len(swings) - 1

    def outcome(status, sensitivity=None):
        if sensitivity is not None:
            confirm(found, sensitivity, swings, target)
        return {"status": status, "sensitivity": sensitivity, "runs": found}

    while True:
        if meeting is not None and (meeting == 0 or failing == meeting - 1):
            return outcome("found", swings[meeting])
        if failing == last:
            return outcome("not reached")
        if failing is None and meeting is None:
            index = swings.index(start)
        elif meeting is None:
            index = last
        elif failing is None:
            index = 0
        else:
            index = (failing + meeting) // 2
        if len(found) >= runs:
            return outcome("unresolved")
        swing = swings[index]
        found[swing] = checked(swing, estimate(swing))
        if meets(found[swing], target):
            meeting = index
        else:
            failing = index


# one swing

def at_swing(found, point, folder, swing, terms, noises):
    """(estimate, figures, state) of the model at one swing in mVppd. The lane bench's lines go to the swing's
    report.txt. noises holds the front end's noise by (code, coarse, boost), because it does not depend on the
    swing."""
    here = pathlib.Path(folder) / f"swing_{swing}"
    here.mkdir(parents=True, exist_ok=True)
    at = point | {"vinppd": swing / 1000}
    spent = {}
    began = cpu()
    with open(here / "report.txt", "w") as log, contextlib.redirect_stdout(log):
        try:
            boosted, setting = lane.boosted_setting(found, here / "boost", at["vinppd"], spent)
        except lane.Untrained as problem:
            print(f"note: {problem}")
            return None, {"trained": 0, "cpu": cpu() - began}, "did not reach mission"
        (here / "setting.json").write_text(json.dumps(setting))
        key = (setting["code"], setting["coarse"], setting["boost"])
        if key in noises:
            print(f"note: the noise at code {key[0]}, state {key[1]}, boost {key[2]} is the run of an earlier swing")
        else:
            noises[key] = lane.report_noise(at, pathlib.Path(folder) / "noise", setting, spent)
        noise = noises[key]
        run, dump, heights = lane.model_eye(found, here / "eye", at, setting, spent)
        rates = budget.report(run, dump, noise["rms_v"], noise["source"], **terms)
    figures = {"trained": 1, "clean": int(boosted.get("flags") == "none"), "estimate": float(sum(rates)),
               "vga_code": setting["code"], "coarse": setting["coarse"], "boost": setting["boost"],
               "noise_mv": noise["rms_v"] * 1e3, "model_eye_height_mv": float(min(heights)) * 1e3, "cpu": cpu() - began}
    # a training that ended with a flag does not count as meeting, whatever its estimate
    estimate = figures["estimate"] if figures["clean"] else None
    return estimate, figures, f"ended in mission with flags: {boosted.get('flags')}"


def print_swing(swing, figures, state):
    print(f"note: at {swing} mVppd the boost program {state}")
    formats = {"estimate": ".3e", "noise_mv": ".3f", "model_eye_height_mv": ".2f", "cpu": ".1f"}
    for name, value in figures.items():
        label = f"cpu_at_{swing}_s" if name == "cpu" else f"{name}_at_{swing}"
        print(f"{label} = {value:{formats.get(name, 'd')}}", flush=True)


def notes(swings, start, runs, terms):
    jitter = budget.JITTER_RMS_S * 1e12
    print(f"note: each estimate sums the three eyes' symbol error rates of the noise budget on the model's eye, at "
          f"the codes that the boost program ends on at that swing. It assumes Gaussian noise from the front end's "
          f".noise at those codes (noise_mv_at_<swing>), the slicers' own noise of "
          f"{terms['slicer_noise_rms'] * 1e3:.3f} mV rms and {jitter:.1f} ps rms of random clock jitter times the "
          "local slope, which no simulation gives, with each threshold at its eye's centre")
    print("note: every swing's budget lines are in its folder's report.txt")
    ends = ([f"{swings[0]} mVppd next if that meets {TARGET:g}"] if start != swings[0] else []) + \
        ([f"{swings[-1]} mVppd if it does not meet {TARGET:g}"] if start != swings[-1] else [])
    print(f"note: the search starts at {start} mVppd, runs {' and '.join(ends) or 'nothing else'}, then halves on the "
          f"{swings[1] - swings[0]} mV grid, at most {runs} runs. It assumes that the estimate meets {TARGET:g} at "
          "every swing above the sensitivity and at none below it, so a swing between two runs is not checked")
    print(f"note: a swing at which the boost program does not reach mission counts as not meeting {TARGET:g}. One "
          "that reaches mission with a flag (clean_at_<swing> = 0) counts by its estimate at the codes it ends on")
    print("note: the estimate is the model's, on schematic characterisations, and no transistor lane runs here")


def report(outcome, swings, target=TARGET):
    """Prints the outcome's figures; an unresolved search is a SearchError."""
    status, sensitivity = outcome["status"], outcome["sensitivity"]
    print(f"sensitivity_runs = {len(outcome['runs'])}")
    if status == "found":
        print("sensitivity_reached = 1")
        print(f"sensitivity_mvppd = {sensitivity}")
        if sensitivity == swings[0]:
            print(f"note: the estimate meets {target:g} at {sensitivity} mVppd, the lowest swing searched, so the "
                  f"sensitivity is {sensitivity} mVppd or better")
        else:
            print(f"note: {sensitivity - (swings[1] - swings[0])} mVppd, the swing below, does not meet {target:g}")
    elif status == "not reached":
        print("sensitivity_reached = 0")
        print(f"note: the estimate does not meet {target:g} at {swings[-1]} mVppd, the highest swing searched, so "
              "no sensitivity is given")
    else:
        meeting = [swing for swing, value in outcome["runs"].items() if meets(value, target)]
        failing = [swing for swing, value in outcome["runs"].items() if not meets(value, target)]
        raise SearchError(f"the search stopped at its bound of {len(outcome['runs'])} runs with the sensitivity "
                          f"above {max(failing, default=swings[0])} and at most {min(meeting, default=swings[-1])} "
                          "mVppd")


def corner_main(args):
    changes = ngspice.changes(args.at)
    if "vinppd" in changes:
        raise SearchError("the search sets vinppd itself")
    swings = grid(*args.swings)
    point = ngspice.corner(args.corner, **changes)
    folder = ngspice.work_folder("sensitivity", point, args.dir)
    began = cpu()

    # model parameters, once
    spent = {}
    found = characterise.characterise(point, folder / "characterise", spent)
    (folder / "characterisation.json").write_text(json.dumps(found, indent=1))
    print(f"note: the model's parameters come from block runs at {point['name']} in this run")
    print(f"cpu_characterise_s = {sum(spent.values()):.1f}")
    terms = lane.slicer_terms(found)
    notes(swings, args.start, args.runs, terms)
    print(f"target_estimate = {TARGET:g}")

    # search
    noises = {}

    def estimate(swing):
        value, figures, state = at_swing(found, point, folder, swing, terms, noises)
        print_swing(swing, figures, state)
        return value

    outcome = search(estimate, swings, args.start, args.runs)
    print(f"cpu_sensitivity_s = {cpu() - began:.1f}")
    report(outcome, swings)
    return 0


# every corner

def judged(corner, status, output, error):
    """The corner's lines for the results file: its output, indented, or one line with its error."""
    failed = sweep.failure(status, error)
    if failed is None:
        try:
            figures = sweep.figures(output)
        except ValueError as problem:
            failed = str(problem)
        else:
            if figures.get("sensitivity_reached") not in (0, 1):
                failed = "no sensitivity_reached figure of 0 or 1"
            elif figures["sensitivity_reached"] == 1 and "sensitivity_mvppd" not in figures:
                failed = "reached, but no sensitivity_mvppd figure"
            elif figures["sensitivity_reached"] == 0 and "sensitivity_mvppd" in figures:
                failed = "not reached, but a sensitivity_mvppd figure"
    if failed is not None:
        return [f"{corner} failed: {failed}"], False
    return [corner] + [f"  {line}" for line in output.splitlines() if line.strip()], True


def every_corner(args):
    corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
    if not corners or len(set(corners)) != len(corners):
        raise SearchError(f"no list of distinct corners in '{args.corners}'")
    if not 1 <= args.workers <= 8:
        raise SearchError("--workers must lie from 1 to 8")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        running = {pool.submit(sweep.simulate, "sensitivity", corner, corner, {}, args.run, TIMEOUT_S): corner
                   for corner in corners}
        for future in concurrent.futures.as_completed(running):
            corner = running[future]
            try:
                results[corner] = future.result()
            except OSError as problem:
                results[corner] = (-1, "", f"could not run: {problem}")
            print(f"{corner}: exit {results[corner][0]}", flush=True)
    return write(results, corners, args.out)


def write(results, corners, path):
    """Writes the results file; 1 when a corner failed."""
    lines = ["# generated by `make sensitivity` (benches/sensitivity.py, the model on schematic characterisations at "
             "each corner)"]
    good = True
    for corner in corners:
        found, passed = judged(corner, *results[corner])
        lines += found
        good &= passed
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if good else 1


def swings_option(text):
    try:
        low, high, step = (int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"--swings takes LOW:HIGH:STEP in whole mVppd, not '{text}'") from None
    return low, high, step


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--dir")
    parser.add_argument("--swings", type=swings_option, default=SWINGS_MV, metavar="LOW:HIGH:STEP",
                        help="grid in mVppd")
    parser.add_argument("--start", type=int, default=START_MV, help="first swing in mVppd")
    parser.add_argument("--runs", type=int, default=RUNS, help="most swings run")
    ngspice.at_option(parser)
    parser.add_argument("--corners", help="comma-separated corners, each run in RUN/sensitivity/CORNER")
    parser.add_argument("--run", default=str(sweep.RUN), help="run root of --corners")
    parser.add_argument("--workers", type=int, default=sweep.WORKERS, help="corners at once")
    parser.add_argument("--out", default=str(RESULTS), help="results file of --corners")
    args = parser.parse_args(argv)
    if args.corners:
        return every_corner(args)
    return corner_main(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, model.ModelError, ValueError) as problem:
        print(f"sensitivity failed: {problem}", file=sys.stderr)
        sys.exit(1)
