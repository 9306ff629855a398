"""Reading ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from limora import MeasurementError


def read_table(path, header, min_rows=2):
    """Return the header names and the rows of a wrdata file as a float array.

    `header` lists the expected column names, the scale first, with None for
    a name that may be anything. A complex vector fills two columns under one
    name. The scale must rise strictly.
    """
    scale, columns = header[0], len(header)
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    names = lines[0].split()
    if names[0] != scale:
        raise MeasurementError(f"{path}: header starts with {names[0]!r}, expected {scale!r} "
                               "(set wr_singlescale and wr_vecnames before wrdata)")
    if len(names) != columns:
        raise MeasurementError(f"{path}: {len(names)} columns, expected {columns}")
    for name, expected in zip(names, header):
        if expected is not None and name != expected:
            raise MeasurementError(f"{path}: column {name!r} where {expected!r} was expected")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {scale} does not rise strictly")
    return names, data


def covers(axis, low, high, rel=1e-6):
    """True when a rising axis reaches from low to high."""
    return axis[0] <= low * (1 + rel) and axis[-1] >= high * (1 - rel)
