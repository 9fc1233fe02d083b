"""Readers for the tables and figures that the model bench's ngspice run writes."""
import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class TableError(Exception):
    pass


def read_table(path, columns):
    """A wrdata file as {name: array}: one x column before each saved vector, every x the same."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path.name}: {error}")
    if len(lines) < 2:
        raise TableError(f"{path.name} has no rows")
    width = 2 * len(columns)
    try:
        table = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise TableError(f"{path.name} holds a word that is not a number")
    if table.shape[1] != width:
        raise TableError(f"{path.name} has {table.shape[1]} columns, not {width}")
    if not np.all(np.isfinite(table)):
        raise TableError(f"{path.name} holds a value that is not finite")
    x = table[:, 0]
    for index in range(2, width, 2):
        if not np.allclose(table[:, index], x, rtol=1e-9, atol=0):
            raise TableError(f"{path.name}: the x columns differ")
    found = {"x": x}
    for index, name in enumerate(columns):
        found[name] = table[:, 2 * index + 1]
    return found


def read_figures(text, names):
    """The last 'name = value' of each name in an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise TableError(f"{match[1]} = {match[2]!r} is not a number")
            if not math.isfinite(value):
                raise TableError(f"{match[1]} is not finite")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"the run printed no {', '.join(missing)}")
    return found
