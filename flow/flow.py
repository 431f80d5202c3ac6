#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "rx_logic"
CORNERS = ("slow", "fast")
CORES = os.cpu_count() or 1
# the stock flow takes about 15 minutes on four cores; a run past this has hung
FLOW_MINUTES = 45
PLOT_WIDTH = 480
DEFAULT_FLOW_HOME = "/opt/orfs/flow"


class FlowError(RuntimeError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is not finite, so no path was timed")
    return value


def worst_slacks(report):
    """Worst setup and hold slack in ns from report_worst_slack, which OpenSTA prints in the SDC's ps."""
    found = {}
    for line in report.splitlines():
        match = re.match(r"^worst slack (max|min) (\S+)\s*$", line)
        if match:
            if match[1] in found:
                raise FlowError(f"worst {match[1]} slack printed twice")
            found[match[1]] = _number(match[2], f"worst {match[1]} slack") / 1000
    missing = {"max", "min"} - found.keys()
    if missing:
        raise FlowError(f"no worst {' or '.join(sorted(missing))} slack in the timing report")
    return found["max"], found["min"]


def setup_warnings(report):
    """Registers without a clock and clocks on a path that check_setup finds; either makes the slack meaningless."""
    problems = []
    for line in report.splitlines():
        if re.search(r"unclocked register|no clock|generated clocks? .*not connected|combinational loop|"
                     r"missing set_(input|output)_delay", line, re.I):
            problems.append(line.strip())
    return problems


def parasitics_dropped(report):
    """SPEF nets and pins that OpenSTA could not find, whose parasitics are then missing from the timing."""
    return len(re.findall(r"\[WARNING STA-16(?:48|50)\]", report))


def route_violations(report):
    """Violations in the detailed router's DRC report, one 'violation type:' record each."""
    count = 0
    expect_detail = False
    for number, line in enumerate(report.splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
            expect_detail = True
        elif expect_detail and (text.startswith("srcs:") or text.startswith("bbox") or text.startswith("congestion")):
            continue
        else:
            raise FlowError(f"route DRC report line {number} is not a violation record: '{text}'")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule, from check_antennas (ANT-0002)."""
    found = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", log)
    if len(found) != 1:
        raise FlowError(f"check_antennas printed {len(found)} counts of net violations, not one")
    return int(found[0])


def unrouted_nets(log):
    found = re.findall(r"^unrouted nets (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise FlowError("the routing check printed no count of unrouted nets")
    return int(found[0])


def design_area(report):
    """Cell area in um2 and utilisation in percent from report_design_area."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", report, re.M)
    if len(found) != 1:
        raise FlowError(f"report_design_area printed {len(found)} area lines, not one")
    return _number(found[0][0], "design area"), _number(found[0][1], "utilisation")


def flow_makefile():
    makefile = pathlib.Path(os.environ.get("FLOW_HOME", DEFAULT_FLOW_HOME)) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no OpenROAD-flow-scripts at {makefile.parent} (FLOW_HOME)")
    return makefile


def flow_command(folder, *words):
    return ["make", "-s", "-f", str(flow_makefile()), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}",
            f"GRIPS_ROOT={ROOT}", *words]


def make(folder, target, cores, log):
    command = flow_command(folder, f"NUM_CORES={cores}", target)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=FLOW_MINUTES * 60)
    if result.returncode != 0:
        tail = "".join(pathlib.Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"make {target} exited {result.returncode}; see {log}\n{tail}")


def variable(folder, name):
    result = subprocess.run(flow_command(folder, f"print-{name}"), cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    found = re.findall(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow does not define {name}")
    return found[0].split()


def openroad(script, env, log):
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                env=os.environ | env, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=600)
    text = pathlib.Path(log).read_text()
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"openroad {script.name} failed; see {log}")
    return text


def plot(odb, folder, png, width=PLOT_WIDTH):
    from PIL import Image

    raw = folder / "layout_raw.png"
    openroad(FLOW / "layout.tcl", {"FLOW_ODB": odb, "FLOW_PNG": str(raw), "FLOW_PNG_WIDTH": str(width),
                                   "QT_QPA_PLATFORM": "offscreen"}, folder / "layout.log")
    if not raw.is_file():
        raise FlowError("openroad wrote no layout image")
    # a palette of 32 colours keeps the picture small enough to commit
    Image.open(raw).convert("RGB").quantize(colors=32).save(png, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "run" / "flow")))
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--plot", help="write a PNG of the routed layout here")
    args = parser.parse_args(argv)
    flow_makefile()
    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    make(folder, "finish", args.cores, folder / "flow.log")
    results = folder / "results" / "asap7" / DESIGN / "base"
    reports = folder / "reports" / "asap7" / DESIGN / "base"
    final = {"FLOW_ODB": str(results / "6_final.odb"), "FLOW_SPEF": str(results / "6_final.spef"),
             "FLOW_SDC": str(FLOW / "constraint.sdc")}
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not pathlib.Path(final[name]).is_file():
            raise FlowError(f"the flow wrote no {pathlib.Path(final[name]).name}")

    routing = openroad(FLOW / "drc.tcl", final, folder / "drc.log")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError("the detailed router wrote no DRC report")
    violations = route_violations(drc_report.read_text())
    antennas = antenna_violations(routing)
    unrouted = unrouted_nets(routing)
    print(f"note: route DRC {violations}, antenna nets {antennas}, unrouted {unrouted}")
    print(f"route_violations = {violations + antennas + unrouted}")

    for corner in CORNERS:
        libraries = variable(folder, f"{corner.upper()}_LIB_FILES")
        report = openroad(FLOW / "timing.tcl", final | {"FLOW_LIBS": " ".join(libraries)},
                          folder / f"timing_{corner}.log")
        warnings = setup_warnings(report)
        if warnings:
            raise FlowError(f"check_setup at the {corner} corner: " + "; ".join(warnings))
        dropped = parasitics_dropped(report)
        if dropped:
            raise FlowError(f"{dropped} parasitic references of 6_final.spef were not found at the {corner} corner")
        setup, hold = worst_slacks(report)
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        if corner == "slow":
            area, utilisation = design_area(report)
            print(f"cell_area_um2 = {area:.1f}")
            print(f"utilisation_pct = {utilisation:.1f}")

    if args.plot:
        plot(final["FLOW_ODB"], folder, pathlib.Path(args.plot))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"flow bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
