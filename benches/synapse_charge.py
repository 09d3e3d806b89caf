#!/usr/bin/env python3
"""Charge figures of the synapse"""

import os
import sys

from linearity import inl_pct, read_pairs

CURRENTS_NA = [5 * 10 ** (k / 4) for k in range(9)]
COMPLIANCE_NA = [5.0, 50.0, 500.0]
OFFSETS_MV = [0.0, 5.0, -5.0]


class ChargeError(Exception):
    pass


def read_charges(path, expected):
    """The charges of PATH, whose first column must be EXPECTED in order."""
    try:
        rows = read_pairs(path)
    except ValueError as e:
        raise ChargeError(str(e))
    if len(rows) != len(expected):
        raise ChargeError(f"{path}: {len(rows)} lines, not {len(expected)}")
    for number, ((x, _), want) in enumerate(zip(rows, expected), start=1):
        if abs(x - want) > 1e-3 * max(1.0, abs(want)):
            raise ChargeError(f"{path}:{number}: {x:g} where {want:g} was run")
    return [q for _, q in rows]


def compliance_pct(nominal, low, high):
    """Largest change of the charge at either level, in % of the charge at the nominal level."""
    worst = 0.0
    for index, centre in enumerate(nominal):
        if centre <= 0:
            raise ChargeError(f"the charge at {COMPLIANCE_NA[index]:g} nA and 1.0 V is {centre:g} fC, not positive")
        for moved in (low[index], high[index]):
            worst = max(worst, abs(moved - centre) / centre * 100)
    return worst


def figures(charges, low, high, pedestals):
    try:
        inl = inl_pct(CURRENTS_NA, charges)
    except ValueError as e:
        raise ChargeError(f"charges: {e}")
    # 5, 50 and 500 nA are the first, fifth and last of the nine
    nominal = [charges[0], charges[4], charges[8]]
    return {
        "q_inl_pct": inl,
        "q_pedestal_fc": max(abs(q) for q in pedestals),
        "compliance_pct": compliance_pct(nominal, low, high),
        "q_5na_fc": charges[0],
        "q_50na_fc": charges[4],
        "q_500na_fc": charges[8],
        "pedestal_level_fc": pedestals[0],
        "pedestal_above_fc": pedestals[1],
        "pedestal_below_fc": pedestals[2],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("synapse_charge: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        charges = read_charges(os.path.join(folder, "charges.txt"), CURRENTS_NA)
        low = read_charges(os.path.join(folder, "low.txt"), COMPLIANCE_NA)
        high = read_charges(os.path.join(folder, "high.txt"), COMPLIANCE_NA)
        pedestals = read_charges(os.path.join(folder, "pedestal.txt"), OFFSETS_MV)
        result = figures(charges, low, high, pedestals)
    except ChargeError as e:
        print(f"synapse_charge: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
