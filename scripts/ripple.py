#!/usr/bin/env python3
"""Clock-rate ripple of the transfer bench's output at a static full-scale code."""
import sys

import numpy as np

import code_errors
import waves
from waves import FULL_CODE, InputError

RUN = 6
SETTLE = 2
POINTS = 64


def held_periods(levels, period):
    """Start times of the settled periods inside the first run of RUN or more full-scale samples."""
    full = np.concatenate(([False], levels.judged == FULL_CODE, [False])).astype(int)
    starts = np.flatnonzero(np.diff(full) == 1)
    stops = np.flatnonzero(np.diff(full) == -1)
    long = np.flatnonzero(stops - starts >= RUN)
    if long.size == 0:
        raise InputError(f"the judged codes hold no run of {RUN} or more samples at code {FULL_CODE}")
    # The first samples of the run still settle from the step into it, and the last one holds
    # the start of the step out of it.
    first, last = starts[long[0]] + SETTLE, stops[long[0]] - 1
    return levels.boundary + np.arange(first, last) * period


def measure(time, vdiff, codes, launch, period):
    levels = code_errors.sample_levels(time, vdiff, codes, launch, period)
    starts = held_periods(levels, period)

    # Averaging the held periods over one clock period keeps what repeats at the clock rate.
    phase = np.arange(POINTS) / POINTS * period
    folded = np.mean([np.interp(start + phase, time, vdiff) for start in starts], axis=0)
    lsb = (levels.full - levels.zero) / FULL_CODE
    ripple = folded.max() - folded.min()
    return {"ripple_lsb": ripple / lsb, "ripple_mv": 1e3 * ripple}


def main(argv=None):
    return measure(*code_errors.read_run(argv, __doc__))


if __name__ == "__main__":
    sys.exit(waves.run(main))
