#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bench_times.py  Wall time of each sign-off bench from its run folders
# ----------------------------------------------------------------------
# Each run folder holds the command file written at its start and the
# log written at its end, so their times bound the run. A bench's time
# is the sum of the wall minutes of its runs over corners, samples and
# faults. It is not CPU time: a run slowed by a busy machine counts its
# waiting too, and the CPU of the whole run is printed by .ci/run.

import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        return None
    ends = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(ends) - min(starts)


def bench_totals(top):
    """{(configuration, bench): [runs, wall seconds summed]} of the run folders under top."""
    totals = defaultdict(lambda: [0, 0.0])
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
        totals[key][0] += 1
        totals[key][1] += seconds
    return dict(totals)


def main(top):
    top = Path(top)
    if not top.is_dir():
        raise SystemExit(f"bench_times: no folder {top}")
    totals = bench_totals(top)
    if not totals:
        raise SystemExit(f"bench_times: no bench runs under {top}")
    print(f"{'configuration':32} {'bench':16} {'runs':>5} {'wall min':>8}")
    grand = 0.0
    for (config, bench), (runs, seconds) in sorted(totals.items()):
        grand += seconds
        print(f"{config:32} {bench:16} {runs:5d} {seconds / 60:8.1f}")
    print(f"{'total':32} {'':16} {'':5} {grand / 60:8.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
