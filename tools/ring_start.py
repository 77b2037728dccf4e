#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ring_start.py  Ring start-up and window at every code and state
# ----------------------------------------------------------------------

import argparse
import contextlib
import io
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from mestau.errors import MeasurementError  # noqa: E402
from mestau.growth import full_swing_time  # noqa: E402
from mestau.ring import ring_frequency  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402
from runspice import CROSSINGS, PASSIVE_CROSSINGS, command_environment, corners  # noqa: E402
import trimmed  # noqa: E402

POINTS      = ("tt", "slow", "fast", *CROSSINGS, *PASSIVE_CROSSINGS)
CODES       = tuple(range(8))
STATES      = (0, 1, 2, 3)
STOP        = 10e-9        # ring record, 5 ns of tail after the latest allowed start
WINDOW      = 0.5e-9       # swing window, one period of the slowest ring
TAIL        = 2e-9         # span over which the final swing must hold
FLOOR       = 0.2          # V, final ring-buffer swing below this is no ring
LATEST      = 5e-9         # full swing after test rises
WINDOW_LOW  = 2e9
WINDOW_HIGH = 5e9


# ----------------------------------------------------------------------
# One ring run
# ----------------------------------------------------------------------

def ring_run(job):
    """Ring frequency and time to full swing of each state at one corner and code."""
    corner, code, states, stop = job
    folder = ROOT / "build" / "ring_start" / f"{corner}-code{code}"
    os.environ.update(command_environment(folder, corner))
    cases = [(code, state) for state in states]
    results = []
    try:
        folder = trimmed.run("ring", trimmed.ring_deck(cases, stop))
        names = [f"y{code}{state}" for state in states]
        data = read_wrdata(folder / "ring.txt", names)
    except (MeasurementError, OSError, subprocess.SubprocessError) as error:
        return [(corner, code, state, None, None, f"run failed: {error}") for state in states]

    start = trimmed.TEST_RISE
    for state, name in zip(states, names):
        time, ring = data["time"], data[name]
        problems, frequency, rise = [], None, None
        try:
            rise = full_swing_time(time, ring, start, WINDOW, TAIL, FLOOR)
        except MeasurementError as error:
            problems.append(f"no full swing ({error})")
        try:
            frequency = ring_frequency(*trimmed.settled(time, ring), trimmed.RING_SKIP)
        except MeasurementError as error:
            problems.append(f"no ring ({error})")
        if rise is not None and rise > LATEST:
            problems.append(f"full swing {rise * 1e9:.2f} ns after test, over {LATEST * 1e9:g} ns")
        if frequency is not None and not WINDOW_LOW <= frequency <= WINDOW_HIGH:
            problems.append(f"ring {frequency / 1e9:.4f} GHz outside "
                            f"{WINDOW_LOW / 1e9:g} to {WINDOW_HIGH / 1e9:g} GHz")
        results.append((corner, code, state, frequency, rise, "; ".join(problems)))
    return results


