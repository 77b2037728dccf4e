#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet_plots.py  Datasheet curves from a sign-off run
# ----------------------------------------------------------------------
# Usage: datasheet_plots.py SIGNOFF_FOLDER REVIEW_RUNS OUTPUT_FOLDER
#
# SIGNOFF_FOLDER is build/signoff/mestau of a whole sign-off run, whose
# trimmed bench leaves S21 at the chosen code for each corner.
# REVIEW_RUNS is build/review of the same checkout, where `make review`
# leaves the cell's AC response at every trim code at tt. The
# datasheet's response and trim tables are printed as reStructuredText.

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from mestau.delay import delay_at, group_delay  # noqa: E402
from mestau.errors import MeasurementError  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402
import trimmed  # noqa: E402

CORNERS = ("tt", "slow", "fast")
STATES  = trimmed.STATES
CODES   = range(8)
F0      = 2e9
BAND    = (1e9, 3e9)
STYLE   = {"tt": "-", "slow": "--", "fast": ":"}
SIZE    = (5.2, 3.4)
DPI     = 110


def chosen_s21(signoff, corner):
    """Frequency, S21 per state and the code of the trimmed bench at one corner."""
    runs = signoff / "spec" / "trimmed" / corner
    codes = {int(match.group(1)) for folder in runs.glob("ac_code*_state*")
             if (match := re.fullmatch(r"ac_code(\d)_state\d", folder.name))}
    if len(codes) != 1:
        raise MeasurementError(f"{corner}: expected the S21 runs of one code, found codes {sorted(codes)}")
    code = codes.pop()
    frequency, response = trimmed.read_s21([runs / trimmed.ac_name(code, state) for state in STATES])
    return frequency, response, code


def in_band(freq):
    return (freq >= 0.5e9) & (freq <= 4e9)


def delay_plot(runs, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (freq, response, code) in runs.items():
        delay = group_delay(freq, response)
        keep = in_band(freq)
        for state in STATES:
            axes.plot(freq[keep] / 1e9, (delay[state] - delay[0])[keep] * 1e12, STYLE[corner],
                      color=f"C{state}", label=f"state {state}" if corner == "tt" else None)
    for state in STATES:
        axes.axhline(25 * state, color="0.6", linewidth=0.6)
    axes.axvspan(*(edge / 1e9 for edge in BAND), color="0.93", zorder=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("delay against state 0 (ps)")
    axes.set_title("Group delay at the trimmed code (solid tt, dashed slow, dotted fast)", fontsize=8)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


def gain_plot(runs, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (freq, response, code) in runs.items():
        keep = in_band(freq)
        for state in STATES:
            axes.plot(freq[keep] / 1e9, 20 * np.log10(np.abs(response[state][keep])), STYLE[corner],
                      color=f"C{state}", label=f"state {state}" if corner == "tt" else None)
    axes.axvspan(*(edge / 1e9 for edge in BAND), color="0.93", zorder=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Gain at the trimmed code (solid tt, dashed slow, dotted fast)", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


def trim_plot(review_runs, target):
    delays = []
    for code in CODES:
        data = read_wrdata(review_runs / f"tt-{code}" / "cell_ac.txt", ["h"])
        delays.append(delay_at(data["frequency"], group_delay(data["frequency"], data["h"]), F0))
    delays = np.array(delays) * 1e12
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(list(CODES), delays, "o-", color="C0")
    axes.axhline(25, color="0.6", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("cell delay at 2 GHz (ps)")
    axes.set_title("Cell delay against trim code, tt", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    return delays


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def response_table(runs):
    """Absolute delay and gain of every state at 1, 2 and 3 GHz, at each corner's code."""
    rows = []
    for corner, (freq, response, code) in runs.items():
        delay = group_delay(freq, response)
        for state in STATES:
            delays = [delay_at(freq, delay[state], f) * 1e12 for f in (1e9, 2e9, 3e9)]
            gains = [20 * np.log10(np.abs(np.interp(f, freq, response[state]))) for f in (1e9, 2e9, 3e9)]
            rows.append([corner, str(code), str(state), ", ".join(f"{value:.2f}" for value in delays),
                         ", ".join(f"{value:.2f}" for value in gains)])
    return list_table(["Corner", "Code", "State", "Delay at 1, 2, 3 GHz (ps)", "Gain at 1, 2, 3 GHz (dB)"], rows)


def trim_table(delays):
    rows = [[str(code), f"{delay:.2f}", f"{delay / delays[3]:.3f}"] for code, delay in zip(CODES, delays)]
    return list_table(["Code", "Cell delay at 2 GHz (ps)", "Against code 3"], rows)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: datasheet_plots.py SIGNOFF_FOLDER REVIEW_RUNS OUTPUT_FOLDER")
    signoff, review_runs, output = (Path(argument) for argument in argv[1:])
    runs = {corner: chosen_s21(signoff, corner) for corner in CORNERS}
    delay_plot(runs, output / "group_delay.png")
    gain_plot(runs, output / "gain.png")
    delays = trim_plot(review_runs, output / "trim.png")
    print(response_table(runs))
    print()
    print(trim_table(delays))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"datasheet_plots: {error}")
