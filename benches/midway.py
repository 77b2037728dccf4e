#!/usr/bin/env python3
# ----------------------------------------------------------------------
# midway.py  Trimmed bench on a part between two trim codes
# ----------------------------------------------------------------------
# Every MIM of the part is made longer by half a trim step, so its delay
# lies between two codes. That part is the worst case of the RMS row and
# no corner need reach it, so it is run here at the corner it is given.

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trimmed  # noqa: E402

HALF_STEP = 1.031      # half of a 6.2% trim step
CAP_LIB   = re.compile(r"^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
AREA      = re.compile(r"^\s*\.param\s+cap_carea\s*=\s*(.+?)\s*$", re.IGNORECASE | re.MULTILINE)


def corner_area(header):
    """MIM area capacitance of the corner named in the header, from the kit's own section."""
    found = CAP_LIB.search(header)
    if not found:
        raise SystemExit("midway: the header names no capacitor corner")
    library, section = Path(found.group(1)), found.group(2)
    text = library.read_text()
    body = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise SystemExit(f"midway: no section {section} in {library}")
    value = AREA.search(body.group(1))
    if not value or not re.fullmatch(r"[0-9.eE+\-* ]+", value.group(1)):
        raise SystemExit(f"midway: no plain cap_carea in section {section}")
    return eval(value.group(1), {"__builtins__": {}})


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    area = corner_area(header)
    scaled = folder / "midway_header.sp"
    scaled.write_text(header + f"\n* every MIM half a trim step long\n.param cap_carea = {area * HALF_STEP:.6e}\n")
    os.environ["SIGNOFF_HEADER"] = str(scaled)
    print(f"# MIM area capacitance {area * 1e15:.4f} fF/um2 scaled by {HALF_STEP}")
    # the ring window and the divider are judged by the trimmed bench
    trimmed.main(extremes=False)


if __name__ == "__main__":
    main()
