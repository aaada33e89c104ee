import math
from pathlib import Path

import numpy as np

from wattsense import MeasurementError


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")

    # leading comment lines mark generated test inputs and are skipped
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    return path, lines


def load(path, names, optional=()):
    """Return {name: array} for the scale and the asked vectors of a wrdata file.

    Names in optional are returned only when the file has them.
    """
    path, lines = _lines(path)
    header = lines[0][1]
    if header[0] not in ("time", "frequency"):
        raise MeasurementError(f"{path}: first column is {header[0]!r}, not time or frequency")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")

    # column lookup, with v(name) accepted for a bare node name
    columns = {}
    for name in list(names) + list(optional):
        for candidate in (name, f"v({name})"):
            if candidate in header:
                columns[name] = header.index(candidate)
                break
        else:
            if name not in optional:
                raise MeasurementError(f"{path}: no column {name!r} (has {' '.join(header)})")

    rows = []
    line_numbers = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or inf")
        rows.append(values)
        line_numbers.append(number)
    data = np.array(rows)

    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path}:{line_numbers[bad]}: {header[0]} not increasing ({scale[bad]:.6e})")

    result = {header[0]: scale}
    for name, column in columns.items():
        result[name] = data[:, column]
    return result
