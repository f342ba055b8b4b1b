"""Reading the text files that ngspice's wrdata writes."""

import math
from pathlib import Path

import numpy as np


class BadData(ValueError):
    """The file is missing, empty or not what the bench wrote."""


def read(path, vectors, complex_values=False):
    """Columns of a wrdata file as arrays: (x, [vector, ...]).

    wrdata repeats the scale before every vector, and writes a real and an
    imaginary column for complex ones.
    """
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BadData(f"{path}:{number}: not a row of numbers") from None
        if len(values) != width * vectors:
            raise BadData(f"{path}:{number}: {len(values)} columns where {width * vectors} were expected")
        if not all(map(math.isfinite, values)):
            raise BadData(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise BadData(f"{path} holds fewer than two rows")
    table = np.array(rows)
    scale = table[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(table[:, width * k], scale):
            raise BadData(f"{path}: vector {k} has another scale")
    if np.any(np.diff(scale) < 0):
        raise BadData(f"{path}: the scale falls")
    columns = []
    for k in range(vectors):
        if complex_values:
            columns.append(table[:, width * k + 1] + 1j * table[:, width * k + 2])
        else:
            columns.append(table[:, width * k + 1])
    return scale, columns
