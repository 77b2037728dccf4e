#!/usr/bin/env python3
# ----------------------------------------------------------------------
# spice_cpu.py  CPU time of the calling ngspice, for its log
# ----------------------------------------------------------------------
# The ngspice of the machine image is built with OpenMP, and there
# `rusage totalcputime` prints wall time, labelled "elapsed". So every
# deck ends with `shell python3 .../spice_cpu.py`, and the CPU time is
# read from /proc. The line has the form that ngspice prints without
# OpenMP, so tools/bench_times.py reads either.
#
# The count holds ngspice and the children it has waited for. The shell
# that runs this script has not been waited for yet, so it is left out.

import os
import sys

from cpu_time import parse_stat

SIMULATOR = "ngspice"
DEPTH     = 6          # processes searched upward, from the shell that ngspice started


def stat_text(pid):
    with open(f"/proc/{pid}/stat") as handle:
        return handle.read()


def name_and_parent(text):
    """Command name and parent pid from the text of /proc/PID/stat."""
    start, end = text.find("("), text.rfind(")")
    fields = text[end + 1:].split()
    if start < 0 or end < start or len(fields) < 2:
        raise ValueError("stat: no command name and parent")
    return text[start + 1:end], int(fields[1])


def simulator_cpu(pid, read=stat_text, ticks=None):
    """CPU seconds of the nearest ngspice among pid and its parents."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    for _ in range(DEPTH):
        text = read(pid)
        name, parent = name_and_parent(text)
        if name == SIMULATOR:
            return parse_stat(text, ticks).total
        if parent <= 1:
            break
        pid = parent
    raise ValueError(f"no {SIMULATOR} among the parents of this process")


def line(seconds):
    return f"Total CPU time (seconds) = {seconds:.3f}"


def main():
    # Messages go to stderr and never start with "Error", because sign-off
    # voids a run whose log holds such a line.
    try:
        seconds = simulator_cpu(os.getppid())
    except (OSError, ValueError) as problem:
        print(f"spice_cpu: CPU time not read, {problem}", file=sys.stderr)
        return 1
    print(line(seconds), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
