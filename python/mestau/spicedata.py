# ----------------------------------------------------------------------
# spicedata.py  reader for ngspice wrdata files
# ----------------------------------------------------------------------

import math
import os

import numpy as np

from .errors import MeasurementError

SCALES = ("time", "frequency", "v-sweep")


def read_wrdata(path, names):
    """Read the vectors `names` from an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set, so
    the first column is the scale (time, frequency or v-sweep) and the
    header names every column. A complex vector is written as two adjacent
    columns under the same name, real part first. Names match without
    regard to case, as ngspice vector names do.

    Returns a dict of numpy arrays keyed by each requested name and by the
    scale's name. Complex vectors come back complex.
    """
    names = _requested_names(names)
    if not isinstance(path, (str, os.PathLike)):
        raise MeasurementError(f"path: not a file name ({path!r})")
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{os.fspath(path)}: cannot read ({error})") from None

    header_index = next((index for index, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise MeasurementError(f"{path}: empty file")
    header = lines[header_index].split()
    if _is_number(header[0]):
        raise MeasurementError(f"{path}: no header line (write it with wr_vecnames set)")
    scale = header[0]
    if scale not in SCALES:
        raise MeasurementError(
            f"{path}: first column is {scale!r}, expected one of {', '.join(SCALES)}")
    columns = _column_groups(path, header)

    rows = _data_rows(path, lines, header_index, len(header))
    data = np.array(rows)

    # ngspice can write the last time point twice, with the last digit of
    # a value rounded apart; only a row at its predecessor's time with the
    # same values to one part in a million is dropped
    if len(data) > 1:
        same_time = data[1:, 0] == data[:-1, 0]
        same_values = np.all(np.isclose(data[1:, 1:], data[:-1, 1:], rtol=1e-6, atol=1e-15), axis=1)
        data = data[np.concatenate([[True], ~(same_time & same_values)])]

    result = {scale: data[:, 0]}
    for name in names:
        if name.lower() == scale:
            result[name] = data[:, 0]
            continue
        matches = [group for group in columns if group[0].lower() == name.lower()]
        if not matches:
            available = ", ".join(group[0] for group in columns)
            raise MeasurementError(f"{path}: no vector {name!r} (file has {available})")
        if len(matches) > 1:
            raise MeasurementError(f"{path}: vector {name!r} appears more than once")
        _, first, width = matches[0]
        if width == 2:
            result[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            result[name] = data[:, first]
    return result


# ----------------------------------------------------------------------
# Parsing helpers
# ----------------------------------------------------------------------

def _requested_names(names):
    if isinstance(names, str):
        raise MeasurementError("names: give a list of vector names, not one string")
    try:
        names = list(names)
    except TypeError:
        raise MeasurementError(f"names: not a list of vector names ({names!r})") from None
    if not names:
        raise MeasurementError("names: no vector names requested")
    for name in names:
        if not isinstance(name, str) or not name.strip():
            raise MeasurementError(f"names: {name!r} is not a vector name")
    return names


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column_groups(path, header):
    """Return (name, first column, width) for each vector in the header.

    A name repeated in the next column is taken as the imaginary part of a
    complex vector. Any other repeat makes the header ambiguous.
    """
    scale = header[0]
    groups = []
    for column, name in enumerate(header[1:], start=1):
        if name == scale:
            raise MeasurementError(
                f"{path}: scale {scale!r} repeated in column {column + 1} "
                "(write the file with wr_singlescale set)")
        if _is_number(name):
            raise MeasurementError(f"{path}: header column {column + 1} is a number ({name})")
        last = groups[-1] if groups else None
        if last and last[0] == name and last[2] == 1:
            groups[-1] = (name, last[1], 2)
        elif any(group[0] == name for group in groups):
            raise MeasurementError(f"{path}: header repeats {name!r} in column {column + 1}")
        else:
            groups.append((name, column, 1))
    if not groups:
        raise MeasurementError(f"{path}: header holds only the scale")
    return groups


def _data_rows(path, lines, header_index, width):
    body = lines[header_index + 1:]
    while body and not body[-1].strip():
        body.pop()
    if not body:
        raise MeasurementError(f"{path}: header but no data rows")

    rows = []
    for offset, line in enumerate(body):
        number = header_index + offset + 2
        fields = line.split()
        if not fields:
            raise MeasurementError(f"{path}: line {number} is blank inside the data")
        if len(fields) != width:
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} columns, header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(
                f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} holds NaN or infinity")
        rows.append(values)
    return rows
