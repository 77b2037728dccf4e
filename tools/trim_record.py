#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_record.py  Trimmed bench at the range ends and extra samples
# ----------------------------------------------------------------------
# Each point is searched at its own supply and temperature, as a tester
# trims at the condition of use. The mismatch samples take seeds that
# sign-off does not judge. The tables are written to doc/trim_record.rst.

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from crossings import judge, trimmed_bench  # noqa: E402
from runspice import corner_of  # noqa: E402

# every end of the supply and temperature ranges on each process with its passives
ENDS = ["tt_cold_low", "tt_cold_high", "tt_hot_low", "tt_hot_high",
        "slow", "slow_hot", "slow_cold_high", "slow_hot_high",
        "fast_cold", "fast_hot_low", "fast_cold_high", "fast"]
# one search at room conditions on each process with its passives, whose
# code is then held at that process's range ends
ROOM = {"tt": "tt@1.2@27", "ss-wcs": "ss-wcs@1.2@27", "ff-bcs": "ff-bcs@1.2@27"}
SEEDS = range(20001, 20017)       # the draw of `signoff sim --seed 2`, not the judged one
SAMPLE_CORNER = "tt"

SHOWN = ("chosen_code", "step1_ps", "step2_ps", "step3_ps", "step_error_ps", "rms_error_ps",
         "gain_spread_db", "fit_step_ps", "s21_step_ps", "fit_error_ps")
HEADINGS = ("Code", "Steps at 2 GHz (ps)", "Step error (ps)", "RMS delay error (ps)",
            "Gain spread (dB)", "Fitted step (ps)", "S21 step (ps)", "Fit error (ps)")
HELD_HEADINGS = ("Held code", "Code of its own search", "Steps at 2 GHz (ps)", "Step error (ps)",
                 "RMS delay error (ps)", "Gain spread (dB)")


def job_name(job):
    point, seed = job
    return point if seed is None else f"{point}-seed{seed}"


def folder_of(job):
    return ROOT / "build" / "trim_record" / job_name(job)


def one(job, commit):
    point, seed = job
    figures, failure = trimmed_bench(point, seed, folder_of(job))
    result = {"figures": figures, "failure": failure, "commit": commit}
    (folder_of(job) / "result.json").write_text(json.dumps(result))
    return job, figures, missed(figures, failure)


def stored(job):
    path = folder_of(job) / "result.json"
    if not path.is_file():
        return job, {}, ["not run"]
    result = json.loads(path.read_text())
    return job, result["figures"] | {"commit": result.get("commit", "an unnamed tree")}, \
        missed(result["figures"], result["failure"])


def room_point(point):
    """The 1.2 V, 27 C point on the process and passives of a range end."""
    corner = corner_of(point)
    return ROOM[corner["process"] + (f"-{corner['res']}" if "res" in corner else "")]


def held_folder(point):
    return ROOT / "build" / "trim_record" / f"{point}-held"


def one_held(point, commit):
    """S21 at a range end with the code that its process's room search kept."""
    room = stored((room_point(point), None))[1]
    if "chosen_code" in room:
        figures, failure = trimmed_bench(point, None, held_folder(point), int(room["chosen_code"]))
    else:
        figures, failure = {}, f"no code kept at {room_point(point)}"
    held_folder(point).mkdir(parents=True, exist_ok=True)
    (held_folder(point) / "result.json").write_text(
        json.dumps({"figures": figures, "failure": failure, "commit": commit}))
    return stored_held(point)


def held_result(point):
    """Stored result of a held run, with 'not run' as the failure of one never made."""
    path = held_folder(point) / "result.json"
    if not path.is_file():
        return {"figures": {}, "failure": "not run"}
    return json.loads(path.read_text())


def stored_held(point):
    result = held_result(point)
    figures, failure = result["figures"], result["failure"]
    misses = [failure] if failure else [
        miss for miss in judge("trimmed", figures) if not miss.startswith("fit_error_ps")]
    if failure == "not run":
        return (point, None), {}, misses
    return (point, None), figures | {"commit": result.get("commit", "an unnamed tree")}, misses


def missed(figures, failure):
    return [failure] if failure else judge("trimmed", figures)


def cells(figures):
    """Table cells of one run, 'none' for a figure it did not print."""
    def value(key, form):
        return form.format(figures[key]) if key in figures else "none"
    steps = ", ".join(value(f"step{index}_ps", "{:.2f}") for index in (1, 2, 3))
    return [value("chosen_code", "{:.0f}"), steps, value("step_error_ps", "{:.3f}"),
            value("rms_error_ps", "{:.3f}"), value("gain_spread_db", "{:.3f}"),
            value("fit_step_ps", "{:.3f}"), value("s21_step_ps", "{:.3f}"),
            value("fit_error_ps", "{:.3f}")]


def held_cells(figures, searched):
    """Table cells of a held run, with the code that the point's own search kept."""
    full = cells(figures | {"chosen_code": figures["held_code"]} if "held_code" in figures else figures)
    own = f"{searched['chosen_code']:.0f}" if "chosen_code" in searched else "none"
    return [full[0], own, *full[1:5]]


