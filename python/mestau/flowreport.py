# ----------------------------------------------------------------------
# flowreport.py  Slack and route figures of the counter flow
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from .errors import MeasurementError

CORNERS       = ("slow", "fast")
SLACK_LIMIT   = 1000.0          # ns, beyond any real slack (OpenSTA's figure for no path)


class CornerTiming(NamedTuple):
    setup: float            # worst setup or recovery slack, ns
    hold: float             # worst hold or removal slack, ns
    electrical: int = 0     # slew, capacitance and fanout violations


# ----------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------

def single_value(text, key, pattern, source):
    """Return the one value written as 'key value' on a line of its own."""
    found = re.findall(rf"^{re.escape(key)}[ \t]+(\S+)[ \t]*$", text, flags=re.MULTILINE)
    if not found:
        raise MeasurementError(f"{source}: no '{key}' line")
    if len(found) > 1:
        raise MeasurementError(f"{source}: {len(found)} '{key}' lines")
    if not re.fullmatch(pattern, found[0]):
        raise MeasurementError(f"{source}: unparsable {key} {found[0]!r}")
    return found[0]


def corner_timing(text, corner, source="timing log"):
    """Worst slacks of one corner's timing log, after its own checks."""
    name = single_value(text, "corner", r"\w+", source)
    if name != corner:
        raise MeasurementError(f"{source}: timed corner {name!r}, expected {corner!r}")

    for key in ("setup_warnings", "unannotated_nets"):
        count = int(single_value(text, key, r"\d+", source))
        if count:
            raise MeasurementError(f"{source}: {key} {count}")

    slacks = []
    for key in ("setup_slack_ns", "hold_slack_ns"):
        slack = float(single_value(text, key, r"-?\d+(\.\d+)?", source))
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT:
            raise MeasurementError(f"{source}: {key} {slack} means no timed path")
        slacks.append(slack)
    electrical = int(single_value(text, "electrical_violations", r"\d+", source))
    return CornerTiming(*slacks, electrical)


def route_violations(route_log, drc_report, source="route log"):
    """Violations left by the last detailed-route pass.

    The log's last count is compared with the entries of the DRC report,
    and the larger is returned.
    """
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise MeasurementError(f"{source}: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\](.*)$", route_log, flags=re.MULTILINE)
    if not counts:
        raise MeasurementError(f"{source}: no violation count")
    last = re.fullmatch(r"\s+Number of violations = (\d+)\.\s*", counts[-1])
    if not last:
        raise MeasurementError(f"{source}: unparsable violation count {counts[-1].strip()!r}")
    entries = len(re.findall(r"^violation type:", drc_report, flags=re.MULTILINE))
    return max(int(last.group(1)), entries)


def worst(timings):
    """Worst setup and hold slack over a mapping of corner to CornerTiming."""
    if not timings:
        raise MeasurementError("no corner timed")
    return CornerTiming(min(timing.setup for timing in timings.values()),
                        min(timing.hold for timing in timings.values()),
                        max(timing.electrical for timing in timings.values()))


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def report(route_log, drc_report, corner_logs):
    """Return the lines to print, or raise on anything unread."""
    missing = [corner for corner in CORNERS if corner not in corner_logs]
    if missing:
        raise MeasurementError(f"no timing log for {', '.join(missing)}")

    timings = {corner: corner_timing(read_text(path), corner, str(path))
               for corner, path in corner_logs.items()}
    violations = route_violations(read_text(route_log), read_text(drc_report), str(route_log))
    total = worst(timings)

    lines = [f"# {corner}: setup {timing.setup:.4f} ns, hold {timing.hold:.4f} ns, "
             f"{timing.electrical} slew, capacitance or fanout violations"
             for corner, timing in timings.items()]
    lines += [f"setup_slack_ns = {total.setup:.4f}",
              f"hold_slack_ns = {total.hold:.4f}",
              f"route_violations = {violations}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mestau.flowreport")
    parser.add_argument("--route", required=True, help="detailed-route log")
    parser.add_argument("--drc", required=True, help="detailed-route DRC report")
    parser.add_argument("timing", nargs="+", help="CORNER=LOG, one for each corner")
    args = parser.parse_args(argv)

    try:
        corner_logs = {}
        for item in args.timing:
            corner, separator, path = item.partition("=")
            if not separator or not path or corner in corner_logs:
                raise MeasurementError(f"expected one CORNER=LOG a corner, got {item!r}")
            corner_logs[corner] = path
        lines = report(args.route, args.drc, corner_logs)
    except MeasurementError as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
