#!/usr/bin/env python3
# ----------------------------------------------------------------------
# review_table.py  Table of the cell review runs
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from mestau.errors import MeasurementError  # noqa: E402
from mestau.review import GAIN_SPREAD_DB, GM_RL_SPREAD, TAIL_MINIMUM_V, judge  # noqa: E402

COLUMNS = (
    ("delay_1g_ps", "delay 1G ps"), ("delay_2g_ps", "delay 2G ps"), ("delay_3g_ps", "delay 3G ps"),
    ("gain_1g_db", "gain 1G dB"), ("gain_2g_db", "gain 2G dB"), ("gain_3g_db", "gain 3G dB"),
    ("gm_rl", "gm RL"), ("gx_rl", "gx RL"), ("tap_c_1g_ff", "tap C fF"),
    ("tail_vds_input", "input tail V"), ("tail_vds_cell", "cell tail V"),
    ("follower_vds", "follower tail V"), ("tail_vds_eq", "eq. tail V"),
    ("tail_vds_eq0", "tap-0 eq. tail V"), ("tap_level", "tap V"), ("core_ma", "core mA"),
)
CORNERS = ("tt", "slow", "fast", "slow_hot", "slow_cold_high", "fast_hot_low", "fast_cold",
           "slow_passive_bcs", "fast_passive_wcs")
NAME = re.compile(r"^(\w+?)-(\d)\.txt$")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
NETLIST = re.compile(r"^# run folder .*, (\w+) core$")


def read(path):
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
        match = NETLIST.match(line.strip())
        if match:
            values["netlist"] = match.group(1)
    if "netlist" not in values:
        raise SystemExit(f"review_table: {path} does not name its core netlist")
    missing = [name for name, _ in COLUMNS if name not in values]
    if missing:
        raise SystemExit(f"review_table: {path} lacks {', '.join(missing)}")
    return values


def main(folder):
    rows = []
    for path in Path(folder).glob("*.txt"):
        match = NAME.match(path.name)
        if not match:
            continue
        if match.group(1) not in CORNERS:
            raise SystemExit(f"review_table: {path} names an unknown corner")
        rows.append((CORNERS.index(match.group(1)), int(match.group(2)), match.group(1), read(path)))
    if not rows:
        raise SystemExit(f"review_table: no review runs in {folder}")
    rows.sort()
    netlists = {values["netlist"] for *_, values in rows}
    if len(netlists) != 1:
        raise SystemExit(f"review_table: runs mix {' and '.join(sorted(netlists))} cores")
    try:
        results = judge({(corner, code): values for _, code, corner, values in rows})
    except MeasurementError as error:
        raise SystemExit(f"review_table: {error}")

    titles = [title for _, title in COLUMNS] + ["gm RL / tt", "gain 2G - tt dB", "missed"]
    print("| corner | code | " + " | ".join(titles) + " |")
    print("|---|---|" + "---|" * len(titles))
    misses = 0
    for _, code, corner, values in rows:
        cells = []
        for name, _ in COLUMNS:
            digits = 2 if name.endswith(("_ps", "_db", "_ff", "_ma")) else 3
            cells.append(f"{values[name]:.{digits}f}")
        result = results[(corner, code)]
        cells.append(f"{result['gm_rl_ratio']:.3f}")
        cells.append(f"{result['gain_step_db']:+.2f}")
        cells.append("MISS " + ", ".join(result["misses"]) if result["misses"] else "none")
        misses += bool(result["misses"])
        print(f"| {corner} | {code} | " + " | ".join(cells) + " |")

    ratios = [result["gm_rl_ratio"] for result in results.values()]
    steps = [result["gain_step_db"] for result in results.values()]
    print(f"\nEvery point simulates the {netlists.pop()} core.")
    print(f"gm RL over tt at the same code: {min(ratios):.3f} to {max(ratios):.3f} "
          f"(budget {1 - GM_RL_SPREAD:.2f} to {1 + GM_RL_SPREAD:.2f}).")
    print(f"2 GHz gain against tt at the same code: {min(steps):+.2f} to {max(steps):+.2f} dB "
          f"(budget +-{GAIN_SPREAD_DB:.2f} dB).")
    print(f"Tail budget: at least {TAIL_MINIMUM_V:.2f} V from drain to vss at slow_hot, code 0.")
    if misses:
        print(f"review: {misses} of {len(rows)} points MISS a budget")
        sys.exit(1)
    print(f"review: all {len(rows)} points within budget")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/review")
