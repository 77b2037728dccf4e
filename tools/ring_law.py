#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ring_law.py  Write the tester's ring-law tables from AC and ring runs
# ----------------------------------------------------------------------
# The cell's section, the per-code scales and the fixed path's phase
# are what a tester can hold: fixed numbers taken once from simulation.
# Every table is built at calibration points that sign-off does not
# judge, so that the trimmed bench judges the procedure out of sample.
# The cell is the whole tap-to-tap response with its equaliser, fitted
# at one calibration point as a rational section and scaled by one time
# constant. The fixed path is the tap line's pole, a pure delay T0 and
# a constant phase. At each calibration point the constant phase is the
# one for which the tester's fit of the four rings at code 3 reads the
# chain's own S21 step, and the law over the points is second order in
# the state-0 ring, which holds no cell and so tells how fast the loop
# runs, and in the supply and temperature that the tester sets. Every
# run simulates the extracted core, as the sign-off benches do.

import argparse
import multiprocessing
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

from mestau.cellfit import fit_pole  # noqa: E402
from mestau.delay import delay_at, group_delay  # noqa: E402
from mestau.errors import MeasurementError  # noqa: E402
from mestau.ring import cell_delay, fit_offset_law, offset_for, solve_offset  # noqa: E402
from mestau.section import fit_section  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402
from runspice import command_environment, corner_of, corners  # noqa: E402
from trim_record import ROOM  # noqa: E402

CODES     = range(8)
REFERENCE = 3
F0        = 2e9
ORDER     = (3, 3)         # zeros and poles of the cell section
BISECTION = 60

# cell section and code ratios
SECTION_POINT = "tt@1.26@55"

# Calibration points of the constant phase, on each process and passive
# corner that sign-off pairs: the low and high supply at -10 and 55 C,
# 1.2 V at -40, -10 and 85 C. The law then reads every range end inside
# its span in supply or temperature. Each point costs one ring run of
# four circuits and four AC runs, about 2 CPU minutes.
CONDITIONS = ((1.08, -10), (1.32, -10), (1.2, -40), (1.08, 55), (1.32, 55), (1.2, 85), (1.2, -10))
CALIBRATION = tuple(f"{process}@{vdd}@{temp}" for process in ("tt", "ss-wcs", "ff-bcs")
                    for vdd, temp in CONDITIONS)
TERMS  = ("ring0_ghz", "vdd", "temp", "vdd*temp", "temp*temp",
          "ring0_ghz*vdd", "ring0_ghz*temp", "vdd*vdd", "ring0_ghz*ring0_ghz")
CENTRE = {"ring0_ghz": 3.15, "vdd": 1.2, "temp": 27.0}

# supply and temperature pairs whose points are recorded: the range
# ends, and the room point of the trim record's held-code searches
RECORDED = ({(vdd, temp) for vdd in (1.08, 1.32) for temp in (-40.0, 85.0)}
            | {(float(corner_of(point)["vdd"]), float(corner_of(point)["temp"])) for point in ROOM.values()})


def judged(name):
    """True for a named corner, crossing or range end, or a point at a recorded supply and temperature."""
    def key(point):
        return (point["process"], point.get("res"), point.get("cap"), float(point["vdd"]), float(point["temp"]))

    point = corner_of(name)
    named = {key(corner) for corner in corners().values()}
    return key(point) in named or key(point)[3:] in RECORDED


def cell_run(code, corner=SECTION_POINT):
    folder = ROOT / "build" / "runs" / f"ring_law-{corner}-code{code}"
    bits = [(code >> bit) & 1 for bit in range(3)]
    params = [f"--param=trim{bit}v={value}" for bit, value in enumerate(bits)]
    subprocess.run([sys.executable, str(ROOT / "tools" / "runspice.py"),
                    str(ROOT / "benches" / "cell_ac.sp"), "--corner", corner,
                    "--folder", str(folder), *params], check=True, stdout=subprocess.DEVNULL)
    return read_wrdata(folder / "cell_ac.txt", ["h", "hline"])


def scale_for(delay, ratios, reference_scale):
    """Scale of the reference section whose delay at F0 equals `delay`."""
    low, high = 0.5 * reference_scale, 2.0 * reference_scale
    if not cell_delay(F0, low, ratios) < delay < cell_delay(F0, high, ratios):
        raise MeasurementError(f"no scale of the section gives {delay * 1e12:.3f} ps at {F0 / 1e9:g} GHz")
    for _ in range(BISECTION):
        middle = (low + high) / 2
        if cell_delay(F0, middle, ratios) < delay:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def delay_at_f0(run):
    """Group delay at F0 of one cell AC run."""
    return delay_at(run["frequency"], group_delay(run["frequency"], run["h"]), F0)


