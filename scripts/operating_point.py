#!/usr/bin/env python3
"""Operating point of the whole macro at static pin, tap and data settings, each followed by a short transient."""
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model_bench
import soa
import waves
from waves import InputError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "operating_point.sp"
SETTING_LINE = re.compile(r"^\.param data_code=.*$", re.M)
STOP_TIME = 300e-12
# Three settings run side by side, one ngspice thread each, so that twelve settings one after another
# do not set the wall time of a sign-off run.
PARALLEL = 3

# (P0, P1, P2, P3, TAP, data code)
UNIFORM = [(pin, pin, pin, pin, pin, 0) for pin in range(8)]
MIXED = [(7, 0, 0, 0, 3, 21), (0, 7, 3, 5, 5, 42), (0, 0, 0, 7, 1, 63), (7, 7, 0, 0, 4, 0)]
SETTINGS = UNIFORM + MIXED

# switch pairs: collector of the p and n device and the emitter node of each column
LADDER = {"carry": ("xdut.xcore.p0", "xdut.xcore.n0"), "bit0": ("xdut.xcore.p0", "xdut.xcore.n0"),
          "bit1": ("xdut.xcore.p1", "xdut.xcore.n1"), "bit2": ("xdut.xcore.p2", "xdut.xcore.n2"),
          "bit3": ("outp", "outn")}
DEVICES = [(f"{position}.q{column}{side}", collector, f"xdut.xcore.x{position}_emitter{column}")
           for position, collectors in LADDER.items() for column in range(4)
           for side, collector in zip("pn", collectors)]
DEVICES += [(f"tap.q{pair}{side}", collector, f"xdut.te{pair}")
            for pair in (1, 2, 3) for side, collector in zip("pn", ("outp", "outn"))]

# Beyond the model bench's failures: ngspice's last resorts for the operating point. After source
# stepping fails, ngspice 45 tries a transient ramp to a fake operating point, which is no solution.
FAILURE = re.compile(model_bench.FAILURE.pattern + r"|source stepping failed|transient op failed|"
                     r"could not be simulated|\berror:", re.I)
MESSAGE_PREFIXES = ("Warning:", "Error:", "doAnalyses:")
KLU_LINE = re.compile(r"^\.option klu$", re.M)


def name(setting):
    *pins, tap, code = setting
    return f"p{''.join(str(pin) for pin in pins)}_tap{tap}_code{code}"


def describe(setting):
    *pins, tap, code = setting
    return f"P0..P3 = {','.join(str(pin) for pin in pins)}, TAP = {tap}, code {code}"


def deck(template, setting):
    *pins, tap, code = setting
    line = (f".param data_code={code} pin_code0={pins[0]} pin_code1={pins[1]} pin_code2={pins[2]} "
            f"pin_code3={pins[3]} tap_code={tap}")
    text, count = SETTING_LINE.subn(line, template)
    if count != 1:
        raise InputError(f"{DECK}: {count} lines start with '.param data_code=', not one")
    return text


def failure(log):
    """The first line of a log that shows the setting unsolved: its operating point, its transient or an error."""
    for line in log.splitlines():
        found = FAILURE.search(line)
        if found:
            return message(line, found.start())[:160]
    return None


def message(line, start):
    """ngspice's message in a log line, without the model warning that stderr may have cut into it."""
    head = line[:start]
    cut = max(head.rfind(prefix) for prefix in MESSAGE_PREFIXES)
    if cut >= 0:
        return line[cut:].strip()
    return (line[start:] if line.startswith("OSDI") else line).strip()


def final_vce(path):
    """Vce of every switch of the core at the end of the transient."""
    names, data = waves.read_table(path)
    time_points = waves.column(path, names, data, "time")
    if len(time_points) < 2 or (time_points[1:] <= time_points[:-1]).any():
        raise InputError(f"{path}: time is not strictly increasing")
    if time_points[-1] < STOP_TIME * (1 - 1e-6):
        return None, f"the transient ended at {time_points[-1] * 1e12:.1f} ps, not {STOP_TIME * 1e12:.0f} ps"
    last = {node: waves.column(path, names, data, node)[-1] for device in DEVICES for node in device[1:]}
    return {device: last[collector] - last[emitter] for device, collector, emitter in DEVICES}, None


