# ----------------------------------------------------------------------------
# wrdata.py   reader for ngspice wrdata tables
# ----------------------------------------------------------------------------
#
# The decks write with wr_vecnames and wr_singlescale set: one header line of
# vector names, then one row a point, the scale in the first column.

import math
import os
import re
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def normal_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def figure_name(name):
    """A vector name made fit for a figure, as in settle_<name>_us."""
    return re.sub(r"[^a-z0-9]+", "_", normal_name(name)).strip("_") or "column"


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def index(self, name):
        """Column of a vector: exact name first, then the last part of a hierarchical one."""
        wanted = normal_name(name)
        normal = [normal_name(n) for n in self.names]
        hits = [i for i, n in enumerate(normal) if n == wanted]
        if not hits:
            hits = [i for i, n in enumerate(normal) if n.split(".")[-1] == wanted]
        if not hits:
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        if len(hits) > 1:
            raise MeasureError(f"{self.path}: column {name!r} is not unique "
                               f"({' '.join(self.names[i] for i in hits)})")
        return hits[0]

    def column(self, name):
        return self.data[:, self.index(name)]


def looks_numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def locate(path):
    """A relative path that is not found here is looked up in $SIGNOFF_DIR."""
    if os.path.isfile(path):
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path) and os.path.isfile(os.path.join(folder, path)):
        return os.path.join(folder, path)
    raise MeasureError(f"no such file: {path}")


def read_table(path, min_rows=2):
    path = locate(str(path))

    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file or blank header line")
        if looks_numeric(header[0]):
            raise MeasureError(f"{path}: first line holds numbers, not vector names "
                               "(the deck must set wr_vecnames)")

        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least {min_rows}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasureError(f"{path}: NaN or infinite value in data row {row + 1}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale column {header[0]!r} is not monotonic")
    return Table(path, header, data)


def print_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a number ({value})")
    # fixed point, so that a small figure never prints in e-notation
    print(f"{name} = {round(value, 6) + 0.0:.6f}")


def print_all(figures):
    """Print every figure, or none when one of them is not a number."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a number ({value})")
    for name, value in figures.items():
        print_figure(name, value)


def run_command(function, argv=None):
    """Run a measurement's main; any MeasureError becomes a message and exit 1."""
    try:
        function(sys.argv[1:] if argv is None else argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
