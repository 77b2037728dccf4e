#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossings.py  Shortest block benches at the range crossings
# ----------------------------------------------------------------------
# Each crossing of the supply, temperature and passive ranges that the
# sign-off corners leave out gets the shortest bench of every block
# once, on the extracted core. The table is written to doc/crossings.rst.

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from runspice import CROSSINGS, command_environment  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
RING   = re.compile(r"^state (\d): ring ([0-9.]+) GHz.*ring cycles per divided period \[([0-9, ]*)\]")

# bench, deck or command, post, blocks
BENCHES = [
    ("tone",      "benches/tone.sp",      None,                                "input, cores, selector, buffer"),
    ("cell_ac",   "benches/cell_ac.sp",   "benches/cell_ac_post.py",           "core"),
    ("startup",   "benches/startup.sp",   "benches/settle_post.py startup",    "bias"),
    ("bias_step", "benches/bias_step.sp", "benches/settle_post.py bias_step",  "bias"),
    ("tap_kick",  "benches/tap_kick.sp",  "benches/tap_kick_post.py",          "input, cores"),
    ("testmode",  None,                   None,                                "loop, divider"),
]

# limits of the rows that these benches print, and the cell budgets
LIMITS = {
    "tone.step_error_ps":  (None, 10.0),
    "startup.time_ns":     (None, 1000.0),
    "bias_step.settle_ns": (None, 200.0),
    "tap_kick.decay_ps":   (None, 400.0),
    "cell_ac.flatness_ps": (None, 0.6),
    "testmode.ring_ghz":   (2.0, 5.0),
    "testmode.division":   (16, 16),
}


def run(command, folder, environment=None):
    result = subprocess.run(command, cwd=ROOT, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, env=environment)
    (folder / "crossing.log").write_text(result.stdout)
    return result.returncode, result.stdout


def figures_of(text):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, text.splitlines()) if match}


def deck_bench(name, deck, post, crossing):
    folder = ROOT / "build" / "crossings" / f"{crossing}-{name}"
    folder.mkdir(parents=True, exist_ok=True)
    code, text = run([sys.executable, "tools/runspice.py", deck, "--corner", crossing,
                      "--folder", str(folder)], folder)
    if code:
        return {}, f"ngspice failed ({folder})"
    figures = figures_of(text)
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        code, text = run([sys.executable, *post.split()], folder, environment)
        if code:
            return figures, f"post failed: {text.strip().splitlines()[-1] if text.strip() else 'no output'}"
        figures |= figures_of(text)
    if name == "cell_ac":
        delays = [figures.get(f"delay_{ghz}g_ps") for ghz in (1, 2, 3)]
        if None in delays:
            return figures, "no cell delay printed"
        figures["flatness_ps"] = max(delays) - min(delays)
    return figures, ""


def testmode_bench(crossing):
    folder = ROOT / "build" / "crossings" / f"{crossing}-testmode"
    environment = dict(os.environ, **command_environment(folder, crossing))
    code, text = run([sys.executable, "benches/trimmed.py", "--testmode", "3"], folder, environment)
    rings = [RING.match(line) for line in text.splitlines()]
    rings = [match for match in rings if match]
    if code or len(rings) != 4:
        return {}, "ring run failed or printed fewer than four rings"
    frequencies = [float(match.group(2)) for match in rings]
    counts = [int(value) for match in rings for value in match.group(3).split(",") if value.strip()]
    if not counts:
        return {"ring_ghz_min": min(frequencies), "ring_ghz_max": max(frequencies)}, "no divided period"
    return {"ring_ghz_min": min(frequencies), "ring_ghz_max": max(frequencies),
            "division_min": min(counts), "division_max": max(counts)}, ""


