#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossings.py  Shortest block benches at the range crossings
# ----------------------------------------------------------------------
# Each crossing of the supply, temperature and passive ranges that the
# sign-off corners leave out gets the shortest bench of every block and
# the whole trimmed bench once, on the extracted core. The tables are
# written to doc/crossings.rst. With --rings the test ring alone runs at
# every crossing of passives against transistors, to doc/crossing_rings.rst.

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

from runspice import CROSSINGS, PASSIVE_CROSSINGS, command_environment  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
RING   = re.compile(r"^state (\d): ring ([0-9.]+) GHz.*ring cycles per divided period \[([0-9, ]*)\]")
GAIN   = re.compile(r"^state (\d): ring [0-9.]+ GHz, loop gain ([0-9.]+) ")

# bench, deck or command, post, blocks
BENCHES = [
    ("tone",      "benches/tone.sp",      None,                                "input, cores, selector, buffer"),
    ("cell_ac",   "benches/cell_ac.sp",   "benches/cell_ac_post.py",           "core"),
    ("startup",   "benches/startup.sp",   "benches/settle_post.py startup",    "bias"),
    ("bias_step", "benches/bias_step.sp", "benches/settle_post.py bias_step",  "bias"),
    ("tap_kick",  "benches/tap_kick.sp",  "benches/tap_kick_post.py",          "input, cores"),
    ("testmode",  None,                   None,                                "loop, divider"),
    ("trimmed",   None,                   None,                                "whole chip"),
]
REFERENCE = "tt"            # corner of the cell budgets' reference run
DEFAULT_OUTPUT = ROOT / "doc" / "crossings.rst"

# test ring at every crossing of passives against transistors
RING_BENCH  = ("ring", None, None, "loop, divider")
RING_POINTS = [name for name, corner in (CROSSINGS | PASSIVE_CROSSINGS).items()
               if (corner["process"], corner["res"]) in (("ss", "bcs"), ("ff", "wcs"))]
CELL_AC   = next(bench for bench in BENCHES if bench[0] == "cell_ac")

# limits of the rows that these benches print, and the cell budgets
LIMITS = {
    "tone.step_error_ps":     (None, 10.0),
    "startup.time_ns":        (None, 1000.0),
    "bias_step.settle_ns":    (None, 200.0),
    "tap_kick.decay_ps":      (None, 400.0),
    "cell_ac.flatness_ps":    (None, 0.6),
    "testmode.ring_ghz":      (2.0, 5.0),
    "testmode.division":      (16, 16),
    "trimmed.step_error_ps":  (None, 2.5),
    "trimmed.rms_error_ps":   (None, 3.0),
    "trimmed.gain_spread_db": (None, 2.0),
    "trimmed.fit_error_ps":   (None, 2.0),
    "ring.ring_fastest_ghz":  (None, 5.0),
    "ring.ring_slowest_ghz":  (2.0, None),
    "ring.divider_misses":    (None, 0),
    "ring.loop_gain_min":     (1.0, None),
}

# cell budgets against the tt run at the same code: relative for gm RL,
# in dB for the gain
CELL_BUDGETS = {
    "gm_rl":      ("ratio", 0.03),
    "gain_2g_db": ("difference", 0.25),
}
TRIMMED_FIGURES = ("chosen_code", "step_error_ps", "rms_error_ps", "gain_spread_db", "fit_error_ps")
HELD_FIGURES    = ("held_code", "step_error_ps", "rms_error_ps", "gain_spread_db")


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


def ring_bench(crossing):
    """Window extremes with the divider check, and the open loop's lowest gain at code 0."""
    folder = ROOT / "build" / "crossings" / f"{crossing}-ring"
    environment = dict(os.environ, **command_environment(folder, crossing))
    code, text = run([sys.executable, "benches/ring_crossing.py", crossing], folder, environment)
    figures = figures_of(text)
    if code:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        return figures, f"ring run failed: {last}"
    code, text = run([sys.executable, "tools/loop_gain.py", crossing, "--code", "0",
                      "--folder", str(folder / "loop")], folder)
    gains = [float(match.group(2)) for match in map(GAIN.match, text.splitlines()) if match]
    if code or len(gains) != 4:
        return figures, "loop gain run failed or gave fewer than four states"
    figures["loop_gain_min"] = min(gains)
    return figures, ""


