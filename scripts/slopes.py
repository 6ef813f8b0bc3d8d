#!/usr/bin/env python3
"""Column slope error against the programmed current ratio (5 + P) / 8."""
import sys

import numpy as np

import waves
from waves import InputError

PINS = range(8)
COLUMNS = range(4)
NOMINAL_PIN = 3


def measure(pins, codes, vdiff):
    level = {}
    for pin, code, value in zip(pins, codes, vdiff):
        if (pin, code) in level:
            raise InputError(f"pin code {pin} holds code {code} twice")
        level[pin, code] = value

    slope = {}
    for pin in PINS:
        for column in COLUMNS:
            low, high = 16 * column, 16 * column + 15
            if (pin, low) not in level or (pin, high) not in level:
                raise InputError(f"pin code {pin} lacks code {low} or {high} of column {column}")
            slope[column, pin] = (level[pin, high] - level[pin, low]) / 15

    worst = 0.0
    for column in COLUMNS:
        nominal = slope[column, NOMINAL_PIN]
        if nominal <= 0:
            raise InputError(f"column {column} has no rising slope at pin code {NOMINAL_PIN} ({nominal:.4g} V a code)")
        for pin in PINS:
            worst = max(worst, abs(slope[column, pin] / nominal / ((5 + pin) / 8) - 1))
    return {"slope_error_pct": 100 * worst}


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.add_argument("table", help="rows of pin, code and vdiff under a header line 'pin code vdiff'")
    args = parser.parse_args(argv)

    names, data = waves.read_table(args.table)
    pins = waves.integer_column(args.table, names, data, "pin", 0, 7)
    codes = waves.integer_column(args.table, names, data, "code", 0, waves.FULL_CODE)
    return measure(pins.tolist(), codes.tolist(), waves.column(args.table, names, data, "vdiff"))


if __name__ == "__main__":
    sys.exit(waves.run(main))
