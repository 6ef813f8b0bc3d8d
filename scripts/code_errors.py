#!/usr/bin/env python3
"""Wrongly converted codes and latency of the transfer bench's output."""
import sys
from collections import namedtuple

import numpy as np

import waves
from waves import FULL_CODE, InputError

REFERENCE_STEP = 32
WINDOW = (0.3, 0.7)

Levels = namedtuple("Levels", "numbers judged means zero full boundary latency")


def reference_step(codes):
    steps = np.flatnonzero(np.abs(np.diff(codes)) >= REFERENCE_STEP)
    if steps.size == 0:
        raise InputError(f"the codes hold no step of {REFERENCE_STEP} codes or more")
    return int(steps[0]) + 1


def crossing(time, vdiff, codes, first, launch, period):
    """Time at which the output first reaches the midpoint of the step into code number first."""
    low, high = vdiff.min(), vdiff.max()
    if high <= low:
        raise InputError("the wave is flat")
    middle = low + (high - low) * (codes[first - 1] + codes[first]) / (2 * FULL_CODE)
    direction = 1 if codes[first] > codes[first - 1] else -1

    search = launch + first * period
    if not time[0] <= search < time[-1]:
        raise InputError(f"the wave ({time[0]:.4g} to {time[-1]:.4g} s) does not hold {search:.4g} s, "
                         f"where the step into code {codes[first]} is launched")
    later = time > search
    t = np.concatenate(([search], time[later]))
    v = np.concatenate(([np.interp(search, time, vdiff)], vdiff[later]))
    reached = direction * (v - middle) >= 0
    if not reached.any():
        raise InputError(f"the output never crosses {middle:.4g} V after {search:.4g} s")
    index = int(np.argmax(reached))
    if index == 0:
        raise InputError(f"the output is already past {middle:.4g} V when the step into code {codes[first]} "
                         f"is launched at {search:.4g} s: inverted, or earlier than its input")
    return t[index - 1] + (middle - v[index - 1]) * (t[index] - t[index - 1]) / (v[index] - v[index - 1])


def sample_levels(time, vdiff, codes, launch, period):
    """Judged samples, their window means, the code-0 and code-63 levels, the first output boundary and the latency."""
    first = reference_step(codes)
    boundary = crossing(time, vdiff, codes, first, launch, period)
    latency = (boundary - launch - first * period) / period

    # The closing run of equal codes pads for the latency, so the wave may end inside it, but
    # never before its first sample, which holds the settling of the last transition.
    whole = int(np.floor((time[-1] - boundary) / period + 1e-6))
    last = min(len(codes) - 1, first + whole - 1)
    closing = int(np.flatnonzero(np.diff(codes))[-1]) + 1
    if last < closing:
        end = boundary + (closing - first + 1) * period
        raise InputError(f"the wave ends at {time[-1]:.4g} s, before output sample {closing} ends at {end:.4g} s")

    numbers = np.arange(first, last + 1)
    starts = boundary + (numbers - first) * period
    means = waves.window_means(time, vdiff, starts + WINDOW[0] * period, starts + WINDOW[1] * period)
    judged = codes[first:last + 1]

    if not np.any(judged == 0) or not np.any(judged == FULL_CODE):
        raise InputError(f"the codes hold no 0 or no {FULL_CODE} after the step at code number {first}")
    zero, full = means[judged == 0].mean(), means[judged == FULL_CODE].mean()
    if full <= zero:
        raise InputError(f"inverted output: the code-{FULL_CODE} level {full:.4g} V is not above "
                         f"the code-0 level {zero:.4g} V")
    return Levels(numbers, judged, means, zero, full, boundary, latency)


def decode(time, vdiff, codes, launch, period):
    """Judged sample numbers, their codes, what the output decodes to, and the latency in cycles."""
    levels = sample_levels(time, vdiff, codes, launch, period)
    decoded = np.rint((levels.means - levels.zero) / (levels.full - levels.zero) * FULL_CODE).astype(int)
    return levels.numbers, levels.judged, decoded, levels.latency


def measure(time, vdiff, codes, launch, period):
    numbers, judged, decoded, latency = decode(time, vdiff, codes, launch, period)
    return {"code_errors": int(np.count_nonzero(decoded != judged)), "latency_cycles": latency}


def run_parser(description):
    parser = waves.Parser(description=description)
    parser.add_argument("--wave", required=True)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--launch", type=float, required=True, help="time of code 0 at the D pins, s")
    parser.add_argument("--period", type=float, required=True, help="sample period, s")
    return parser


def read_run(argv, description):
    """Time, vdiff, codes, launch and period of a whole-circuit run, from the command line."""
    return load_run(run_parser(description).parse_args(argv))


def load_run(args):
    waves.positive("--period", args.period)
    if not np.isfinite(args.launch) or args.launch < 0:
        raise InputError(f"--launch must be a time of 0 or more, not {args.launch}")
    codes = waves.read_codes(args.codes)
    time, vdiff = waves.read_wave(args.wave)
    return time, vdiff, codes, args.launch, args.period


def main(argv=None):
    return measure(*read_run(argv, __doc__))


if __name__ == "__main__":
    sys.exit(waves.run(main))