def trimmed_bench(crossing, seed=None, folder=None, held=None):
    """Figures of the whole trimmed bench at one point, and the reason it failed, if it did.

    With held, S21 is taken at that code and no search is run.
    """
    folder = folder or ROOT / "build" / "crossings" / f"{crossing}-trimmed"
    environment = dict(os.environ, **command_environment(folder, crossing, seed))
    options = [] if held is None else ["--held", str(held)]
    code, text = run([sys.executable, "benches/trimmed.py", *options], folder, environment)
    figures = figures_of(text)
    if code:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        return figures, f"trimmed run failed: {last}"
    wanted = TRIMMED_FIGURES if held is None else HELD_FIGURES
    missing = [name for name in wanted if name not in figures]
    if missing:
        return figures, f"trimmed run printed no {', '.join(missing)}"
    return figures, ""


def cell_budget_misses(figures, reference):
    """Cell figures outside their budgets about the tt run at the same code.

    reference holds the tt run's figures, or None when that run failed.
    A missing reference or figure is a miss of its own.
    """
    if not reference:
        return ["no tt reference for the cell budgets"]
    missed = []
    for name, (kind, budget) in CELL_BUDGETS.items():
        value, base = figures.get(name), reference.get(name)
        if base is None:
            missed.append(f"{name} not in the tt reference")
            continue
        if value is None:
            missed.append(f"{name} not printed")
            continue
        if kind == "ratio":
            if base <= 0:
                missed.append(f"{name} tt reference {base:g} not positive")
                continue
            change = value / base - 1
            if abs(change) > budget:
                missed.append(f"{name} {value:.4g} is {change * 100:+.1f}% of tt {base:.4g}, budget +-{budget * 100:g}%")
        else:
            change = value - base
            if abs(change) > budget:
                missed.append(f"{name} {value:.4g} is {change:+.3f} from tt {base:.4g}, budget +-{budget:g}")
    return missed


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


def judged(name, figures, failure, reference):
    if failure:
        return [failure]
    missed = judge(name, figures)
    if name == "cell_ac":
        missed += cell_budget_misses(figures, reference)
    return missed


def one(job, reference=None):
    crossing, (name, deck, post, blocks) = job
    if name == "testmode":
        figures, failure = testmode_bench(crossing)
    elif name == "trimmed":
        figures, failure = trimmed_bench(crossing)
    elif name == "ring":
        figures, failure = ring_bench(crossing)
    else:
        figures, failure = deck_bench(name, deck, post, crossing)
    missed = judged(name, figures, failure, reference)
    folder = ROOT / "build" / "crossings" / f"{crossing}-{name}"
    (folder / "result.json").write_text(json.dumps({"figures": figures, "failure": failure,
                                                    "missed": missed}))
    return crossing, name, blocks, figures, missed


def stored(job, reference=None):
    """The result that the last run of a job left in its folder, judged again."""
    crossing, (name, _, _, blocks) = job
    path = ROOT / "build" / "crossings" / f"{crossing}-{name}" / "result.json"
    if not path.is_file():
        return crossing, name, blocks, {}, ["not run"]
    result = json.loads(path.read_text())
    if "failure" not in result:
        return crossing, name, blocks, result["figures"], ["left by an older crossings run, run it again"]
    return crossing, name, blocks, result["figures"], judged(name, result["figures"],
                                                             result["failure"], reference)


