"""Synthetic block runs of the model's parameters for the model tests."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_measure  # noqa: E402


def parameter_run(currents, weights, r_out, vcc=2.5):
    """Columns of the parameter run for a linear ladder with these currents, weights and output resistance."""
    loaded = r_out * model_measure.LOAD / (r_out + model_measure.LOAD)
    rows = []
    for step, (pins, switch, drawn) in enumerate(model_measure.parameter_plan()):
        side = {"p": 0.0, "n": 0.0}
        for column in range(4):
            for node in [0, 0, 1, 2, 3]:
                side["p"] += weights[node] / 8 * currents[column][pins[column]]
        if switch:
            column, bit = divmod(switch - 1, 10)
            moved = weights[bit] / 8 * currents[column][pins[column]]
            side["p"] -= moved
            side["n"] += moved
        high = vcc - loaded * side["p"] - loaded * model_measure.TEST_CURRENT * drawn
        low = vcc - loaded * side["n"] - loaded * model_measure.TEST_CURRENT * drawn
        rows.append((step, *pins, switch, drawn, high, low))
    step, p0, p1, p2, p3, switch, drawn, high, low = (np.array(column) for column in zip(*rows))
    return [step, [p0, p1, p2, p3], switch, drawn, high, low]


CURRENTS = [[2.3e-3 * (5 + pin) / 8 * scale for pin in range(8)] for scale in (1.0, 1.01, 0.96, 0.99)]
WEIGHTS = [1.02, 2.01, 3.97, 8.0]
LOADED = 25.0


def tap_run(currents, loaded=LOADED, offset=0.3):
    """Steps, TAP codes, sides and outputs of a tap run whose three pairs carry the given currents."""
    steps, taps, sides, high, low = [], [], [], [], []
    for code, current in enumerate(currents):
        for side in (0, 1):
            # OUTN side: each pair pulls OUTN down; OUTP side: OUTP down
            steps.append(2 * code + side)
            taps.append(code)
            sides.append(side)
            high.append(2.5 - offset - 3 * current * loaded * side)
            low.append(2.5 - offset - 3 * current * loaded * (1 - side))
    return steps, taps, sides, high, low


NOMINAL_TAP = [2.3e-3 * code / 16 + 20e-6 for code in range(8)]


def parameter_table(currents, weights, r_out):
    """Names and rows of the parameter run as the model bench reads them from ngspice."""
    step, pins, switch, drawn, high, low = parameter_run(currents, weights, r_out)
    names = ["step", "p0", "p1", "p2", "p3", "switch", "drawn", "high", "low"]
    return names, np.column_stack([step, *pins, switch, drawn, high, low]).astype(float)


def tap_table(currents, loaded):
    names = ["step", "tap", "side", "high", "low"]
    return names, np.column_stack(tap_run(currents, loaded)).astype(float)
