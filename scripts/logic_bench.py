#!/usr/bin/env python3
"""Runs the twill_cfg bench around the model and the register's reset test in Icarus, and prints their figures.

With --netlist, both run on a gate-level netlist of the register over the kit's cell models instead of the RTL."""
import os
import re
import subprocess
import sys
from pathlib import Path

import waves
from waves import InputError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ("twill_cfg_tb", ["rtl/twill_cfg.sv", "model/twill_ladder.sv", "benches/twill_cfg_tb.sv"])
RESET = ("twill_cfg_reset_tb", ["rtl/twill_cfg.sv", "benches/twill_cfg_reset_tb.sv"])
FINISH = re.compile(r"\$finish called at \d+")
RTL = "rtl/twill_cfg.sv"
CELL_MODELS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]


def execute(command, log, cwd):
    try:
        run = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    except OSError as error:
        raise InputError(f"{command[0]}: {error.strerror or error}") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise InputError(f"{command[0]} exited with {run.returncode} (log in {log})")
    return run.stdout


def simulate(top, sources, work, root=ROOT):
    """Compile and run one bench in Icarus, and return what it printed."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    # Zero delay, without the cell models' specify blocks: Icarus cannot take their edge paths, and the
    # flow's STA judges the timing.
    execute(["iverilog", "-g2012", "-gno-specify", "-o", str(image.resolve()), "-s", top, *sources],
            work / f"{top}.compile.log", root)
    return execute(["vvp", "-n", str(image)], work / f"{top}.log", work)


def count(text, name, source):
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise InputError(f"{source}: expected one line '{name} = N', found {len(values)}")
    if not values[0].isdigit():
        raise InputError(f"{source}: {name} is '{values[0]}', not a count")
    return int(values[0])


def finished(text, source):
    if not FINISH.search(text):
        raise InputError(f"{source}: the simulation did not reach its $finish")


def tally(text, source, total, counted, marker, unit):
    """The count a bench printed under `counted`, once it agrees with its marker lines and its total."""
    finished(text, source)
    whole = count(text, total, source)
    found = count(text, counted, source)
    listed = len(re.findall(rf"^{marker} ", text, re.MULTILINE))
    if whole == 0:
        raise InputError(f"{source}: nothing was checked ({total} = 0)")
    if found != listed or found > whole:
        raise InputError(f"{source}: {counted} = {found} against {listed} {marker} lines and {whole} {unit}")
    return found


def read_bench(text, source="twill_cfg_tb"):
    """Failed checks of the register bench."""
    return tally(text, source, "checks", "failures", "FAIL", "checks")


def read_reset(text, source="twill_cfg_reset_tb"):
    """Unknown or floating output bits of the reset test."""
    return tally(text, source, "checked_outputs", "unknown_outputs", "UNKNOWN", "output bits")


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"),
                        help="folder for the compiled benches and their logs")
    parser.add_argument("--netlist", help="gate-level netlist of twill_cfg to simulate in place of the RTL")
    args = parser.parse_args(argv)
    work = Path(args.work)

    benches = [BENCH, RESET]
    prefix = ""
    if args.netlist:
        cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
        design = [str(cells / model) for model in CELL_MODELS] + [str(Path(args.netlist).resolve())]
        for path in design:
            if not Path(path).is_file():
                raise InputError(f"{path}: no such file")
        benches = [(top, [source for name in sources for source in (design if name == RTL else [name])])
                   for top, sources in benches]
        prefix = "netlist_"

    failures = read_bench(simulate(*benches[0], work))
    unknown = read_reset(simulate(*benches[1], work))
    return {f"{prefix}failures": failures, f"{prefix}unknown_outputs": unknown}


if __name__ == "__main__":
    sys.exit(waves.run(main))
