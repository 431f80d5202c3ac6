"""Reset test of the logic in Icarus: unknown output bits after reset, printed as reset_unknowns."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LABELS = ("after release", "four clocks later")
LINE = re.compile(r"^unknown bits (?P<label>[a-z ]+) = (?P<count>\d+)$")


def unknowns(output):
    """Sum of the testbench's two counts; raises ValueError unless both appear once and the run finished."""
    counts = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match["label"] in counts:
                raise ValueError(f"count '{match['label']}' printed twice")
            counts[match["label"]] = int(match["count"])
    missing = [label for label in LABELS if label not in counts]
    if missing:
        raise ValueError(f"reset testbench printed no count for: {', '.join(missing)}")
    if "reset test done" not in output:
        raise ValueError("reset testbench did not finish")
    return sum(counts[label] for label in LABELS)


def run(sources, work):
    """Compiles tb/reset_tb.sv with the given rx_logic sources, runs it and returns the unknown bit count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found on PATH")
    sources = [pathlib.Path(source) for source in sources]
    if not sources or any(not source.is_file() for source in sources):
        raise RuntimeError("rtl sources missing")
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    program = work / "reset_tb.vvp"
    if program.exists():
        program.unlink()
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "reset_tb", "-o", str(program),
               str(ROOT / "tb" / "reset_tb.sv"), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not program.exists():
        raise RuntimeError(f"iverilog failed:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (work / "reset_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed with exit {result.returncode}:\n{result.stderr}")
    return unknowns(result.stdout)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        count = run(sorted((ROOT / "rtl").glob("*.sv")), work)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
