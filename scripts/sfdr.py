#!/usr/bin/env python3
"""SFDR of the spectrum bench's output and of the ideal held sequence."""
import sys

import numpy as np

import waves
from waves import InputError

PERIODS = 128
POINTS = 16
FUNDAMENTAL = 29

# A 2048-point FFT over 128 periods puts bin k at k / (128 T), 78.125 MHz at 10 GSa/s. We search
# FFT bins 1 to 64 (up to half the sample rate) for the largest spur, which leaves out DC and the
# hold's images above 64 (the first is bin 128 - 29 = 99).
SEARCH = np.arange(1, PERIODS // 2 + 1)


def sfdr_dbc(samples):
    spectrum = np.abs(np.fft.rfft(samples))
    spurs = SEARCH[SEARCH != FUNDAMENTAL]
    worst = spurs[np.argmax(spectrum[spurs])]
    if spectrum[worst] >= spectrum[FUNDAMENTAL]:
        raise InputError(f"bin {worst} is not below the fundamental in bin {FUNDAMENTAL}")
    if spectrum[worst] == 0:
        raise InputError("no spur to compare with")
    return 20 * np.log10(spectrum[FUNDAMENTAL] / spectrum[worst])


def held(codes):
    return np.repeat(codes.astype(float), POINTS)


def measure(time, vdiff, codes, start, period):
    if len(codes) != PERIODS:
        raise InputError(f"the codes file holds {len(codes)} codes, not one period of {PERIODS}")
    stop = start + PERIODS * period
    slack = 1e-3 * period / POINTS
    if time[0] > start + slack or time[-1] < stop - slack:
        raise InputError(f"the wave ({time[0]:.4g} to {time[-1]:.4g} s) does not cover "
                         f"{PERIODS} periods from {start:.4g} s to {stop:.4g} s")
    grid = start + np.arange(PERIODS * POINTS) * period / POINTS
    return {"sfdr_dbc": sfdr_dbc(np.interp(grid, time, vdiff)), "ideal_sfdr_dbc": sfdr_dbc(held(codes))}


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.add_argument("--wave", required=True)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--start", type=float, required=True, help="start of the 128 measured periods, s")
    parser.add_argument("--period", type=float, required=True, help="sample period, s")
    args = parser.parse_args(argv)

    waves.positive("--period", args.period)
    if not np.isfinite(args.start):
        raise InputError(f"--start must be a time, not {args.start}")
    codes = waves.read_codes(args.codes)
    time, vdiff = waves.read_wave(args.wave)
    return measure(time, vdiff, codes, args.start, args.period)


if __name__ == "__main__":
    sys.exit(waves.run(main))
