import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_measure  # noqa: E402
from model_runs import CURRENTS, LOADED, NOMINAL_TAP, WEIGHTS, parameter_run, tap_run  # noqa: E402
from waves import InputError  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 7.19e-3


def curve(pins, bumps=None, offset=-0.46, lsb=LSB):
    """Levels on the programmed line with bumps {code: LSB} added."""
    levels = offset + lsb * model_measure.programmed_units(pins)
    for code, size in (bumps or {}).items():
        levels[code] += size * lsb
    return levels


# programmed transfer

def test_equal_pins_give_the_codes():
    assert model_measure.programmed_units((3, 3, 3, 3)) == pytest.approx(np.arange(64))


def test_unequal_pins_fill_columns_left_to_right():
    units = model_measure.programmed_units((7, 0, 0, 0))
    assert units[15] == pytest.approx(15 * 12 / 8)
    assert units[16] == pytest.approx(16 * 12 / 8)
    assert units[17] == pytest.approx(16 * 12 / 8 + 5 / 8)
    assert units[63] == pytest.approx(16 * 12 / 8 + 2 * 16 * 5 / 8 + 15 * 5 / 8)


def test_the_last_column_reads_its_own_pin():
    units = model_measure.programmed_units((0, 7, 3, 5))
    assert units[63] - units[48] == pytest.approx(15 * 10 / 8)
    assert units[47] - units[32] == pytest.approx(15 * 8 / 8)


# INL against the programmed line

def test_a_curve_on_its_programmed_line_has_no_inl():
    pins = (0, 7, 3, 5)
    assert model_measure.programmed_inl(curve(pins, lsb=2 * LSB, offset=0.3), pins) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("size", [0.3, -0.3])
def test_a_bump_reads_its_size_and_sign(size):
    pins = (7, 0, 0, 0)
    inl = model_measure.programmed_inl(curve(pins, {20: size}), pins)
    assert inl[20] == pytest.approx(size)
    assert np.delete(inl, 20) == pytest.approx(0, abs=1e-9)


def test_the_line_passes_through_the_end_codes():
    # a bump at code 63 tilts the line, so every code reads against the new end
    pins = (3, 3, 3, 3)
    inl = model_measure.programmed_inl(curve(pins, {63: 0.63}), pins)
    assert inl[63] == pytest.approx(0)
    assert inl[31] == pytest.approx(31 / 1.01 - 31)


def test_a_column_off_its_ratio_bends_the_curve():
    # column 2 10% steep: codes 32 and 47 sit at 32 and 48.5 of 64.6 units, read on a line of 63 codes
    pins = (3, 3, 3, 3)
    steep = curve(pins)
    steep[32:48] += 0.1 * LSB * np.arange(16)
    steep[48:] += 0.1 * LSB * 16
    inl = model_measure.programmed_inl(steep, pins)
    assert inl[47] == pytest.approx(48.5 * 63 / 64.6 - 47)
    assert inl[32] == pytest.approx(32 * 63 / 64.6 - 32)
    assert np.abs(inl).max() == pytest.approx(-inl[32])


def test_a_falling_curve_fails():
    with pytest.raises(InputError, match="not rising"):
        model_measure.programmed_inl(-curve((3, 3, 3, 3)), (3, 3, 3, 3))


def test_a_short_curve_fails():
    with pytest.raises(InputError, match="64"):
        model_measure.programmed_inl(curve((3, 3, 3, 3))[:63], (3, 3, 3, 3))


@pytest.mark.parametrize("model_bump, transistor_bump, worst", [(0.1, -0.15, 0.15), (0.15, -0.1, 0.15)])
def test_inl_error_takes_the_worst_set(model_bump, transistor_bump, worst):
    first, second = (3, 3, 3, 3), (0, 7, 3, 5)
    model = {first: curve(first, {10: model_bump}), second: curve(second)}
    transistors = {first: curve(first), second: curve(second, {40: transistor_bump})}
    assert model_measure.inl_error(transistors, model) == pytest.approx(worst)


