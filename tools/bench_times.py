#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bench_times.py  Wall and CPU time of each sign-off bench
# ----------------------------------------------------------------------
# Each run folder holds the command file written at its start and the
# log written at its end, so their times bound the run. A bench's wall
# time is the sum of the wall minutes of its runs over corners, samples
# and faults, and on a busy machine it counts the waiting too.
#
# Every ngspice run ends its deck with tools/spice_cpu.py, which prints
# the run's CPU time into its log. A log with a deck of the same name
# beside it (run.log and run.sp) is taken to be an ngspice log and must
# hold that line. A bench with a run whose CPU time is not read gets no
# CPU figure, because a partial sum would pass for the whole.

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^Total CPU time \(seconds\) = (.*?)\s*$", re.MULTILINE)


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

def run_seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        return None
    ends = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(ends) - min(starts)


def log_cpu_seconds(text):
    """CPU seconds from the last CPU line of one ngspice log, or None.

    The figure counts from the start of the process, so only the last
    line is taken. A value that is no plain number is not read.
    """
    found = CPU_LINE.findall(text)
    if not found:
        return None
    try:
        seconds = float(found[-1])
    except ValueError:
        return None
    if not math.isfinite(seconds) or seconds < 0:
        return None
    return seconds


def run_cpu(folder):
    """(CPU seconds of the ngspice runs in a run folder, None) or (None, the reason)."""
    seconds, logs = 0.0, 0
    for log in sorted(folder.rglob("*.log")):
        text = log.read_text(errors="replace")
        if not log.with_suffix(".sp").is_file() and not CPU_LINE.search(text):
            continue
        value = log_cpu_seconds(text)
        if value is None:
            problem = "unreadable CPU value" if CPU_LINE.search(text) else "no CPU line"
            return None, f"{problem} in {log.relative_to(folder)}"
        seconds += value
        logs += 1
    if not logs:
        return None, "no ngspice log"
    return seconds, None


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

def bench_totals(top):
    """{(configuration, bench): [runs, wall seconds, CPU seconds, [unread runs' reasons]]}."""
    totals = defaultdict(lambda: [0, 0.0, 0.0, []])
    for folder in sorted({command.parent for command in top.rglob("*.cmd")}):
        parts = folder.relative_to(top).parts
        if "spec" not in parts or folder.name.startswith("."):
            continue
        index = parts.index("spec")
        if len(parts) < index + 3:
            continue
        key = (parts[0], parts[index + 1])
        seconds = run_seconds(folder)
        if seconds is None:
            continue
        cpu, reason = run_cpu(folder)
        total = totals[key]
        total[0] += 1
        total[1] += seconds
        if cpu is None:
            total[3].append(f"{folder.name}: {reason}")
        else:
            total[2] += cpu
    return dict(totals)


def minutes(seconds):
    return "-" if seconds is None else f"{seconds / 60:.1f}"


def main(top):
    top = Path(top)
    if not top.is_dir():
        raise SystemExit(f"bench_times: no folder {top}")
    totals = bench_totals(top)
    if not totals:
        raise SystemExit(f"bench_times: no bench runs under {top}")

    # table
    print(f"{'configuration':32} {'bench':16} {'runs':>5} {'wall min':>8} {'cpu min':>8}")
    wall, cpu, unread = 0.0, 0.0, []
    for (config, bench), (runs, seconds, cpu_seconds, reasons) in sorted(totals.items()):
        wall += seconds
        if reasons:
            unread.append((config, bench, runs, reasons))
            cpu_seconds = None
        else:
            cpu += cpu_seconds
        print(f"{config:32} {bench:16} {runs:5d} {minutes(seconds):>8} {minutes(cpu_seconds):>8}")
    print(f"{'total':32} {'':16} {'':5} {minutes(wall):>8} {minutes(None if unread else cpu):>8}")

    # benches without a CPU figure
    if unread:
        read = len(totals) - len(unread)
        if read:
            print(f"cpu min of the {read} benches read: {minutes(cpu)}")
        print(f"no CPU time read for {len(unread)} benches:")
        for config, bench, runs, reasons in unread:
            print(f"  {config} {bench}, {len(reasons)} of {runs} runs: {reasons[0]}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
