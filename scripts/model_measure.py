"""Model parameters from the block runs, and INL against the programmed piecewise-linear transfer."""
import numpy as np

from waves import FULL_CODE, InputError

COLUMNS = 4
PIN_CODES = 8
NODES = 4
CODES = FULL_CODE + 1

# parameter run: each column at each pin code beside the others at the reset code, off and with
# its b3 on; then the test current and b0..b2 of each column at the reset code
RESET_PIN = 3
CURRENT_STEPS = 2 * COLUMNS * PIN_CODES
TEST_STEP = CURRENT_STEPS
WEIGHT_FIRST = TEST_STEP + 1
TEST_CURRENT = 1e-3
LOAD = 50.0

# tap run: every TAP code with the tap pairs on either side
TAP_CODES = 8


def programmed_units(pins):
    """Ideal level of every code in units, column k's unit being (5 + P_k)/8 of a nominal one.

    Columns fill from the left, 16 units each, and the column at sel takes D[3:0]. Column 3 never
    fills, as its carry is held off."""
    ratio = [(5 + pin) / 8 for pin in pins]
    units = np.zeros(CODES)
    for code in range(CODES):
        sel, low = divmod(code, 16)
        units[code] = 16 * sum(ratio[:sel]) + low * ratio[sel]
    return units


def programmed_inl(levels, pins):
    """INL in LSB against the programmed line through the curve's own code-0 and code-63 levels."""
    levels = np.asarray(levels, float)
    if levels.shape != (CODES,) or not np.isfinite(levels).all():
        raise InputError(f"a transfer needs {CODES} finite levels, got {levels.shape}")
    units = programmed_units(pins)
    span = levels[-1] - levels[0]
    if span <= 0:
        raise InputError(f"the span {span:.4g} V at pin codes {tuple(pins)} is not rising")
    lsb = span / (units[-1] - units[0])
    return (levels - levels[0]) / lsb - (units - units[0])


def inl_error(transistors, model):
    """Worst difference of the two INL curves over codes and pin sets.

    Both arguments map a pin set to its 64 levels, code by code."""
    if set(transistors) != set(model):
        raise InputError(f"pin sets differ: {sorted(transistors)} against {sorted(model)}")
    if not transistors:
        raise InputError("no pin sets")
    return max(np.abs(programmed_inl(transistors[pins], pins) - programmed_inl(model[pins], pins)).max()
               for pins in transistors)


def transfers(p0, p1, p2, p3, codes, vdiff):
    """Levels of each pin set, code by code, from table columns."""
    levels = {}
    for row in zip(p0, p1, p2, p3, codes, vdiff):
        pins, code, value = tuple(int(pin) for pin in row[:4]), int(row[4]), row[5]
        curve = levels.setdefault(pins, {})
        if code in curve:
            raise InputError(f"pin set {pins} holds code {code} twice")
        curve[code] = value
    result = {}
    for pins, curve in levels.items():
        if sorted(curve) != list(range(CODES)):
            raise InputError(f"pin set {pins} lacks codes {sorted(set(range(CODES)) - set(curve))}")
        result[pins] = np.array([curve[code] for code in range(CODES)])
    return result


def parameter_plan():
    """Pin codes, switch (10 column + bit + 1, 0 for none) and test flag of every step of the parameter run."""
    plan = []
    for column in range(COLUMNS):
        for pin in range(PIN_CODES):
            pins = tuple(pin if other == column else RESET_PIN for other in range(COLUMNS))
            plan += [(pins, 0, 0), (pins, 10 * column + 4, 0)]
    reset = (RESET_PIN,) * COLUMNS
    plan.append((reset, 0, 1))
    for column in range(COLUMNS):
        plan += [(reset, 10 * column + bit + 1, 0) for bit in range(NODES - 1)]
    return plan


def current_step(column, pin):
    return 2 * (PIN_CODES * column + pin)


