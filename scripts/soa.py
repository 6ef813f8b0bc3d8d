#!/usr/bin/env python3
"""Count the safe-operating-area warnings in an ngspice log."""
import re
import sys

import waves
from waves import InputError

# The kit's VBIC models print "|Vce|=2.4 has exceeded Vce_max=1.6", and the PSP models through
# OSDI print "Vds=2 has exceeded Vds_max=1.6" once SWSOA is set.
EXCEEDED = re.compile(r"has exceeded \w+_max=")
RUN_MARKS = ("Circuit:", "Note:")

# The OSDI models print at every evaluation, so the Newton steps of the operating-point search
# (gmin and source stepping, voltages such as -1e121) print too. Their lines count only after
# ngspice's header of the solved transient operating point. DC sweeps print at every Newton step
# of every point, so the static benches use static_soa.py instead.
SOLVED_MARK = "Initial Transient Solution"


def count(text, source):
    lines = text.splitlines()
    if not any(line.lstrip().startswith(RUN_MARKS) for line in lines):
        raise InputError(f"{source}: no sign of an ngspice run (no line starting with Circuit: or Note:)")
    solved = next((index for index, line in enumerate(lines) if line.strip().startswith(SOLVED_MARK)), None)
    if solved is None:
        raise InputError(f"{source}: no solved operating point (no line starting with {SOLVED_MARK})")
    # ngspice's own HBT check names the instance and the time point, so its lines count wherever they stand.
    # An OSDI line can lose its prefix where stderr cuts into it, so anything else is taken as an OSDI line.
    return sum(1 for index, line in enumerate(lines)
               if EXCEEDED.search(line) and (index > solved or "Instance:" in line))


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.add_argument("log")
    args = parser.parse_args(argv)
    return {"soa_warnings": count(waves.read_text(args.log), args.log)}


if __name__ == "__main__":
    sys.exit(waves.run(main))
