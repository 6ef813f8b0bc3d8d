#!/usr/bin/env python3
"""Write the code sequences of the transfer, spectrum and tap benches."""
import argparse
import math
from pathlib import Path

FULL = 63
# every ordered pair of PAM-4 levels appears once as a neighbour pair
PAM4_TOUR = (0, 21, 0, 42, 0, 63, 21, 42, 21, 63, 42, 63, 0)


def transfer_codes():
    # reference step, then 63 to 0 after a long run
    codes = [0] * 6 + [FULL] * 6

    # every code upwards, then each column boundary downwards
    codes += list(range(FULL + 1))
    for boundary in (48, 32, 16):
        codes += [boundary + 1, boundary, boundary - 1, boundary - 2]
    codes += [0, 0]

    # single-sample pulses
    codes += [0, 0, 0, FULL, 0, 0, 0] + [FULL, FULL, FULL, 0, FULL, FULL, FULL]

    # PAM-4 level changes
    for level in PAM4_TOUR:
        codes += [level] * 2

    # mid-scale padding for the output latency
    return codes + [31] * 4


def tap_codes():
    # reference step
    codes = [0, 0, FULL, FULL]

    # Every ordered symbol pair follows the step, each symbol also as a run of three, because the
    # levels are calibrated from the repeated samples and the third one has settled from the step.
    codes += [0, 0, 0, 21, 0, 42, 0, 63, 21, 21, 21, 42, 21, 63, 42, 42, 42, 63, 63, 63]

    # padding for the output latency, a PAM-4 code because every judged sample must be one
    return codes + [21] * 3


def spectrum_codes(tone=29):
    return [math.floor(31.5 + 31.5 * math.sin(2 * math.pi * tone * n / 128) + 0.5) for n in range(128)]


def write(path, codes):
    path.write_text("# written by scripts/patterns.py\n" + "".join(f"{code}\n" for code in codes))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent.parent / "benches")
    parser.add_argument("--bin", type=int, default=29, help="the spectrum's sine bin, odd and 1 to 63")
    args = parser.parse_args()
    if not (1 <= args.bin <= 63 and args.bin % 2):
        parser.error(f"--bin {args.bin} is not odd and 1 to 63, so the 128 samples would not cover every code phase")

    transfer, spectrum, tap = transfer_codes(), spectrum_codes(args.bin), tap_codes()
    write(args.out / "transfer.codes", transfer)
    write(args.out / "spectrum.codes", spectrum)
    write(args.out / "tap.codes", tap)
    print(f"transfer_samples = {len(transfer)}")
    print(f"spectrum_samples = {len(spectrum)}")
    print(f"tap_samples = {len(tap)}")


if __name__ == "__main__":
    main()