def calibration_point(name, ratios, line_pole):
    """Rings and S21 at code 3 at one point, and the constant phase solved from them."""
    os.environ.update(command_environment(ROOT / "build" / "runs" / f"ring_law-{name}", name))
    import trimmed
    frequencies = np.array(trimmed.count_rings(REFERENCE))
    freq, response = trimmed.s21(REFERENCE)
    delays = np.array([delay_at(freq, row, F0) for row in group_delay(freq, response)])
    step = (delays[-1] - delays[0]) / (len(delays) - 1)
    radians = solve_offset(frequencies, trimmed.STATES, ratios, [line_pole], F0, step)
    conditions = trimmed.conditions()
    return {"name": name, "rings": frequencies, "ring0": float(frequencies[0]), "step": float(step),
            "radians": float(radians), **conditions}


def main(target, workers):
    inside = [name for name in (SECTION_POINT, *CALIBRATION) if judged(name)]
    if inside:
        raise MeasurementError(f"calibration points {inside} are points that sign-off judges or records")
    os.environ["MESTAU_EXTRACTED"] = "1"
    runs = {code: cell_run(code) for code in CODES}

    # reference section
    reference = runs[REFERENCE]
    section = fit_section(reference["frequency"], reference["h"], *ORDER)
    scale = float(np.sum(section.lags).real)
    ratios = np.array(section.lags) / scale
    line = fit_pole(reference["frequency"], reference["hline"])
    line_pole = 1 / (2 * np.pi * line.pole)

    # per-code scale from each code's delay at F0
    delays = {code: delay_at_f0(run) for code, run in runs.items()}
    scales = {code: scale_for(delay, ratios, scale) for code, delay in delays.items()}

    context = multiprocessing.get_context("fork")
    with context.Pool(workers) as pool:
        points = pool.starmap(calibration_point, [(name, ratios, line_pole) for name in CALIBRATION])
    law = fit_offset_law(points, TERMS, CENTRE)
    residuals = [point["radians"] - offset_for(law, point["ring0"], point) for point in points]

    lines = [
        "# ring_law.toml  Ring-law tables for the test-mode trim search",
        f"# Generated by tools/ring_law.py from AC runs at {SECTION_POINT} and ring and S21 runs",
        "# at the calibration points below, none of them a point that sign-off judges.",
        "# Do not edit; run `make ring-law` after a change to the chain or the loop.",
        "",
        f"# cell section, {ORDER[0]} zeros and {ORDER[1]} poles, as signed lag time",
        "# constants [real, imaginary] in units of the cell's DC delay",
        f"# ({scale * 1e12:.3f} ps at code 3, fit residual {section.residual:.5f})",
        "cell_ratios = [" + ", ".join(f"[{round(ratio.real, 6) + 0.0:.6f}, {round(ratio.imag, 6) + 0.0:.6f}]" for ratio in ratios) + "]",
        "",
        "# pole of the tap throw and shared line, in seconds",
        f"# ({line.pole / 1e9:.3f} GHz, fit residual {line.residual:.5f})",
        f"fixed_poles = [{line_pole:.5e}]",
        "",
        "# constant phase of the fixed path in radians, a second-order law in",
        "# the state-0 ring at code 3 (GHz), the supply (V) and the temperature",
        "# (C) about the centre, fitted to the phase for which the fit of the",
        "# four rings at code 3 reads the S21 step at each calibration point:",
        "# point: rings in states 0 to 3 (GHz), S21 step (ps), phase (rad), law residual (rad)",
        *(f"# {point['name']}: " + ", ".join(f"{value / 1e9:.4f}" for value in point["rings"])
          + f"; {point['step'] * 1e12:.3f}; {point['radians']:.4f}; {residual:+.4f}"
          for point, residual in zip(points, residuals)),
        "[fixed_offset]",
        f"radians  = {law['radians']:.5f}",
        "centre   = {" + ", ".join(f"{name} = {value}" for name, value in CENTRE.items()) + "}",
        "terms    = [" + ", ".join(f'"{term}"' for term in TERMS) + "]",
        "per_term = [" + ", ".join(f"{value:.6g}" for value in law["per_term"]) + "]",
        "",
        "# scale of each code against code 3, matched at 2 GHz",
        "[code_ratios]",
    ]
    lines += [f'"{code}" = {scales[code] / scales[REFERENCE]:.5f}' for code in CODES]
    lines += ["", f"# cell delay at 2 GHz of each code at {SECTION_POINT}, for reference", "[cell_delays_ps]"]
    lines += [f'"{code}" = {delays[code] * 1e12:.3f}' for code in CODES]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("target", type=Path, nargs="?", default=ROOT / "benches" / "ring_law.toml")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, each on one thread")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= len(CALIBRATION):
        raise SystemExit(f"ring_law: --jobs runs 1 to {len(CALIBRATION)} calibration points at once")
    try:
        main(arguments.target, arguments.jobs)
    except MeasurementError as error:
        raise SystemExit(f"ring_law: {error}")
