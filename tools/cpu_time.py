#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cpu_time.py  CPU minutes of a process and its children
# ----------------------------------------------------------------------
# The kernel adds a child's time, and that of every descendant it waited
# for, to its parent only when the parent waits for it. A process still
# running, or one left to init, is not counted.

import os
import sys
from typing import NamedTuple


class CpuTime(NamedTuple):
    user: float             # seconds, the process itself
    system: float
    children_user: float    # seconds, every waited-for descendant
    children_system: float

    @property
    def total(self):
        return self.user + self.system + self.children_user + self.children_system


def parse_stat(text, ticks):
    """CPU time from the text of /proc/PID/stat, with `ticks` clock ticks a second.

    The command name in parentheses may hold spaces and parentheses, so
    the fields are counted from the last closing parenthesis. utime,
    stime, cutime and cstime are fields 14 to 17.
    """
    if not isinstance(ticks, int) or isinstance(ticks, bool) or ticks <= 0:
        raise ValueError(f"ticks: expected a positive whole number, got {ticks!r}")
    end = text.rfind(")")
    if end < 0:
        raise ValueError("stat: no command name in parentheses")
    fields = text[end + 1:].split()
    if len(fields) < 15:
        raise ValueError(f"stat: {len(fields) + 2} fields, at least 17 needed")
    try:
        values = [int(field) for field in fields[11:15]]
    except ValueError:
        raise ValueError(f"stat: fields 14 to 17 are not whole numbers: {fields[11:15]}") from None
    if any(value < 0 for value in values):
        raise ValueError(f"stat: negative CPU ticks {values}")
    return CpuTime(*(value / ticks for value in values))


def report(cpu):
    minutes = [value / 60 for value in cpu]
    return "\n".join([
        f"{'':12} {'user min':>9} {'system min':>11}",
        f"{'itself':12} {minutes[0]:9.1f} {minutes[1]:11.1f}",
        f"{'children':12} {minutes[2]:9.1f} {minutes[3]:11.1f}",
        f"{'total':12} {cpu.total / 60:21.1f}",
    ])


def main(pid):
    path = f"/proc/{pid}/stat"
    try:
        with open(path) as handle:
            cpu = parse_stat(handle.read(), os.sysconf("SC_CLK_TCK"))
    except (OSError, ValueError) as error:
        raise SystemExit(f"cpu_time: {path}: {error}")
    print(report(cpu))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_time.py PID")
    main(sys.argv[1])
