#!/usr/bin/env python3
# ----------------------------------------------------------------------
# counter.py  Icarus benches of the test-mode counter
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEED = 1

DESIGN = [
    ROOT / "logic" / "ttd_counter.sv",
    ROOT / "logic" / "tb" / "ttd_ring_model.sv",
]

MODES = {
    "bench": ("ttd_counter_tb", ROOT / "logic" / "tb" / "ttd_counter_tb.sv", "failures"),
    "reset": ("ttd_counter_reset_tb", ROOT / "logic" / "tb" / "ttd_counter_reset_tb.sv", "unknown_outputs"),
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------

def summary_line(log, figure):
    """Return the single 'figure = N' line of a log, as written."""
    start = re.compile(rf"^\s*{re.escape(figure)}\s*=")
    found = [line.rstrip() for line in log.splitlines() if start.match(line)]
    if not found:
        raise BenchError(f"no '{figure} = N' line in the log")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{figure}' lines in the log")
    if not re.fullmatch(rf"\s*{re.escape(figure)}\s*=\s*\d+", found[0]):
        raise BenchError(f"unparsable summary line: {found[0]!r}")
    return found[0]


# ----------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------

def run_tool(command, run_dir, log_name):
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from error
    log = result.stdout + result.stderr
    (Path(run_dir) / log_name).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {Path(run_dir) / log_name}")
    return log


def run_bench(sources, top, figure, run_dir):
    """Compile and simulate one bench, and return its summary line and log."""
    run_tool(["iverilog", "-g2012", "-o", "sim.vvp", "-s", top] + [str(path) for path in sources],
             run_dir, "compile.log")
    log = run_tool(["vvp", "-n", "sim.vvp", f"+seed={SEED}"], run_dir, "sim.log")
    return summary_line(log, figure), log


def make_run_dir(mode):
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        Path(signoff_dir).mkdir(parents=True, exist_ok=True)
        return signoff_dir
    parent = ROOT / "build" / "counter"
    parent.mkdir(parents=True, exist_ok=True)
    return tempfile.mkdtemp(prefix=f"{mode}-", dir=parent)


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: {argv[0]} {'|'.join(MODES)}", file=sys.stderr)
        return 2

    mode = argv[1]
    top, bench, figure = MODES[mode]
    run_dir = make_run_dir(mode)
    try:
        line, log = run_bench(DESIGN + [bench], top, figure, run_dir)
    except BenchError as error:
        print(f"counter {mode}: {error}", file=sys.stderr)
        return 1

    # Failed checks go to stderr so that only the figure reads as a result.
    for entry in log.splitlines():
        if entry.startswith(("FAIL", "UNKNOWN")):
            print(entry, file=sys.stderr)
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