def judge(log, log_path, output):
    """Vce by device of a solved setting and None, or None and the first failure line.

    A clean log must hold the solved transient and its output every node."""
    found = failure(log)
    if found:
        return None, found
    if soa.SOLVED_MARK not in log:
        raise InputError(f"{log_path}: no failure line and no '{soa.SOLVED_MARK}'")
    return final_vce(output)


def largest(results):
    """Setting, device and value of the largest Vce over (setting, {device: Vce}) pairs."""
    best = None
    for setting, vce in results:
        for device, value in vce.items():
            if best is None or value > best[2]:
                best = (setting, device, value)
    return best


def simulate(stem, folder, text):
    """One ngspice run in a folder of its own, so that settings can run side by side."""
    folder = folder / stem
    folder.mkdir(exist_ok=True)
    path = folder / f"{stem}.sp"
    path.write_text(text)
    log_path = folder / f"{stem}.log"
    output = folder / "operating_point.txt"
    output.unlink(missing_ok=True)
    try:
        log = model_bench.run(["ngspice", "-b", str(path)], log_path, folder)
    except InputError:
        # ngspice exits 1 after a failed analysis, which is a finding here, not a fault of the bench
        log = waves.read_text(log_path)
        if not failure(log):
            raise
    vce, found = judge(log, log_path, output)
    return log, vce, found


def sparse(text):
    """The deck with the default sparse solver in place of KLU."""
    if len(KLU_LINE.findall(text)) != 1:
        raise InputError(f"{DECK}: {len(KLU_LINE.findall(text))} lines '.option klu', not one")
    return KLU_LINE.sub("* sparse solver: KLU failed at this setting", text)


def solve(setting, folder, text):
    """Run name, log, Vce by device or None, the first failure line and the solver that found the point.

    KLU runs first. Where it cannot solve the operating point, the sparse solver takes the setting
    again, so that only a point that neither finds counts as unsolved."""
    stem = name(setting)
    log, vce, found = simulate(stem, folder, text)
    if vce is not None:
        return stem, log, vce, None, "KLU"
    log, vce, again = simulate(f"{stem}_sparse", folder, sparse(text))
    if vce is not None:
        return f"{stem}_sparse", log, vce, None, f"sparse, after KLU: {found}"
    return f"{stem}_sparse", log, None, f"KLU: {found}; sparse: {again}", None


def timed(function, *args):
    begun = time.monotonic()
    result = function(*args)
    return time.monotonic() - begun, result


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.parse_args(argv)
    folder = Path(model_bench.environment("SIGNOFF_DIR"))
    header, netlist = model_bench.environment("SIGNOFF_HEADER"), model_bench.environment("SIGNOFF_NETLIST")
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on the path")
    template = model_bench.compose(DECK, header, netlist)

    started = time.monotonic()
    solved, failed, warnings = [], [], 0
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        runs = [(setting, pool.submit(timed, solve, setting, folder, deck(template, setting)))
                for setting in SETTINGS]
        for setting, future in runs:
            seconds, (run, log, vce, found, solver) = future.result()
            if vce is None:
                failed.append(setting)
                print(f"FAILED {describe(setting)} ({seconds:.0f} s): {found}", file=sys.stderr)
                continue
            warnings += soa.count(log, folder / run / f"{run}.log")
            device, value = max(vce.items(), key=lambda item: item[1])
            solved.append((setting, vce))
            print(f"solved {describe(setting)} ({seconds:.0f} s, {solver}): largest switch Vce {value:.3f} V "
                  f"at {device}", file=sys.stderr)
    print(f"{len(SETTINGS)} settings in {time.monotonic() - started:.0f} s", file=sys.stderr)

    figures = {"failed_settings": len(failed), "soa_warnings": warnings}
    if solved:
        setting, device, value = largest(solved)
        figures["vce_max_switch"] = value
        print(f"largest switch Vce {value:.4f} V at {device}, {describe(setting)}", file=sys.stderr)
    else:
        print("no setting solved, so vce_max_switch is not given", file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(waves.run(main))
