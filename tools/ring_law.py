#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ring_law.py  Write the tester's ring-law tables from AC and ring runs
# ----------------------------------------------------------------------
# The cell's section, the per-code scales and the fixed path's phase
# are what a tester can hold: fixed numbers taken once from simulation.
# The cell is the whole tap-to-tap response with its equaliser, fitted
# at tt as a rational section and scaled by one time constant. The
# fixed path is the tap line's pole, a pure delay T0 and a constant
# phase, both solved from the four rings at code 3 with the cell's
# scale from its own AC run. The constant phase moves with the loop's
# speed (the peaking stages lead by different amounts), so it is solved
# at tt, slow and fast and tabled against the state-0 ring, which holds
# no cell and so tells the tester how fast the part's loop runs. Every
# run simulates the extracted core, as the sign-off benches do.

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
from mestau.ring import cell_delay, loop_phase  # noqa: E402
from mestau.section import fit_section  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402
from runspice import command_environment  # noqa: E402

CODES     = range(8)
CORNERS   = ("slow", "tt", "fast")   # calibration points of the fixed phase
REFERENCE = 3
F0        = 2e9
ORDER     = (3, 3)         # zeros and poles of the cell section
BISECTION = 60


def cell_run(code, corner="tt"):
    name = f"ring_law-code{code}" if corner == "tt" else f"ring_law-{corner}-code{code}"
    folder = ROOT / "build" / "runs" / name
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


def fixed_path(corner, scale, ratios, line_pole):
    """Constant phase, T0 and the four rings at code 3 at one corner.

    scale is the cell's at that corner, the one whose section delay at
    F0 equals the cell's own AC delay there.
    """
    name = "ring_law-ring" if corner == "tt" else f"ring_law-ring-{corner}"
    os.environ.update(command_environment(ROOT / "build" / "runs" / name, corner))
    import trimmed
    frequencies = np.array(trimmed.count_rings(REFERENCE))
    states = np.array(trimmed.STATES)
    omega = 2 * np.pi * frequencies

    # the law with no delay and no offset leaves both to the solve
    known = loop_phase(omega, states, scale, 0.0, ratios, [line_pole])
    matrix = np.column_stack([omega, np.ones_like(omega)])
    (t0, offset), *_ = np.linalg.lstsq(matrix, np.pi - known, rcond=None)
    return float(offset), float(t0), frequencies


def main(target):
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

    # the cell's scale at code 3 at each corner, tt from the runs above
    corner_scales = {corner: scales[REFERENCE] if corner == "tt" else
                     scale_for(delay_at_f0(cell_run(REFERENCE, corner)), ratios, scale)
                     for corner in CORNERS}

    # one worker a corner, each ngspice run on one thread
    context = multiprocessing.get_context("fork")
    with context.Pool(len(CORNERS)) as pool:
        points = pool.starmap(fixed_path, [(corner, corner_scales[corner], ratios, line_pole)
                                           for corner in CORNERS])
    points = sorted(zip(CORNERS, points), key=lambda item: item[1][2][0])
    rings = [frequencies[0] for _, (_, _, frequencies) in points]
    if any(later <= earlier for earlier, later in zip(rings, rings[1:])):
        raise MeasurementError("two corners give the same state-0 ring, so the phase cannot be tabled against it")
    lines = [
        "# ring_law.toml  Ring-law tables for the test-mode trim search",
        "# Generated by tools/ring_law.py from AC runs at tt and ring runs at slow, tt and fast.",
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
        "# constant phase of the fixed path in radians against the state-0 ring",
        "# at code 3, solved from the four rings at code 3 at each corner:",
        *(f"# {corner}: " + ", ".join(f"{value / 1e9:.4f}" for value in frequencies)
          + f" GHz in states 0 to 3, T0 {t0 * 1e12:.2f} ps" for corner, (_, t0, frequencies) in points),
        "[fixed_offset]",
        "ring_hz = [" + ", ".join(f"{frequencies[0]:.6e}" for _, (_, _, frequencies) in points) + "]",
        "radians = [" + ", ".join(f"{offset:.5f}" for _, (offset, _, _) in points) + "]",
        "",
        "# scale of each code against code 3, matched at 2 GHz",
        "[code_ratios]",
    ]
    lines += [f'"{code}" = {scales[code] / scales[REFERENCE]:.5f}' for code in CODES]
    lines += ["", "# cell delay at 2 GHz of each code, for reference", "[cell_delays_ps]"]
    lines += [f'"{code}" = {delays[code] * 1e12:.3f}' for code in CODES]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "ring_law.toml")
    except MeasurementError as error:
        raise SystemExit(f"ring_law: {error}")
