"""Least-squares line and INL, and the files they read"""

import re

import numpy

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_pairs(path):
    """The lines of PATH as pairs of numbers, as ngspice's wrdata writes a vector on its scale."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise ValueError(f"cannot read {path}: {e.strerror}")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or not all(NUMBER.fullmatch(x) for x in fields):
            raise ValueError(f"{path}:{number}: not two decimal numbers: {line.strip()}")
        rows.append((float(fields[0]), float(fields[1])))
    return rows


def line_fit(x, y):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    dx = x - x.mean()
    slope = (dx * (y - y.mean())).sum() / (dx * dx).sum()
    intercept = y.mean() - slope * x.mean()
    return slope, intercept


def inl_pct(x, y):
    """Largest deviation from the least-squares line, in % of the last value."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if y[-1] <= 0:
        raise ValueError(f"the value at the highest point is {y[-1]:g}, not positive")
    slope, intercept = line_fit(x, y)
    deviation = numpy.abs(y - (slope * x + intercept)).max()
    return 100 * deviation / y[-1]