def judge(name, figures):
    missed = []
    for key, (low, high) in LIMITS.items():
        bench, figure = key.split(".")
        if bench != name:
            continue
        values = [figures[item] for item in (figure, f"{figure}_min", f"{figure}_max") if item in figures]
        if not values:
            missed.append(f"{figure} not printed")
            continue
        if low is not None and min(values) < low:
            missed.append(f"{figure} {min(values):g} under {low:g}")
        if high is not None and max(values) > high:
            missed.append(f"{figure} {max(values):g} over {high:g}")
    return missed


def one(job):
    crossing, (name, deck, post, blocks) = job
    if name == "testmode":
        figures, failure = testmode_bench(crossing)
    else:
        figures, failure = deck_bench(name, deck, post, crossing)
    missed = [failure] if failure else judge(name, figures)
    folder = ROOT / "build" / "crossings" / f"{crossing}-{name}"
    (folder / "result.json").write_text(json.dumps({"figures": figures, "missed": missed}))
    return crossing, name, blocks, figures, missed


def stored(job):
    """The result that the last run of a job left in its folder."""
    crossing, (name, _, _, blocks) = job
    path = ROOT / "build" / "crossings" / f"{crossing}-{name}" / "result.json"
    if not path.is_file():
        return crossing, name, blocks, {}, ["not run"]
    result = json.loads(path.read_text())
    return crossing, name, blocks, result["figures"], result["missed"]


SHOWN = {
    "tone": ("delay_ps", "step_error_ps"),
    "cell_ac": ("delay_2g_ps", "flatness_ps", "gm_rl"),
    "startup": ("time_ns",),
    "bias_step": ("settle_ns",),
    "tap_kick": ("decay_ps",),
    "testmode": ("ring_ghz_min", "ring_ghz_max", "division_min", "division_max"),
}


def table(results):
    lines = [
        "..",
        "   ----------------------------------------------------------------------",
        "   crossings.rst  Block benches at the range crossings",
        "   ----------------------------------------------------------------------",
        "   Generated by tools/crossings.py (make crossings); do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once, with the extracted core, at the",
        "crossings below, which the sign-off corners leave out. Trim code 3.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process, supply, temperature, passives",
        "   * - " + "\n   * - ".join(
            f"{name}\n     - {c['process']}, {c['vdd']} V, {c['temp']} C, rppd and MIM {c['res']}"
            for name, c in CROSSINGS.items()),
        "",
        "The figures of each bench are given in the following table. A missed",
        "limit names the row or cell budget that it misses.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Blocks",
        "     - Figures",
        "     - Missed",
    ]
    for crossing, name, blocks, figures, missed in results:
        shown = ", ".join(f"{key} {figures[key]:.4g}" for key in SHOWN[name] if key in figures)
        lines += [f"   * - {crossing}", f"     - {name}", f"     - {blocks}",
                  f"     - {shown or 'none'}", f"     - {'; '.join(missed) or 'none'}"]
    return "\n".join(lines) + "\n"


def main():
    os.environ["MESTAU_EXTRACTED"] = "1"
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("--only", help="BENCH or CROSSING:BENCH, runs of one bench again")
    parser.add_argument("--table", action="store_true",
                        help="write the table from the results the runs left in their folders")
    arguments = parser.parse_args()
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    if arguments.only:
        jobs = [job for job in jobs if arguments.only in (job[1][0], f"{job[0]}:{job[1][0]}")]
        if not jobs:
            raise SystemExit(f"crossings: no run {arguments.only}")
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(one, jobs))
        for crossing, name, _, figures, missed in results:
            print(crossing, name, figures, missed)
        return 1 if any(missed for *_, missed in results) else 0
    if arguments.table:
        results = [stored(job) for job in jobs]
    else:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(one, jobs))
    for crossing, name, _, figures, missed in results:
        print(f"{crossing:17s} {name:10s} " + " ".join(f"{k}={v:.4g}" for k, v in figures.items())
              + (f"  MISSED: {'; '.join(missed)}" if missed else ""))
    arguments.output.write_text(table(results))
    return 1 if any(missed for *_, missed in results) else 0


if __name__ == "__main__":
    sys.exit(main())