def rows(results, label, cells_of):
    lines = []
    for job, figures, misses in results:
        lines += [f"   * - {label(job)}", *(f"     - {cell}" for cell in cells_of(job, figures)),
                  f"     - {'; '.join(misses) or 'none'}"]
    return lines


def heading(first, headings=HEADINGS):
    return [".. list-table::", "   :header-rows: 1", "", f"   * - {first}",
            *(f"     - {name}" for name in headings), "     - Missed"]


def describe(point):
    corner = corner_of(point)
    passives = corner.get("res", "typ")
    return f"{point} ({corner['process']}, {corner['vdd']} V, {corner['temp']:g} C, passives {passives})"


def runs_of(results):
    """The trees that the results of one table were run on."""
    names = sorted({figures["commit"] for _, figures, _ in results if "commit" in figures})
    return " and ".join(names) or "no tree, because nothing was run"


def table(ends, samples, rooms=(), held=()):
    lines = [
        "..",
        "   ----------------------------------------------------------------------",
        "   trim_record.rst  Trimmed bench at the range ends and extra samples",
        "   ----------------------------------------------------------------------",
        "   Generated by tools/trim_record.py (make trim-record); do not edit.",
        "",
        "Trim record",
        "===========",
        "",
        "The whole trimmed bench was run with the extracted core. At each point",
        "the test-mode search ran on that point's own rings, and",
        "S21 was taken at the code it kept. The limits are those of the",
        "sign-off rows on the same figures (step error 2.5 ps, RMS delay error",
        "3 ps, gain spread 2 dB, fit error 2 ps).",
    ]
    if ends:
        lines += ["", "The ends of the supply and temperature ranges on each process with",
                  f"its own passives gave the figures in the following table ({runs_of(ends)}).", "",
                  *heading("Point"), *rows(ends, lambda job: describe(job[0]), plain)]
    if samples:
        lines += ["", f"The kit's mismatch models at {SAMPLE_CORNER}, with seeds that sign-off does not judge,",
                  f"gave the figures in the following table ({runs_of(samples)}).", "",
                  *heading("Seed"), *rows(samples, lambda job: str(job[1]), plain)]
    if rooms:
        lines += ["", "The search at 1.2 V and 27 C on each process with its own passives",
                  f"gave the figures in the following table ({runs_of(rooms)}).", "",
                  *heading("Point"), *rows(rooms, lambda job: describe(job[0]), plain)]
    if held:
        searched = {job[0]: figures for job, figures, _ in ends}
        lines += ["", "The code that the search kept at 1.2 V and 27 C, held at each range end",
                  "of the same process and passives with no search there, gave the",
                  f"figures in the following table ({runs_of(held)}). The fit error is not",
                  "judged, because no fit was made at the end.", "",
                  *heading("Point", HELD_HEADINGS),
                  *rows(held, lambda job: describe(job[0]),
                        lambda job, figures: held_cells(figures, searched.get(job[0], {})))]
    return "\n".join(lines) + "\n"


def plain(job, figures):
    return cells(figures)


def report(job, figures, misses):
    print(f"{job_name(job):24s} "
          + " ".join(f"{key}={figures[key]:.4g}" for key in SHOWN + ("held_code",) if key in figures)
          + (f"  MISSED: {'; '.join(misses)}" if misses else ""), flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "trim_record.rst")
    parser.add_argument("--only", choices=("ends", "samples", "held"), help="run the points of one table only")
    parser.add_argument("--table", action="store_true",
                        help="write the tables from the results the runs left in their folders")
    parser.add_argument("--commit", default="the working tree", help="the tree that the runs are made on")
    arguments = parser.parse_args()

    ends = [(point, None) for point in ENDS]
    samples = [(SAMPLE_CORNER, seed) for seed in SEEDS]
    rooms = [(point, None) for point in ROOM.values()]
    chosen = {"ends": ends, "samples": samples, "held": rooms}.get(arguments.only, ends + samples + rooms)
    if not arguments.table:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            for result in pool.map(lambda job: one(job, arguments.commit), chosen):
                report(*result)
            if arguments.only in (None, "held"):
                for result in pool.map(lambda point: one_held(point, arguments.commit), ENDS):
                    report(*result)

    # the tables hold every point, from what each run left in its folder
    results = [stored(job) for job in ends + samples + rooms]
    held = [stored_held(point) for point in ENDS]
    arguments.output.write_text(table(results[:len(ends)], results[len(ends):len(ends) + len(samples)],
                                      results[len(ends) + len(samples):], held))

    # A held code is expected to miss rows off its own point, so only a held
    # run that failed or was not made counts against the record.
    failed = any(held_result(point)["failure"] for point in ENDS)
    searched = any(misses for job, _, misses in results if job in chosen)
    return 1 if searched or (arguments.only in (None, "held") and failed) else 0


if __name__ == "__main__":
    sys.exit(main())
