#!/usr/bin/env python3
"""Bits retimed wrongly by the retiming slice bench, and the slice's latency."""
import numpy as np

import waves
from waves import InputError


def read_bits(path):
    """One bit a line, with blank lines and # comments allowed."""
    return waves.read_codes(path, largest=1, name="bit")


def reference_crossing(time, vdiff, bits, launch, period):
    """Index of the first bit that differs from its predecessor, and the first zero crossing after its capture."""
    changes = np.flatnonzero(np.diff(bits)) + 1
    if changes.size == 0:
        raise InputError("the bits hold no transition")
    first = int(changes[0])
    capture = launch + first * period
    if not time[0] <= capture < time[-1]:
        raise InputError(f"the wave ({time[0]:.4g} to {time[-1]:.4g} s) does not hold the capture of bit {first} "
                         f"at {capture:.4g} s")
    later = time >= capture
    t, v = time[later], vdiff[later]
    above = v > 0
    flips = np.flatnonzero(above[1:] != above[:-1])
    if flips.size == 0:
        raise InputError(f"the output never changes sign after {capture:.4g} s")
    index = int(flips[0])
    return first, t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def bit_errors(time, vdiff, bits, launch, period):
    """Wrong bits and the latency from each bit's capturing crossing to its output.

    Each bit is read from the sign of the output at the middle of its output period. The slice must
    put every bit out within one period of its capture, so the sampling phase is the latency modulo
    one period: a flop that lags by a whole period reads the bit before, as a slip does."""
    first, crossing = reference_crossing(time, vdiff, bits, launch, period)
    latency = crossing - launch - first * period
    offset = latency % period + period / 2
    samples = launch + np.arange(len(bits)) * period + offset
    if samples[-1] > time[-1]:
        raise InputError(f"the wave ends at {time[-1]:.4g} s, before the last bit is read at {samples[-1]:.4g} s")
    read = np.interp(samples, time, vdiff) > 0
    return int(np.count_nonzero(read != bits.astype(bool))), latency


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.add_argument("--wave", required=True, help="wrdata file of time and vdiff = sp - sn")
    parser.add_argument("--bits", required=True)
    parser.add_argument("--launch", type=float, required=True, help="the first bit's capturing clock crossing")
    parser.add_argument("--period", type=float, required=True)
    arguments = parser.parse_args(argv)
    period = waves.positive("period", arguments.period)
    time, vdiff = waves.read_wave(arguments.wave)
    errors, latency = bit_errors(time, vdiff, read_bits(arguments.bits), arguments.launch, period)
    return {"bit_errors": errors, "latency_ps": latency * 1e12}


if __name__ == "__main__":
    raise SystemExit(waves.run(main))
