#!/usr/bin/env python3
"""Tap weight error at TAP 1 to 7 from a 'tap prev0 prev3' table and the main transfer's 'code vdiff' table."""
import sys

import waves
from waves import FULL_CODE, InputError

TAPS = range(8)
PAIRS = 3


def measure(taps, prev0, prev3, codes, vdiff):
    step = {}
    for tap, high, low in zip(taps, prev0, prev3):
        if tap in step:
            raise InputError(f"TAP code {tap} appears twice")
        step[tap] = (high - low) / PAIRS
    missing = [tap for tap in TAPS if tap not in step]
    if missing:
        raise InputError(f"no row for TAP code {', '.join(map(str, missing))}")

    level = {}
    for code, value in zip(codes, vdiff):
        if code in level:
            raise InputError(f"main code {code} appears twice")
        level[code] = value
    if 0 not in level or FULL_CODE not in level:
        raise InputError(f"the main transfer lacks code 0 or code {FULL_CODE}")
    code_step = (level[FULL_CODE] - level[0]) / FULL_CODE
    if code_step <= 0:
        raise InputError(f"the main transfer is not rising ({code_step:.4g} V a code)")

    # w(t) = (step(t) - step(0)) / (8 code_step), expected t/16, read above TAP 0 to take out the steered bleed
    weight = {tap: (step[tap] - step[0]) / (8 * code_step) for tap in TAPS}
    error = {tap: abs(weight[tap] / (tap / 16) - 1) for tap in TAPS if tap}
    worst = max(error, key=error.get)
    return {"tap_error_pct": 100 * error[worst], "tap_worst_code": worst, "bleed_lsb": float(step[0] / code_step)}


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.add_argument("taps", help="rows of tap, prev0 and prev3 under a header line 'tap prev0 prev3'")
    parser.add_argument("transfer", help="rows of code and vdiff under a header line 'code vdiff', every pin at 3")
    args = parser.parse_args(argv)

    names, data = waves.read_table(args.taps)
    taps = waves.integer_column(args.taps, names, data, "tap", 0, 7)
    prev0 = waves.column(args.taps, names, data, "prev0")
    prev3 = waves.column(args.taps, names, data, "prev3")

    names, data = waves.read_table(args.transfer)
    codes = waves.integer_column(args.transfer, names, data, "code", 0, FULL_CODE)
    vdiff = waves.column(args.transfer, names, data, "vdiff")
    return measure(taps.tolist(), prev0, prev3, codes.tolist(), vdiff)


if __name__ == "__main__":
    sys.exit(waves.run(main))