def reference_run():
    """Cell figures of the tt run at code 3, or None when it failed."""
    name, deck, post, _ = CELL_AC
    figures, failure = deck_bench(name, deck, post, REFERENCE)
    folder = ROOT / "build" / "crossings" / f"{REFERENCE}-{name}"
    (folder / "result.json").write_text(json.dumps({"figures": figures, "failure": failure}))
    if failure:
        print(f"{REFERENCE} cell_ac reference failed: {failure}")
        return None
    return figures


def stored_reference():
    path = ROOT / "build" / "crossings" / f"{REFERENCE}-{CELL_AC[0]}" / "result.json"
    if not path.is_file():
        return None
    result = json.loads(path.read_text())
    return None if result.get("failure", "not run") else result["figures"]


SHOWN = {
    "tone": ("delay_ps", "step_error_ps"),
    "cell_ac": ("delay_2g_ps", "flatness_ps", "gm_rl", "gain_2g_db"),
    "startup": ("time_ns",),
    "bias_step": ("settle_ns",),
    "tap_kick": ("decay_ps",),
    "testmode": ("ring_ghz_min", "ring_ghz_max", "division_min", "division_max"),
    "trimmed": TRIMMED_FIGURES,
    "ring": ("ring_fastest_ghz", "ring_slowest_ghz", "divider_misses", "loop_gain_min"),
}


def point_table(points):
    """Lines of the list-table of crossings with their process, supply, temperature and passives."""
    return [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process, supply, temperature, passives",
        "   * - " + "\n   * - ".join(
            f"{name}\n     - {c['process']}, {c['vdd']} V, {c['temp']} C, rppd and MIM {c['res']}"
            for name, c in points.items()),
    ]


def table(results, reference):
    blocks = [result for result in results if result[1] != "trimmed"]
    trimmed = [result for result in results if result[1] == "trimmed"]
    if reference:
        basis = (f"the tt run at code 3 (gm RL {reference['gm_rl']:.4g}, gain at 2 GHz "
                 f"{reference['gain_2g_db']:.3g} dB)")
    else:
        basis = "the tt run at code 3, which failed or was not run, so every cell run misses"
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
        "Each block's shortest bench and the whole trimmed bench were run once,",
        "with the extracted core, at the crossings below, which the sign-off",
        "corners leave out. The block benches run at trim code 3.",
        "",
        *point_table(CROSSINGS),
        "",
        "The figures of each block bench are given in the following table. A",
        "missed limit names the row or cell budget that it misses. The cell",
        "must hold gm RL within 3% and its gain at 2 GHz within 0.25 dB of",
        f"{basis}.",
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
    for crossing, name, blocks_, figures, missed in blocks:
        shown = ", ".join(f"{key} {figures[key]:.4g}" for key in SHOWN[name] if key in figures)
        lines += [f"   * - {crossing}", f"     - {name}", f"     - {blocks_}",
                  f"     - {shown or 'none'}", f"     - {'; '.join(missed) or 'none'}"]
    if trimmed:
        lines += [
            "",
            "The whole trimmed bench, the test-mode search followed by S21 at the",
            "chosen code, gave the figures in the following table. The limits are",
            "those of the sign-off rows on the same figures.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Crossing",
            "     - Chosen code",
            "     - Step error (ps)",
            "     - RMS delay error (ps)",
            "     - Gain spread (dB)",
            "     - Fit error (ps)",
            "     - Missed",
        ]
        for crossing, _, _, figures, missed in trimmed:
            cells = [f"{figures[key]:.4g}" if key in figures else "none" for key in TRIMMED_FIGURES]
            if "chosen_code" in figures:
                cells[0] = f"{figures['chosen_code']:.0f}"
            lines += [f"   * - {crossing}", *(f"     - {cell}" for cell in cells),
                      f"     - {'; '.join(missed) or 'none'}"]
    return "\n".join(lines) + "\n"


