#!/usr/bin/env python3
# ----------------------------------------------------------------------
# review_table.py  Table of the cell review runs
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

COLUMNS = ("gm_rl", "tau_z_ps", "tau_p_ps", "delay_1g_ps", "delay_2g_ps", "delay_3g_ps",
           "gain_1g_db", "gain_3g_db", "tail_vds_input", "tail_vds_cell1")
NAME = re.compile(r"review-(\w+)-code(\d)\.txt$")


def read(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [column for column in COLUMNS if column not in values]
    if missing:
        raise SystemExit(f"review_table: {path} lacks {', '.join(missing)}")
    return values


def main(folder):
    rows = []
    for path in sorted(Path(folder).glob("review-*-code*.txt")):
        match = NAME.search(path.name)
        if match:
            rows.append((match.group(1), int(match.group(2)), read(path)))
    if not rows:
        raise SystemExit(f"review_table: no review runs in {folder}")
    print("| corner | code | " + " | ".join(COLUMNS) + " |")
    print("|---|---|" + "---|" * len(COLUMNS))
    for corner, code, values in rows:
        print(f"| {corner} | {code} | " + " | ".join(f"{values[column]:.3f}" for column in COLUMNS) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
