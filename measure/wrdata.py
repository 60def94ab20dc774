"""Reader for ngspice wrdata files."""

from pathlib import Path

import numpy as np

from . import MeasureError


class Table:
    """Columns of one wrdata file, complex where ngspice wrote two columns."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def __getitem__(self, name):
        if name not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no vector {name} (has {known})")
        return self.vectors[name]

    def names(self):
        return list(self.vectors)


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    return lines


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_table(path):
    """Read a file written with wr_singlescale and wr_vecnames set."""
    lines = _lines(path)
    names = lines[0][1].split()
    if any(_number(name) is not None for name in names):
        raise MeasureError(f"{path}: first line holds no vector names (set wr_vecnames)")

    # parse rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        values = [_number(field) for field in fields]
        if len(fields) != len(names) or None in values:
            raise MeasureError(f"{path}: line {number} does not match the {len(names)} named columns")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")

    # check the scale
    scale_name, scale = names[0], data[:, 0]
    steps = np.diff(scale)
    if np.any(steps < 0):
        raise MeasureError(f"{path}: {scale_name} is not in ascending order")

    # a repeated point divides by zero in every derivative and spectrum further on
    if np.any(steps == 0):
        row = int(np.argmax(steps == 0)) + 1
        number = lines[1 + row][0]
        raise MeasureError(f"{path}: line {number} repeats {scale_name} {scale[row]:g}")

    # pair real and imaginary columns
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name == scale_name or name in vectors:
            raise MeasureError(f"{path}: column {name} repeated (set wr_singlescale)")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return Table(Path(path), scale_name, scale, vectors)


def read_settings(path):
    """Read lines of the form 'name = number'."""
    settings = {}
    for number, line in _lines(path):
        name, equals, text = line.partition("=")
        value = _number(text.strip()) if equals else None
        if value is None or not name.strip():
            raise MeasureError(f"{path}: line {number} is not 'name = number'")
        if not np.isfinite(value):
            raise MeasureError(f"{path}: {name.strip()} is not finite")
        settings[name.strip()] = value
    return settings


def setting(settings, name, path):
    if name not in settings:
        raise MeasureError(f"{path}: no value for {name}")
    return settings[name]
