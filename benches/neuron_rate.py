#!/usr/bin/env python3
"""Firing rate fit of the neuron"""

import os
import sys

import numpy

from linearity import inl_pct, read_pairs

COUNT = 9


class RateError(Exception):
    pass


def read_rates(path):
    try:
        rows = read_pairs(path)
    except ValueError as e:
        raise RateError(str(e))
    if len(rows) != COUNT:
        raise RateError(f"{path}: {len(rows)} lines, not {COUNT}")

    currents = numpy.array([row[0] for row in rows])
    rates = numpy.array([row[1] for row in rows])
    for number in range(1, COUNT):
        if currents[number] <= currents[number - 1]:
            raise RateError(f"{path}:{number + 1}: current {currents[number]:g} nA does not rise")
    for number, rate in enumerate(rates, start=1):
        if rate < 0:
            raise RateError(f"{path}:{number}: negative rate {rate:g} kHz")
    return currents, rates


def figures(x, y):
    f_low = float(y[0])
    f_high = float(y[-1])
    stuck = any(rate == 0 for rate in y)
    span = 0.0 if stuck else f_high / f_low

    # a neuron that stops firing anywhere is as far from linear as it gets
    inl = 100.0 if span == 0 else float(inl_pct(x, y))
    return {"f_low_khz": f_low, "f_high_khz": f_high, "span": span, "inl_pct": inl}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("neuron_rate: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        currents, rates = read_rates(os.path.join(folder, "rates.txt"))
    except RateError as e:
        print(f"neuron_rate: {e}", file=sys.stderr)
        return 1
    for name, value in figures(currents, rates).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
