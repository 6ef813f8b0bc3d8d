#!/usr/bin/env python3
"""Model bench: the model in Icarus against the transistors' static transfer at three pin sets."""
import os
import re
import subprocess
import sys
from pathlib import Path

import model_measure
import waves
from waves import InputError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model" / "twill_ladder.sv"
PIN_SETS = [(3, 3, 3, 3), (7, 0, 0, 0), (0, 7, 3, 5)]
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such command|unable to|cannot open", re.I)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise InputError(f"{name} is not set; signoff runs this bench")
    return value


def compose(template, header, netlist):
    """The template deck with signoff's header and netlist after its title and its includes made absolute."""
    lines = waves.read_text(template).splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f".include {template.parent / words[1]}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def run(command, log, folder):
    try:
        with open(log, "w") as output:
            status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise InputError(f"{command[0]}: {error.strerror}") from None
    if status != 0:
        raise InputError(f"{command[0]} exited with {status}; see {log}")
    return Path(log).read_text()


def simulate(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(compose(BENCHES / f"{name}.sp", header, netlist))
    log = run(["ngspice", "-b", str(deck)], folder / f"{name}.log", folder)

    found = failure(log)
    if found:
        raise InputError(f"ngspice reported '{found}' in {folder / name}.log")
    return whole_steps(folder / f"{name}.txt")


def failure(log):
    """The first line of an ngspice log that voids its results, as ngspice can go on after an error and exit 0.

    Warnings of gmin stepping that ngspice recovers from are not failures."""
    for line in log.splitlines():
        if FAILURE.search(line):
            return line.strip()[:120]
    return None


def whole_steps(path):
    """Names and rows of a sweep table at its whole steps, where the inputs are not blending."""
    names, data = waves.read_table(path)
    whole = waves.column(path, names, data, "whole")
    if not set(whole) <= {0.0, 1.0}:
        raise InputError(f"{path}: column whole must hold 0 or 1")
    return names, data[whole == 1]


def write_parameters(path, parameters):
    """The model's parameter file from the block runs' parameters."""
    Path(path).write_text(model_measure.format_parameters(parameters))


def model_levels(folder, parameters, pin_sets):
    program = folder / "model_tb.vvp"
    table = folder / "model_levels.txt"
    run(["iverilog", "-g2012", "-o", str(program), str(MODEL), str(BENCHES / "model_tb.sv")],
        folder / "iverilog.log", folder)
    sets = ",".join("".join(str(pin) for pin in pins) for pins in pin_sets)
    log = run(["vvp", "-n", str(program), f"+twill_params={parameters}", f"+pin_sets={sets}", f"+table={table}"],
              folder / "vvp.log", folder)
    if "FATAL" in log or "ERROR" in log:
        raise InputError(f"the model stopped; see {folder / 'vvp.log'}")
    names, data = waves.read_table(table)
    return transfer_table(table, names, data)


def transfer_table(path, names, data):
    pins = [waves.integer_column(path, names, data, f"p{column}", 0, 7) for column in range(4)]
    codes = waves.integer_column(path, names, data, "code", 0, waves.FULL_CODE)
    return model_measure.transfers(*pins, codes, waves.column(path, names, data, "vdiff"))


def bench_environment():
    """Run folder, header, netlist and supply that signoff gives a command bench."""
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vcc = waves.positive("SIGNOFF_VDD", float(environment("SIGNOFF_VDD")))
    return folder, header, netlist, vcc


def block_parameters(folder, header, netlist, vcc):
    """The model's parameters from the parameter and tap runs, and the parameter file they are written to."""
    # unit currents, weights and output resistance
    path = folder / "model_parameters.txt"
    names, data = simulate("model_parameters", folder, header, netlist)
    pins = [waves.column(path, names, data, f"p{column}") for column in range(model_measure.COLUMNS)]
    step, switch, drawn, high, low = (waves.column(path, names, data, name)
                                      for name in ("step", "switch", "drawn", "high", "low"))
    parameters = model_measure.extract_parameters(step, pins, switch, drawn, high, low, vcc)

    # tap currents
    path = folder / "model_tap.txt"
    names, data = simulate("model_tap", folder, header, netlist)
    step, tap, side, high, low = (waves.column(path, names, data, name) for name in ("step", "tap", "side", "high", "low"))
    parameters.update(model_measure.extract_tap_currents(step, tap, side, high, low,
                                                         model_measure.loaded_resistance(parameters)))
    parameter_file = folder / "twill_params.txt"
    write_parameters(parameter_file, parameters)
    return parameters, parameter_file


def model_sets(folder, parameter_file, pin_sets):
    """The model's transfer at each pin set, checked to hold every set asked for."""
    model = model_levels(folder, parameter_file, pin_sets)
    if sorted(model) != sorted(pin_sets):
        raise InputError(f"the model's table holds pin sets {sorted(model)}")
    return model


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.parse_args(argv)
    folder, header, netlist, vcc = bench_environment()
    parameters, parameter_file = block_parameters(folder, header, netlist, vcc)

    # transistors
    path = folder / "model_transfer.txt"
    names, data = simulate("model_transfer", folder, header, netlist)
    transistors = transfer_table(path, names, data)
    if sorted(transistors) != sorted(PIN_SETS):
        raise InputError(f"{path} holds pin sets {sorted(transistors)}, not {sorted(PIN_SETS)}")

    model = model_sets(folder, parameter_file, PIN_SETS)
    return {"inl_error_lsb": model_measure.inl_error(transistors, model)}


if __name__ == "__main__":
    sys.exit(waves.run(main))