def extract_parameters(steps, pins, switches, tests, outp, outn, vcc):
    """Model parameters from the parameter run's table, one row a step; pins holds the four pin columns."""
    plan = parameter_plan()
    rows = sorted(zip(steps, *pins, switches, tests, outp, outn))
    if [int(row[0]) for row in rows] != list(range(len(plan))):
        raise InputError(f"the parameter run must hold steps 0 to {len(plan) - 1} once each")
    for row, (expected_pins, switch, drawn) in zip(rows, plan):
        found = row[1:7]
        if any(abs(value - round(value)) > 1e-6 for value in found) or \
                tuple(int(round(value)) for value in found) != (*expected_pins, switch, drawn):
            raise InputError(f"step {int(row[0])} holds pins, switch, test {found}, "
                             f"not {(*expected_pins, switch, drawn)}")
    high = np.array([row[7] for row in rows])
    low = np.array([row[8] for row in rows])
    vdiff = high - low

    # A test current at an output sees the ladder in parallel with the load.
    reset = current_step(0, RESET_PIN)
    loaded = np.array([high[reset] - high[TEST_STEP], low[reset] - low[TEST_STEP]]) / TEST_CURRENT
    if not np.all(loaded > 0) or not np.all(loaded < LOAD):
        raise InputError(f"the loaded output resistance {loaded.min():.4g} to {loaded.max():.4g} ohm "
                         f"is not between 0 and the {LOAD:g} ohm load")
    loaded = loaded.mean()

    # A unit steered across at n3 moves each side by its current times the loaded resistance.
    parameters = {}
    for column in range(COLUMNS):
        for pin in range(PIN_CODES):
            step = current_step(column, pin)
            parameters[f"current_c{column}_p{pin}"] = (vdiff[step + 1] - vdiff[step]) / (2 * loaded)

    # Node n3 is the reference, so its weight is 8 by definition.
    for bit in range(NODES - 1):
        ratios = []
        for column in range(COLUMNS):
            unit = vdiff[current_step(column, RESET_PIN) + 1] - vdiff[reset]
            ratios.append((vdiff[WEIGHT_FIRST + (NODES - 1) * column + bit] - vdiff[reset]) / unit)
        parameters[f"weight_n{bit}"] = 8 * np.mean(ratios)
    parameters[f"weight_n{NODES - 1}"] = 8.0
    parameters["r_out"] = 1 / (1 / loaded - 1 / LOAD)
    parameters["r_load"] = LOAD
    parameters["vcc"] = vcc

    bad = [name for name, value in parameters.items() if not value > 0 or not np.isfinite(value)]
    if bad:
        raise InputError(f"parameters not positive: {', '.join(bad)}")
    return parameters


def extract_tap_currents(steps, taps, sides, outp, outn, loaded):
    """current_tap_t<T> from the tap run's table: step 2T has every tap pair on its OUTN side at TAP = T,
    step 2T + 1 on its OUTP side. Three pairs move, and each moves both outputs by its current times
    the loaded output resistance."""
    rows = sorted(zip(steps, taps, sides, outp, outn))
    if [int(row[0]) for row in rows] != list(range(2 * TAP_CODES)):
        raise InputError(f"the tap run must hold steps 0 to {2 * TAP_CODES - 1} once each")
    for step, tap, side, *_ in rows:
        if (round(tap), round(side)) != (int(step) // 2, int(step) % 2) or abs(tap - round(tap)) > 1e-6:
            raise InputError(f"step {int(step)} holds TAP {tap} and side {side}, not {int(step) // 2} and {int(step) % 2}")
    vdiff = np.array([row[3] - row[4] for row in rows])
    currents = {f"current_tap_t{code}": (vdiff[2 * code] - vdiff[2 * code + 1]) / (6 * loaded)
                for code in range(TAP_CODES)}
    bad = [name for name, value in currents.items() if not value > 0 or not np.isfinite(value)]
    if bad:
        raise InputError(f"tap currents not positive: {', '.join(bad)}")
    return currents


def tap_weight_error(parameters):
    """Largest |w(T)/(T/16) - 1| in percent over TAP = 1 to 7, w(T) being the tap current above the bleed
    over the mean unit current of the columns at the reset pin code."""
    unit = np.mean([parameters[f"current_c{column}_p{RESET_PIN}"] for column in range(COLUMNS)])
    bleed = parameters["current_tap_t0"]
    return max(100 * abs((parameters[f"current_tap_t{code}"] - bleed) / unit / (code / 16) - 1)
               for code in range(1, TAP_CODES))


def loaded_resistance(parameters):
    """Output resistance at n3 with the load, from the model's r_out and r_load."""
    return 1 / (1 / parameters["r_out"] + 1 / parameters["r_load"])


def format_parameters(parameters):
    return "".join(f"{name} {value:.9e}\n" for name, value in parameters.items())
