#!/usr/bin/env python3
"""Endpoint INL, DNL and full scale from the static transfer."""
import sys

import numpy as np

import waves
from waves import FULL_CODE, InputError


def measure(codes, vdiff):
    counts = np.bincount(codes, minlength=FULL_CODE + 1)
    if np.any(counts != 1):
        missing = np.flatnonzero(counts == 0).tolist()
        repeated = np.flatnonzero(counts > 1).tolist()
        raise InputError(f"every code 0 to {FULL_CODE} must appear once (missing {missing}, repeated {repeated})")
    level = vdiff[np.argsort(codes)]

    fullscale = level[-1] - level[0]
    if fullscale <= 0:
        raise InputError(f"the full scale {fullscale:.4g} V is not positive")
    lsb = fullscale / FULL_CODE
    inl = (level - level[0]) / lsb - np.arange(FULL_CODE + 1)
    dnl = np.diff(level) / lsb - 1
    return {"inl_lsb": np.abs(inl).max(), "dnl_lsb": np.abs(dnl).max(), "fullscale_vppd": fullscale}


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.add_argument("table", help="rows of code and vdiff under a header line 'code vdiff'")
    args = parser.parse_args(argv)

    names, data = waves.read_table(args.table)
    codes = waves.integer_column(args.table, names, data, "code", 0, FULL_CODE)
    return measure(codes, waves.column(args.table, names, data, "vdiff"))


if __name__ == "__main__":
    sys.exit(waves.run(main))
