#!/usr/bin/env python3
"""Column slope error against the programmed current ratio (5 + P) / 8 and the mean column at pin code 3."""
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

    # Every column is read against the mean of all four at the nominal pin code, so a column that is
    # low at every pin code counts, as the programmed ratio between columns is part of the transfer.
    nominal = np.mean([slope[column, NOMINAL_PIN] for column in COLUMNS])
    if nominal <= 0:
        raise InputError(f"the mean slope at pin code {NOMINAL_PIN} is not rising ({nominal:.4g} V a code)")
    worst = max(abs(slope[column, pin] / nominal / ((5 + pin) / 8) - 1) for column in COLUMNS for pin in PINS)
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
