#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ring_crossing.py  Test ring at one range crossing
# ----------------------------------------------------------------------
# A sign-off corner takes its passives with its process, so this bench
# writes the models of its own point over the corner's header and runs
# the circuit that sign-off hands it there.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from mestau.errors import MeasurementError  # noqa: E402
from runspice import corner_of, header  # noqa: E402
import trimmed  # noqa: E402


def main(point):
    corner = corner_of(point)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    seed = os.environ.get("SIGNOFF_SEED") or None
    path = Path(os.environ["SIGNOFF_DIR"]) / "crossing_header.sp"
    path.write_text(header(corner, kit, seed))
    os.environ["SIGNOFF_HEADER"] = str(path)

    (fastest, slowest), misses = trimmed.check_extremes()
    if fastest is not None:
        print(f"ring_fastest_ghz = {fastest / 1e9:.4f}")
    if slowest is not None:
        print(f"ring_slowest_ghz = {slowest / 1e9:.4f}")
    print(f"divider_misses = {misses}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ring_crossing.py POINT")
    try:
        main(sys.argv[1])
    except (MeasurementError, KeyError, OSError) as error:
        raise SystemExit(f"ring_crossing: {error}")