def test_inl_error_reads_the_difference_not_each_curve():
    pins = (7, 0, 0, 0)
    shared = {12: 0.4, 50: -0.3}
    assert model_measure.inl_error({pins: curve(pins, shared)}, {pins: curve(pins, shared)}) == pytest.approx(0)


def test_inl_error_needs_the_same_pin_sets():
    with pytest.raises(InputError, match="pin sets differ"):
        model_measure.inl_error({(3, 3, 3, 3): curve((3, 3, 3, 3))}, {(7, 0, 0, 0): curve((7, 0, 0, 0))})


def test_transfers_need_every_code_once():
    codes = list(range(64))
    levels = list(curve((3, 3, 3, 3)))
    with pytest.raises(InputError, match="twice"):
        model_measure.transfers([3] * 65, [3] * 65, [3] * 65, [3] * 65, codes + [5], levels + [0.0])
    with pytest.raises(InputError, match="lacks codes \\[7\\]"):
        model_measure.transfers([3] * 63, [3] * 63, [3] * 63, [3] * 63, codes[:7] + codes[8:], levels[1:])


# parameters from the parameter run

def reorder(columns, order):
    step, pins, *rest = columns
    return [step[order], [pin[order] for pin in pins], *(column[order] for column in rest)]


def test_parameters_come_back():
    parameters = model_measure.extract_parameters(*parameter_run(CURRENTS, WEIGHTS, 48.0), 2.5)
    for column in range(4):
        for pin in range(8):
            assert parameters[f"current_c{column}_p{pin}"] == pytest.approx(CURRENTS[column][pin], rel=1e-9)
    assert [parameters[f"weight_n{node}"] for node in range(4)] == pytest.approx(WEIGHTS, rel=1e-9)
    assert parameters["r_out"] == pytest.approx(48.0, rel=1e-9)
    assert parameters["r_load"] == 50.0
    assert parameters["vcc"] == 2.5


def test_parameter_rows_in_any_order():
    columns = parameter_run(CURRENTS, WEIGHTS, 48.0)
    parameters = model_measure.extract_parameters(*reorder(columns, np.arange(len(columns[0]))[::-1]), 2.5)
    assert parameters["current_c2_p5"] == pytest.approx(CURRENTS[2][5], rel=1e-9)


def test_a_missing_step_fails():
    columns = parameter_run(CURRENTS, WEIGHTS, 48.0)
    with pytest.raises(InputError, match="steps 0 to 76"):
        model_measure.extract_parameters(*reorder(columns, np.arange(len(columns[0]) - 1)), 2.5)


def test_a_pin_code_off_the_plan_fails():
    columns = parameter_run(CURRENTS, WEIGHTS, 48.0)
    columns[1][0][3] = 3
    with pytest.raises(InputError, match="step 3 "):
        model_measure.extract_parameters(*columns, 2.5)


def test_a_step_off_the_plan_fails():
    columns = parameter_run(CURRENTS, WEIGHTS, 48.0)
    columns[2][7] = 14
    with pytest.raises(InputError, match="step 7 "):
        model_measure.extract_parameters(*columns, 2.5)


def test_a_rising_output_under_test_current_fails():
    columns = parameter_run(CURRENTS, WEIGHTS, 48.0)
    columns[4][model_measure.TEST_STEP] = columns[4][6] + 0.01
    with pytest.raises(InputError, match="output resistance"):
        model_measure.extract_parameters(*columns, 2.5)


# tap currents from the tap run

def test_tap_currents_come_back():
    currents = model_measure.extract_tap_currents(*tap_run(NOMINAL_TAP), LOADED)
    assert sorted(currents) == sorted(f"current_tap_t{code}" for code in range(8))
    for code in range(8):
        assert currents[f"current_tap_t{code}"] == pytest.approx(NOMINAL_TAP[code], rel=1e-9)


def test_tap_currents_need_the_loaded_resistance():
    currents = model_measure.extract_tap_currents(*tap_run(NOMINAL_TAP), 2 * LOADED)
    assert currents["current_tap_t7"] == pytest.approx(NOMINAL_TAP[7] / 2)


