"""Unit checks of rtl/ in Icarus: compiles each testbench, runs its cases and sums their checks."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pam4  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
LOGIC_CASES = [
    "mission_240", "mission_120", "mission_coarse", "handover_down", "handover_up", "dr4_pass", "dr4_fail",
    "dr4_target", "dr4_rail", "dr4_lower", "saturate_low", "saturate_high", "timeout_calibrate", "timeout_agc",
    "no_timeout", "rounds_ahead", "rounds_unsettled", "scan", "manual", "registers", "centre_asymmetric",
    "centre_no_pattern", "centre_timeout", "centre_clamp", "monitor_scan", "monitor_settle", "monitor_closed",
    "monitor_interlock", "monitor_timeout",
]
SUMMARY = re.compile(r"^(?P<name>[\w ]+?)(?: clock delay \d+ ps)?: checks = (?P<checks>\d+) failures = (?P<failures>\d+)$",
                     re.M)
PRBS_BITS = 8192


def compile_bench(work, name, sources, parameters=()):
    target = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-I", str(ROOT / "tb"), "-o", str(target)]
    command += [f"-P{parameter}" for parameter in parameters]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors or not target.exists():
        raise RuntimeError(f"iverilog failed for {name}:\n{result.stderr}")
    return target


def run(program, arguments=()):
    """Runs one compiled testbench and returns (checks, failures, fail lines)."""
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    found = SUMMARY.findall(result.stdout)
    fails = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    if result.returncode != 0 or len(found) != 1:
        return 1, 1, fails + [f"FAIL {program.name} {' '.join(arguments)}: no summary line (exit {result.returncode})"]
    _, checks, failures = found[0]
    checks, failures = int(checks), int(failures)
    if checks == 0:
        return 1, 1, fails + [f"FAIL {program.name} {' '.join(arguments)}: no checks ran"]
    if failures != len(fails):
        fails.append(f"FAIL {program.name} {' '.join(arguments)}: {failures} failures but {len(fails)} FAIL lines")
        failures = max(failures, 1)
    return checks, failures, fails


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic-units"))
    parser.add_argument("--case", action="append", help="logic cases to run (default all)")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{tool} not found on PATH")
            return 2
    work = pathlib.Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    bits = work / "prbs7_bits.txt"
    bits.write_text("".join(f"{bit}\n" for bit in pam4.prbs7(PRBS_BITS, state=0x7F)))

    tb = ROOT / "tb"
    runs = []
    try:
        decode = compile_bench(work, "decode", [tb / "pam4_decode_tb.sv", ROOT / "rtl" / "pam4_decode.sv"])
        runs.append((decode, []))
        prbs = compile_bench(work, "prbs7", [ROOT / "rtl" / "grips_pkg.sv", tb / "prbs7_tb.sv",
                                             ROOT / "rtl" / "prbs7_gen.sv", ROOT / "rtl" / "prbs7_check.sv"])
        runs.append((prbs, [f"+expected={bits}"]))
        for delay in (0, 20):
            demux = compile_bench(work, f"demux{delay}", [tb / "rx_demux_tb.sv", ROOT / "rtl" / "rx_demux.sv"],
                                  [f"rx_demux_tb.ClockDelay={delay}"])
            runs.append((demux, []))
        logic = compile_bench(work, "logic", [tb / "rx_logic_tb.sv", *RTL])
        runs += [(logic, [f"+case={case}"]) for case in (args.case or LOGIC_CASES)]
    except RuntimeError as error:
        print(error)
        print("logic units: compile failed")
        return 1

    total_checks = total_failures = 0
    for program, arguments in runs:
        checks, failures, fails = run(program, arguments)
        label = " ".join([program.stem, *[argument.split("=")[-1] for argument in arguments if "case" in argument]])
        print(f"{label:28s} {checks:5d} checks {failures:3d} failures")
        for line in fails:
            print(f"  {line}")
        total_checks += checks
        total_failures += failures
    print(f"logic units: {total_checks} checks, {total_failures} failures in {len(runs)} runs")
    return 1 if total_failures else 0


if __name__ == "__main__":
    sys.exit(main())
