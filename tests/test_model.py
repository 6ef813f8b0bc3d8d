import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "twill_ladder.sv"

# nominal LSB_se: 2.3 mA into 2R || RL = 25 ohm, over 8
LSB = 2.3e-3 * 25 / 8


@pytest.fixture(scope="module")
def programs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for name, bench in [("transfer", ROOT / "benches" / "model_tb.sv"), ("latency", CASES / "model_latency_tb.sv")]:
        built[name] = folder / f"{name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", built[name], MODEL, bench], check=True)
    return built


def transfer(programs, tmp_path, sets, *plusargs):
    table = tmp_path / "levels.txt"
    done = subprocess.run(["vvp", "-n", programs["transfer"], f"+pin_sets={sets}", f"+table={table}", *plusargs],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    levels = {}
    for line in table.read_text().splitlines()[1:]:
        *pins, code, vdiff = line.split()
        levels["".join(pins), int(code)] = float(vdiff)
    return levels


def test_nominal_codes_step_two_lsb(programs, tmp_path):
    levels = transfer(programs, tmp_path, "3333")
    for code in range(64):
        assert levels["3333", code] == pytest.approx((2 * code - 64) * LSB, abs=1e-12)


def test_unequal_pins_set_each_column(programs, tmp_path):
    # column 0 at 1.5 units a code, the others at 5/8; every unit off at code 0 sits on OUTP
    levels = transfer(programs, tmp_path, "7000")
    assert levels["7000", 0] == pytest.approx(-16 * (12 + 3 * 5) / 8 * LSB)
    assert levels["7000", 16] - levels["7000", 0] == pytest.approx(2 * 16 * 12 / 8 * LSB)
    assert levels["7000", 17] - levels["7000", 16] == pytest.approx(2 * 5 / 8 * LSB)
    assert levels["7000", 63] - levels["7000", 48] == pytest.approx(2 * 15 * 5 / 8 * LSB)


def test_parameter_file_sets_column_currents(programs, tmp_path):
    levels = transfer(programs, tmp_path, "3333,0000", f"+twill_params={CASES / 'model_params_column2_low.txt'}")
    column0 = levels["3333", 15] - levels["3333", 0]
    column2 = levels["3333", 47] - levels["3333", 32]
    assert column2 / column0 == pytest.approx(0.96)
    assert (levels["0000", 47] - levels["0000", 32]) / column2 == pytest.approx(5 / 8)


def test_latency_pins_and_unknown_start(programs):
    done = subprocess.run(["vvp", "-n", programs["latency"]], capture_output=True, text=True, check=True)
    shown = {label: (float(high), float(low)) for label, high, low in
             (line.split() for line in done.stdout.splitlines() if len(line.split()) == 3)}
    code0 = (2.5 - 64 * LSB, 2.5)
    assert shown["start"] == (0.0, 0.0)
    assert shown["first_edge"] == (0.0, 0.0)
    assert shown["second_edge"] == pytest.approx(code0)
    assert shown["captured"] == pytest.approx(code0)
    assert shown["retimed"] == pytest.approx((2.5 - LSB, 2.5 - 63 * LSB))
    assert shown["next"] == pytest.approx((2.5 - 59 * LSB, 2.5 - 5 * LSB))
    # pin code 7 makes column 0's units 1.5 times nominal at once
    assert shown["pin"] == pytest.approx((2.5 - (64 + 8 - 7.5) * LSB, 2.5 - 7.5 * LSB))
    assert shown["unknown_pin"] == (0.0, 0.0)


def nominal_lines():
    return [line for line in (CASES / "model_params_column2_low.txt").read_text().splitlines()
            if line and not line.startswith("#")]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "lacks current_c3_p7"),
    (lambda lines: lines + ["vcc 2.5"], "vcc is given twice"),
    (lambda lines: lines + ["vdd 2.5"], "unknown parameter vdd"),
    (lambda lines: ["r_out fifty" if line.startswith("r_out") else line for line in lines], "expected 'name value'"),
    (lambda lines: ["r_out 50 ohm" if line.startswith("r_out") else line for line in lines], "expected 'name value'"),
    (lambda lines: ["r_out" if line.startswith("r_out") else line for line in lines], "expected 'name value'"),
    (lambda lines: ["weight_n2 -4" if line.startswith("weight_n2") else line for line in lines], "must be positive"),
])
def test_a_bad_parameter_file_stops(programs, tmp_path, change, message):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("\n".join(change(nominal_lines())) + "\n")
    done = subprocess.run(["vvp", "-n", programs["transfer"], "+pin_sets=3333", f"+table={tmp_path / 'out.txt'}",
                           f"+twill_params={parameters}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "FATAL" in done.stdout and message in done.stdout


def test_a_missing_parameter_file_stops(programs, tmp_path):
    done = subprocess.run(["vvp", "-n", programs["transfer"], "+pin_sets=3333", f"+table={tmp_path / 'out.txt'}",
                           f"+twill_params={tmp_path / 'none.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot open parameter file" in done.stdout


@pytest.mark.parametrize("sets", ["333", "3338", "3333;7000", "33337000"])
def test_garbled_pin_sets_stop(programs, tmp_path, sets):
    done = subprocess.run(["vvp", "-n", programs["transfer"], f"+pin_sets={sets}", f"+table={tmp_path / 'out.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "FATAL" in done.stdout
