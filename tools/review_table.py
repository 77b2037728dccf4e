#!/usr/bin/env python3
# ----------------------------------------------------------------------
# review_table.py  Table of the cell review runs
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

COLUMNS = (
    ("delay_1g_ps", "delay 1G ps"), ("delay_2g_ps", "delay 2G ps"), ("delay_3g_ps", "delay 3G ps"),
    ("gain_1g_db", "gain 1G dB"), ("gain_2g_db", "gain 2G dB"), ("gain_3g_db", "gain 3G dB"),
    ("gm_rl", "gm RL"), ("gx_rl", "gx RL"), ("tap_c_1g_ff", "tap C fF"),
    ("tail_vds_input", "input tail V"), ("tail_vds_cell", "cell tail V"),
    ("follower_vds", "follower tail V"), ("tail_vds_eq", "eq. tail V"),
    ("tail_vds_eq0", "tap-0 eq. tail V"), ("tap_level", "tap V"), ("core_ma", "core mA"),
)
CORNERS = ("tt", "slow", "fast", "slow_hot")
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
        if match and match.group(1) in CORNERS:
            rows.append((CORNERS.index(match.group(1)), int(match.group(2)), match.group(1), read(path)))
    if not rows:
        raise SystemExit(f"review_table: no review runs in {folder}")
    rows.sort()
    netlists = {values["netlist"] for *_, values in rows}
    if len(netlists) != 1:
        raise SystemExit(f"review_table: runs mix {' and '.join(sorted(netlists))} cores")
    print("| corner | code | " + " | ".join(title for _, title in COLUMNS) + " |")
    print("|---|---|" + "---|" * len(COLUMNS))
    for _, code, corner, values in rows:
        cells = []
        for name, _ in COLUMNS:
            digits = 2 if name.endswith(("_ps", "_db", "_ff", "_ma")) else 3
            cells.append(f"{values[name]:.{digits}f}")
        print(f"| {corner} | {code} | " + " | ".join(cells) + " |")
    print(f"\nEvery point simulates the {netlists.pop()} core.")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/review")
