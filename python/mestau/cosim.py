# ----------------------------------------------------------------------
# cosim.py  counter records from d_cosim runs and their words
# ----------------------------------------------------------------------

import os
import re
from typing import NamedTuple

import numpy as np

from .errors import MeasurementError, check_count, check_scalar

WORD_BITS = 14
DIVISION  = 16
GATE      = 1024 / 100e6     # 1024 cycles of the 100 MHz clock

TIMESCALE = re.compile(r"^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$")
UNITS     = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SCALAR    = re.compile(r"^([01xXzZ])(\S+)$")


class Trace(NamedTuple):
    times: np.ndarray    # event times, s
    values: str          # one of 0, 1, x, z per event


# ----------------------------------------------------------------------
# VCD reader
# ----------------------------------------------------------------------

def read_vcd(path, names):
    """Read the scalar signals `names` from a VCD file as written by eprvcd.

    Returns a dict of Trace keyed by name. The first event of every trace
    is its value from $dumpvars at the first time stamp. Vector values,
    unknown identifiers, a time that goes back and any unparsed line fail.
    """
    if isinstance(names, str) or not names:
        raise MeasurementError(f"names: give a list of signal names, got {names!r}")
    if not isinstance(path, (str, os.PathLike)):
        raise MeasurementError(f"path: not a file name ({path!r})")
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{os.fspath(path)}: cannot read ({error})") from None

    marker = re.search(r"\$enddefinitions\s+\$end", text)
    if not marker:
        raise MeasurementError(f"{path}: no closed $enddefinitions, so no VCD header")
    unit, identifiers = _header(path, text[:marker.start()])

    wanted = {}
    for name in names:
        if name not in identifiers:
            raise MeasurementError(f"{path}: no signal {name!r} (file has {', '.join(identifiers)})")
        wanted[identifiers[name]] = name
    events = {name: ([], []) for name in names}

    time = None
    for number, line in enumerate(text[marker.end():].splitlines(), start=1):
        token = line.strip()
        if not token or token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            try:
                stamp = int(token[1:])
            except ValueError:
                raise MeasurementError(f"{path}: garbled time stamp {token!r}") from None
            if time is not None and stamp < time:
                raise MeasurementError(f"{path}: time goes back from #{time} to #{stamp}")
            time = stamp
            continue
        match = SCALAR.match(token)
        if not match:
            raise MeasurementError(f"{path}: unparsed line {number} after the header: {token!r}")
        value, code = match.groups()
        if code not in identifiers.values():
            raise MeasurementError(f"{path}: value for unknown identifier {code!r}")
        if code in wanted:
            times, values = events[wanted[code]]
            times.append(0 if time is None else time)
            values.append(value.lower())

    result = {}
    for name, (times, values) in events.items():
        if not times:
            raise MeasurementError(f"{path}: signal {name!r} has no value")
        result[name] = Trace(np.array(times, dtype=float) * unit, "".join(values))
    return result


def _header(path, header):
    match = re.search(r"\$timescale\s+(.*?)\s*\$end", header, re.DOTALL)
    if not match or not TIMESCALE.match(match.group(1)):
        raise MeasurementError(f"{path}: no readable $timescale in the header")
    size, unit = TIMESCALE.match(match.group(1)).groups()
    identifiers = {}
    for declaration in re.finditer(r"\$var\s+(.*?)\s*\$end", header, re.DOTALL):
        fields = declaration.group(1).split()
        if len(fields) < 4:
            raise MeasurementError(f"{path}: garbled $var {declaration.group(1)!r}")
        _, width, code, name = fields[:4]
        if width != "1":
            raise MeasurementError(f"{path}: {name} is {width} bits wide, only scalars are read")
        identifiers[name] = code
    if not identifiers:
        raise MeasurementError(f"{path}: no $var in the header")
    return int(size) * UNITS[unit], identifiers


# ----------------------------------------------------------------------
# Serial word
# ----------------------------------------------------------------------

def value_at(trace, times):
    """Value of a trace just before each time (the last event at or before it)."""
    index = np.searchsorted(trace.times, times, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("sample before the first event of a trace")
    return "".join(trace.values[i] for i in index)


def falling_edges(trace):
    """Times where a trace goes from 1 to 0."""
    values = trace.values
    return np.array([trace.times[i] for i in range(1, len(values))
                     if values[i - 1] == "1" and values[i] == "0"])


def decode_word(clock, data, frame, bits=WORD_BITS):
    """The serial word, MSB first, from sdo sampled at falling clk edges while frame is high.

    Exactly one frame of `bits` cycles must be in the record, closed
    before it ends. A record with no frame, a frame of another length,
    a second frame, a frame still open at the end, or an unknown level
    on sdo or frame inside it fails.
    """
    bits = check_count("bits", bits, 1)
    edges = falling_edges(clock)
    if len(edges) < 2:
        raise MeasurementError(f"clock: {len(edges)} falling edges, no clocked record")
    framed = value_at(frame, edges)
    unknown = re.search("[^01]", framed)
    if unknown:
        raise MeasurementError(f"frame: unknown level at {edges[unknown.start()] * 1e9:.3f} ns")

    runs = [match.span() for match in re.finditer("1+", framed)]
    if not runs:
        raise MeasurementError("frame: never high, the counter gave no word")
    if len(runs) > 1:
        raise MeasurementError(f"frame: {len(runs)} frames in the record, one expected")
    first, last = runs[0]
    if last == len(framed):
        raise MeasurementError(
            f"frame: still high at the last clock edge, {last - first} bits seen, record truncated")
    if last - first != bits:
        raise MeasurementError(f"frame: high for {last - first} clock cycles, {bits} expected")

    sampled = value_at(data, edges[first:last])
    if set(sampled) - {"0", "1"}:
        raise MeasurementError(f"sdo: unknown level inside the frame ({sampled})")
    return int(sampled, 2)


def ring_from_word(word, division=DIVISION, gate=GATE):
    """Ring frequency in Hz that a counter word stands for."""
    word = check_count("word", word, 0)
    division = check_scalar("division", division, positive=True)
    gate = check_scalar("gate", gate, positive=True)
    return word * division / gate
