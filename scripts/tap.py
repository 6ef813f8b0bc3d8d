#!/usr/bin/env python3
"""Tap errors of the tap bench: samples more than one LSB_se from the level that the main code and the tap set."""
import sys

import numpy as np

import code_errors
import waves
from waves import InputError

SYMBOL = 21
SYMBOLS = range(4)
TAPS = range(8)
PINS = range(8)


def ideal_lsb(main, previous, tap, pin=3):
    """Level in LSB_se, less the offset, of a main code that follows the code previous.

    The tap unit is I_nom TAP/16 at every pin code, while LSB_se follows the columns' unit current
    I_nom (5 + pin)/8, so the tap term weighs 8/(5 + pin) of its weight at pin code 3."""
    return 2 * main - 64 + 8 / (5 + pin) * tap * (3 - 2 * previous / SYMBOL) / 2


def judged(levels, codes):
    """Sample numbers and window means from the first pair of PAM-4 codes on."""
    pam4 = codes % SYMBOL == 0
    pairs = pam4[levels.numbers] & pam4[levels.numbers - 1]
    if not pairs.any():
        raise InputError("no pair of PAM-4 codes follows the reference step")

    # The reference step may use other codes, and its samples before the first PAM-4 pair are
    # not judged. Past that pair a code that is not PAM-4 is an error in the codes file.
    start = levels.numbers[np.argmax(pairs)]
    stray = np.flatnonzero(~pam4[start - 1:])
    if stray.size:
        number = start - 1 + stray[0]
        raise InputError(f"code {codes[number]} of sample {number} is not a PAM-4 code (0, 21, 42, 63)")
    keep = levels.numbers >= start
    return levels.numbers[keep], levels.means[keep]


def measure(time, vdiff, codes, launch, period, tap, pin=3):
    if tap not in TAPS:
        raise InputError(f"--tap must be a TAP code 0 to 7, not {tap}")
    if pin not in PINS:
        raise InputError(f"--pin must be a pin code 0 to 7, not {pin}")
    levels = code_errors.sample_levels(time, vdiff, codes, launch, period)
    numbers, means = judged(levels, codes)
    main, previous = codes[numbers], codes[numbers - 1]
    ideal = ideal_lsb(main, previous, tap, pin)

    # scale and offset from the repeated-symbol samples
    repeated = main == previous
    missing = [SYMBOL * symbol for symbol in SYMBOLS if not np.any(main[repeated] == SYMBOL * symbol)]
    if missing:
        raise InputError(f"no judged sample repeats code {', '.join(map(str, missing))}, so the levels "
                         f"cannot be calibrated")
    lsb, offset = np.polyfit(ideal[repeated], means[repeated], 1)
    if lsb <= 0:
        raise InputError(f"the repeated-symbol levels fall with the code ({lsb:.4g} V an LSB_se)")

    deviation = np.abs(means - (lsb * ideal + offset)) / lsb
    return {"tap_errors": int(np.count_nonzero(deviation > 1)), "tap_worst_lsb": float(deviation.max()),
            "lsb_se_mv": float(1e3 * lsb)}


def main(argv=None):
    parser = code_errors.run_parser(__doc__)
    parser.add_argument("--tap", type=int, required=True, help="TAP code of the run, 0 to 7")
    parser.add_argument("--pin", type=int, required=True, help="pin code of every column in the run, 0 to 7")
    args = parser.parse_args(argv)
    return measure(*code_errors.load_run(args), args.tap, args.pin)


if __name__ == "__main__":
    sys.exit(waves.run(main))