def divider_run(corner):
    """Fastest and slowest rings of the window and the divider's misses, as trimmed runs them."""
    folder = ROOT / "build" / "ring_start" / f"{corner}-extremes"
    os.environ.update(command_environment(folder, corner))
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            frequencies, misses = trimmed.check_extremes()
    except (MeasurementError, OSError, subprocess.SubprocessError) as error:
        return corner, None, None, f"run failed: {error}", printed.getvalue()
    return corner, frequencies, misses, "", printed.getvalue()


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def show(value, scale, digits):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def main():
    parser = argparse.ArgumentParser(description="Ring start-up time and ring window in test mode.")
    parser.add_argument("points", nargs="*", default=list(POINTS),
                        help="corners and crossings (default all fifteen)")
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    parser.add_argument("--states", default=",".join(map(str, STATES)))
    parser.add_argument("--stop", type=float, default=STOP, help="ring record length, s")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--divider", action="store_true",
                        help="also the window extremes with the divider check, 48 ns runs")
    arguments = parser.parse_args()

    known = corners()
    unknown = [point for point in arguments.points if point not in known]
    if unknown:
        raise SystemExit(f"ring_start: unknown corner {', '.join(unknown)}; known: {', '.join(known)}")
    if not 1 <= arguments.jobs <= (os.cpu_count() or 1):
        raise SystemExit("ring_start: --jobs runs 1 to as many ngspice processes as there are cores")
    codes = [int(code) for code in re.split(r"[, ]+", arguments.codes.strip())]
    states = [int(state) for state in re.split(r"[, ]+", arguments.states.strip())]
    if not set(codes) <= set(CODES) or not set(states) <= set(STATES) or not codes or not states:
        raise SystemExit("ring_start: codes run 0 to 7 and states 0 to 3")
    if arguments.stop < LATEST + TAIL + WINDOW:
        raise SystemExit(f"ring_start: --stop must leave a tail after {LATEST * 1e9:g} ns")

    jobs = [(point, code, states, arguments.stop) for point in arguments.points for code in codes]
    print(f"{'corner':17s} {'code':>4s} {'state':>5s} {'ring GHz':>9s} {'full ns':>8s}  verdict", flush=True)
    rows = []
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for result in pool.map(ring_run, jobs):
            for corner, code, state, frequency, rise, problem in result:
                verdict = f"MISS: {problem}" if problem else "ok"
                print(f"{corner:17s} {code:4d} {state:5d} {show(frequency, 1e-9, 4):>9s} "
                      f"{show(rise, 1e9, 2):>8s}  {verdict}", flush=True)
            rows += result
        dividers = list(pool.map(divider_run, arguments.points)) if arguments.divider else []

    # worst of each corner
    print()
    print(f"{'corner':17s} {'latest full swing':>24s} {'slowest ring':>22s} {'fastest ring':>22s} {'misses':>7s}")
    for point in arguments.points:
        mine = [row for row in rows if row[0] == point]
        rises = [row for row in mine if row[4] is not None]
        rings = [row for row in mine if row[3] is not None]
        latest = max(rises, key=lambda row: row[4], default=None)
        slowest = min(rings, key=lambda row: row[3], default=None)
        fastest = max(rings, key=lambda row: row[3], default=None)

        def where(row, index, scale, unit):
            if row is None:
                return "-"
            return f"{row[index] * scale:.{2 if unit == 'ns' else 4}f} {unit} ({row[1]},{row[2]})"

        misses = sum(1 for row in mine if row[5])
        print(f"{point:17s} {where(latest, 4, 1e9, 'ns'):>24s} {where(slowest, 3, 1e-9, 'GHz'):>22s} "
              f"{where(fastest, 3, 1e-9, 'GHz'):>22s} {misses:7d}")
    # divider at the window extremes
    divider_missed = 0
    if dividers:
        print(f"\n{'corner':17s} {'code 0, state 0':>16s} {'code 7, state 3':>16s} {'divider misses':>15s}  verdict")
    for corner, frequencies, misses, failure, printed in dividers:
        problems = [failure] if failure else []
        if not failure:
            fastest, slowest = frequencies
            if fastest is None or fastest > WINDOW_HIGH:
                problems.append("fastest ring missing or over 5 GHz")
            if slowest is None or slowest < WINDOW_LOW:
                problems.append("slowest ring missing or under 2 GHz")
            if misses:
                problems.append(f"{misses} divided periods not {trimmed.DIVISION} rings")
        divider_missed += bool(problems)
        shown = ["-", "-"] if failure else [show(value, 1e-9, 4) for value in frequencies]
        print(f"{corner:17s} {shown[0]:>16s} {shown[1]:>16s} {'-' if failure else misses:>15}  "
              + (f"MISS: {'; '.join(problems)}" if problems else "ok"))
        for line in printed.splitlines():
            print(f"    {line}")

    missed = sum(1 for row in rows if row[5])
    print(f"\n{missed} of {len(rows)} rings missed" if missed else f"\nevery one of {len(rows)} rings met")
    if dividers:
        print(f"{divider_missed} of {len(dividers)} divider checks missed")
    return 1 if missed or divider_missed else 0


if __name__ == "__main__":
    sys.exit(main())
