"""ngspice wrdata reader."""

import pathlib

import numpy as np

from . import MeasureError


def read(path, vectors, complex_values=False, minimum_rows=2):
    """Read a wrdata file written with the default ngspice settings.

    Every vector takes a scale column followed by its value: one column
    for a real vector, a real and an imaginary column for a complex one
    (AC). Returns the scale and a list of the vectors. The line of names
    that wr_vecnames adds on top is skipped.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text record") from None

    width = vectors * (3 if complex_values else 2)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if lines and _is_header(lines[0], width):
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path} holds no data")

    # check the shape
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != width:
            raise MeasureError(f"{path} row {number} has {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} row {number} is not numeric") from None
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path} has {len(rows)} row(s), needs at least {minimum_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} contains NaN or infinite values")

    # split into scale and vectors
    step = width // vectors
    scale = table[:, 0]
    values = []
    for column in range(0, width, step):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path} vectors do not share one scale")
        if complex_values:
            values.append(table[:, column + 1] + 1j * table[:, column + 2])
        else:
            values.append(table[:, column + 1])
    return scale, values


def _is_header(fields, width):
    """True for the name line that wr_vecnames puts above the data."""
    for field in fields:
        try:
            float(field)
            return False
        except ValueError:
            pass
    return len(fields) == width