def test_swapped_tap_sides_fail():
    steps, taps, sides, high, low = tap_run(NOMINAL_TAP)
    with pytest.raises(InputError, match="not positive"):
        model_measure.extract_tap_currents(steps, taps, sides, low, high, LOADED)


def test_a_tap_step_off_the_plan_fails():
    steps, taps, sides, high, low = tap_run(NOMINAL_TAP)
    taps[5] = 1
    with pytest.raises(InputError, match="step 5"):
        model_measure.extract_tap_currents(steps, taps, sides, high, low, LOADED)


def test_a_missing_tap_step_fails():
    run = [column[:-1] for column in tap_run(NOMINAL_TAP)]
    with pytest.raises(InputError, match="steps 0 to 15"):
        model_measure.extract_tap_currents(*run, LOADED)


def weights_parameters(tap_currents, unit=2.3e-3):
    parameters = {f"current_c{column}_p3": unit for column in range(4)}
    parameters.update({f"current_tap_t{code}": current for code, current in enumerate(tap_currents)})
    return parameters


def test_exact_tap_currents_have_no_weight_error():
    assert model_measure.tap_weight_error(weights_parameters(NOMINAL_TAP)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(2, 5, 5.0), (5, 2, 5.0)])
def test_the_tap_weight_error_takes_the_worst_code(first, second, worst):
    currents = list(NOMINAL_TAP)
    currents[first] = 20e-6 + (currents[first] - 20e-6) * 1.02
    currents[second] = 20e-6 + (currents[second] - 20e-6) * 0.95
    assert model_measure.tap_weight_error(weights_parameters(currents)) == pytest.approx(worst)


def test_a_tap_twice_its_weight_reads_100_percent():
    currents = [20e-6 + 2 * (current - 20e-6) for current in NOMINAL_TAP]
    assert model_measure.tap_weight_error(weights_parameters(currents)) == pytest.approx(100)


def test_the_weight_is_read_above_the_bleed():
    # a bleed of 20 uA is about 14 % of the TAP = 1 unit, so counting it would fail the 3 % row
    currents = [2.3e-3 * code / 16 + 20e-6 for code in range(8)]
    assert model_measure.tap_weight_error(weights_parameters(currents)) < 1e-9


def test_loaded_resistance():
    assert model_measure.loaded_resistance({"r_out": 50.0, "r_load": 50.0}) == pytest.approx(25.0)


def test_parameter_file_lines():
    text = model_measure.format_parameters({"r_out": 49.9, "vcc": 2.5})
    assert text.splitlines() == ["r_out 4.990000000e+01", "vcc 2.500000000e+00"]


# bench plumbing

def test_decks_get_the_header_and_absolute_includes():
    deck = model_bench.compose(ROOT / "benches" / "model_transfer.sp", "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* twill-ladder model")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'benches' / 'static_encoder.inc'}" in lines
    assert f".include {ROOT / 'benches' / 'static_drive.inc'}" in lines


def test_whole_steps_keep_the_solved_points():
    names, data = model_bench.whole_steps(CASES / "model_sweep.txt")
    assert data[:, names.index("step")].tolist() == [0, 1, 2]


def test_a_garbled_sweep_fails():
    with pytest.raises(InputError, match="not a number"):
        model_bench.whole_steps(CASES / "model_sweep_garbled.txt")


def test_recovered_gmin_stepping_is_no_failure():
    assert model_bench.failure((CASES / "model_ngspice_recovered.log").read_text()) is None


def test_an_aborted_sweep_fails():
    assert model_bench.failure((CASES / "model_ngspice_aborted.log").read_text()) == "dc simulation(s) aborted"


@pytest.mark.parametrize("line", ["Error on line 78 or its substitute:", "Unable to find definition of model rppd",
                                  "Simulation interrupted due to error!", "doAnalyses: TRAN:  Timestep too small"])
def test_ngspice_errors_fail(line):
    assert model_bench.failure(f"Note: start\n{line}\nNote: end\n") == line
