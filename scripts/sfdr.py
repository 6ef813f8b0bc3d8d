#!/usr/bin/env python3
"""SFDR of the spectrum bench's output and of the ideal held sequence, at the bin that its codes carry."""
import sys

import numpy as np

import waves
from waves import InputError

PERIODS = 128
POINTS = 16

# A 2048-point FFT over 128 periods puts bin k at k / (128 T), 78.125 MHz at 10 GSa/s. We search
# FFT bins 1 to 64 (up to half the sample rate) for the largest spur, which leaves out DC and the
# hold's images above 64 (the first is bin 128 - f).
SEARCH = np.arange(1, PERIODS // 2 + 1)


def fundamental_bin(codes):
    """The bin of the sine that the codes carry, the largest of bins 1 to 64."""
    spectrum = np.abs(np.fft.rfft(np.asarray(codes, dtype=float)))
    ranked = SEARCH[np.argsort(spectrum[SEARCH])[::-1]]
    if spectrum[ranked[0]] <= 2 * spectrum[ranked[1]]:
        raise InputError(f"the codes carry no single tone (bins {ranked[0]} and {ranked[1]} are within 6 dB)")
    return int(ranked[0])


def sfdr_dbc(samples, fundamental):
    spectrum = np.abs(np.fft.rfft(samples))
    spurs = SEARCH[SEARCH != fundamental]
    worst = spurs[np.argmax(spectrum[spurs])]
    if spectrum[worst] >= spectrum[fundamental]:
        raise InputError(f"bin {worst} is not below the fundamental in bin {fundamental}")
    if spectrum[worst] == 0:
        raise InputError("no spur to compare with")
    return 20 * np.log10(spectrum[fundamental] / spectrum[worst])


def held(codes):
    return np.repeat(codes.astype(float), POINTS)


def resample(time, vdiff, start, period):
    """The wave at POINTS points a period over the PERIODS periods from start."""
    stop = start + PERIODS * period
    slack = 1e-3 * period / POINTS
    if time[0] > start + slack or time[-1] < stop - slack:
        raise InputError(f"the wave ({time[0]:.4g} to {time[-1]:.4g} s) does not cover "
                         f"{PERIODS} periods from {start:.4g} s to {stop:.4g} s")
    grid = start + np.arange(PERIODS * POINTS) * period / POINTS
    return np.interp(grid, time, vdiff)


def measure(time, vdiff, codes, start, period):
    if len(codes) != PERIODS:
        raise InputError(f"the codes file holds {len(codes)} codes, not one period of {PERIODS}")
    fundamental = fundamental_bin(codes)
    return {"sfdr_dbc": sfdr_dbc(resample(time, vdiff, start, period), fundamental),
            "ideal_sfdr_dbc": sfdr_dbc(held(codes), fundamental)}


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