def ring_table(rings, commit):
    lines = [
        "..",
        "   ----------------------------------------------------------------------",
        "   crossing_rings.rst  Test ring at the passive crossings",
        "   ----------------------------------------------------------------------",
        "   Generated by tools/crossings.py --rings (make crossing-rings); do not edit.",
        "",
        "Test ring at the passive crossings",
        "==================================",
        "",
        "The test ring was run on the extracted core of the circuit of",
        f"{commit} at every crossing of passives against transistors, at both",
        "ends of the supply and temperature ranges, as listed below.",
        "",
        *point_table({name: (CROSSINGS | PASSIVE_CROSSINGS)[name] for name in RING_POINTS}),
        "",
        "The fastest ring is taken at code 0, state 0, and the slowest at code 7,",
        "state 3, each over 46 ns with the divider. The loop gain is that of the",
        "open loop at its ring frequency, the lowest of the four states at code 0.",
        "The limits are those of the sign-off rows on the ring, and a loop gain",
        "under 1 cannot start the ring.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Fastest ring (GHz)",
        "     - Slowest ring (GHz)",
        "     - Divided periods not 16",
        "     - Loop gain",
        "     - Missed",
    ]
    for crossing, _, _, figures, missed in rings:
        cells = [f"{figures[key]:.4g}" if key in figures else "none" for key in SHOWN["ring"]]
        lines += [f"   * - {crossing}", *(f"     - {cell}" for cell in cells),
                  f"     - {'; '.join(missed) or 'none'}"]
    return "\n".join(lines) + "\n"


def main():
    os.environ["MESTAU_EXTRACTED"] = "1"
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT)
    parser.add_argument("--only", help="BENCH or CROSSING:BENCH, runs of one bench again")
    parser.add_argument("--table", action="store_true",
                        help="write the table from the results the runs left in their folders")
    parser.add_argument("--rings", action="store_true",
                        help="the test ring alone at the passive crossings, to doc/crossing_rings.rst")
    parser.add_argument("--commit", default="the working tree",
                        help="the circuit's commit, named in the ring record")
    arguments = parser.parse_args()
    if arguments.rings:
        return ring_record(arguments)
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    if arguments.only:
        jobs = [job for job in jobs if arguments.only in (job[1][0], f"{job[0]}:{job[1][0]}")]
        if not jobs:
            raise SystemExit(f"crossings: no run {arguments.only}")
    cells = any(bench[0] == "cell_ac" for _, bench in jobs)

    if arguments.table and not arguments.only:
        reference = stored_reference()
        results = [stored(job, reference) for job in jobs]
    else:
        reference = reference_run() if cells else None
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda job: one(job, reference), jobs))

    if arguments.only:
        for crossing, name, _, figures, missed in results:
            print(crossing, name, figures, missed)
        return 1 if any(missed for *_, missed in results) else 0
    if cells:
        print(f"{REFERENCE:17s} cell_ac    " + (" ".join(f"{k}={v:.4g}" for k, v in reference.items())
                                               if reference else "MISSED: no reference"))
    for crossing, name, _, figures, missed in results:
        print(f"{crossing:17s} {name:10s} " + " ".join(f"{k}={v:.4g}" for k, v in figures.items())
              + (f"  MISSED: {'; '.join(missed)}" if missed else ""))
    arguments.output.write_text(table(results, reference))
    return 1 if any(missed for *_, missed in results) else 0


def ring_record(arguments):
    jobs = [(point, RING_BENCH) for point in RING_POINTS]
    if arguments.table:
        results = [stored(job) for job in jobs]
    else:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(one, jobs))
    for crossing, name, _, figures, missed in results:
        print(f"{crossing:25s} {name:6s} " + " ".join(f"{k}={v:.4g}" for k, v in figures.items())
              + (f"  MISSED: {'; '.join(missed)}" if missed else ""))
    output = ROOT / "doc" / "crossing_rings.rst" if arguments.output == DEFAULT_OUTPUT else arguments.output
    output.write_text(ring_table(results, arguments.commit))
    return 1 if any(missed for *_, missed in results) else 0


if __name__ == "__main__":
    sys.exit(main())
