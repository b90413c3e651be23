"""Reading ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A simulation output that is missing, empty or garbled."""


def read_wrdata(path, count, complex_values=False):
    """Return the sweep and `count` vectors of an ngspice wrdata file.

    wrdata writes, for each vector, the sweep value then the value (real and
    imaginary parts for complex data), all on one line per point.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width * count:
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {width * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two points")
    table = np.array(rows)
    sweep = table[:, 0]
    for index in range(count):
        if not np.array_equal(table[:, width * index], sweep):
            raise DataError(f"{path}: vector {index} has another sweep")
    if np.any(np.diff(sweep) <= 0):
        raise DataError(f"{path}: sweep is not increasing")
    vectors = []
    for index in range(count):
        column = width * index + 1
        if complex_values:
            vectors.append(table[:, column] + 1j * table[:, column + 1])
        else:
            vectors.append(table[:, column].copy())
    return sweep, vectors
