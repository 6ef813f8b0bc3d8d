import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_measure  # noqa: E402
import model_parameters  # noqa: E402
from model_runs import CURRENTS, NOMINAL_TAP, WEIGHTS, parameter_table, tap_table  # noqa: E402
from waves import InputError  # noqa: E402

CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "twill_ladder.sv"

# nominal LSB_se: 2.3 mA into 2R || RL = 25 ohm, over 8
LSB = 2.3e-3 * 25 / 8

# one tap pair's nominal bleed of 20 uA at n3, in LSB_se
BLEED = 8 * 20e-6 / 2.3e-3

# every ordered pair of PAM-4 symbols once, as neighbours
PAM4 = [21 * symbol for symbol in (0, 0, 1, 1, 2, 2, 3, 3, 0, 2, 0, 3, 1, 3, 2, 1, 0)]


def build(folder, name, model, bench):
    program = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", program, model, bench], check=True)
    return program


@pytest.fixture(scope="module")
def programs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    benches = {"transfer": ROOT / "benches" / "model_tb.sv", "latency": CASES / "model_latency_tb.sv",
               "tap": CASES / "model_tap_tb.sv"}
    return {name: build(folder, name, MODEL, bench) for name, bench in benches.items()}


def tap_term(previous, tap):
    """The tap's share of a nominal level in LSB_se, bleed included, after a sample of code `previous`."""
    return (tap / 2 + BLEED) * (3 - 2 * (previous >> 4))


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
    # a static code is its own previous sample, so only the bleed moves between symbols
    levels = transfer(programs, tmp_path, "3333")
    for code in range(64):
        assert levels["3333", code] == pytest.approx((2 * code - 64 + tap_term(code, 0)) * LSB, abs=1e-12)


def test_unequal_pins_set_each_column(programs, tmp_path):
    # column 0 at 1.5 units a code, the others at 5/8; every unit off at code 0 sits on OUTP
    levels = transfer(programs, tmp_path, "7000")
    assert levels["7000", 0] == pytest.approx((-16 * (12 + 3 * 5) / 8 + 3 * BLEED) * LSB)
    assert levels["7000", 16] - levels["7000", 0] == pytest.approx((2 * 16 * 12 / 8 - 2 * BLEED) * LSB)
    assert levels["7000", 17] - levels["7000", 16] == pytest.approx(2 * 5 / 8 * LSB)
    assert levels["7000", 63] - levels["7000", 48] == pytest.approx(2 * 15 * 5 / 8 * LSB)


def test_parameter_file_sets_column_currents(programs, tmp_path):
    levels = transfer(programs, tmp_path, "3333,0000", f"+twill_params={CASES / 'model_params_column2_low.txt'}")
    column0 = levels["3333", 15] - levels["3333", 0]
    column2 = levels["3333", 47] - levels["3333", 32]
    assert column2 / column0 == pytest.approx(0.96)
    assert (levels["0000", 47] - levels["0000", 32]) / column2 == pytest.approx(5 / 8)


def test_the_model_bench_file_loads(programs, tmp_path):
    measured = dict(line.split("#")[0].split() for line in nominal_lines())
    written = tmp_path / "written.txt"
    model_bench.write_parameters(written, {name: float(value) for name, value in measured.items()})
    levels = transfer(programs, tmp_path, "3333,7000", f"+twill_params={written}")
    given = transfer(programs, tmp_path, "3333,7000", f"+twill_params={CASES / 'model_params_column2_low.txt'}")
    assert levels == pytest.approx(given, rel=1e-9)


def test_latency_pins_and_unknown_start(programs):
    done = subprocess.run(["vvp", "-n", programs["latency"]], capture_output=True, text=True, check=True)
    shown = {label: (float(high), float(low)) for label, high, low in
             (line.split() for line in done.stdout.splitlines() if len(line.split()) == 3)}
    assert shown["start"] == (0.0, 0.0)
    assert shown["first_edge"] == (0.0, 0.0)
    # the tap flops are still unknown at the second edge
    assert shown["second_edge"] == (0.0, 0.0)
    # code 0 after code 0: each tap pair's bleed into OUTN
    assert shown["captured"] == pytest.approx((2.5 - 64 * LSB, 2.5 - 3 * BLEED * LSB))
    assert shown["retimed"] == pytest.approx((2.5 - LSB, 2.5 - (63 + 3 * BLEED) * LSB))
    # code 5 after code 63: the bleed turns to OUTP
    assert shown["next"] == pytest.approx((2.5 - (59 + 3 * BLEED) * LSB, 2.5 - 5 * LSB))
    # pin code 7 makes column 0's units 1.5 times nominal at once, and TAP = 7 adds 3.5 LSB_se a pair
    assert shown["pin"] == pytest.approx((2.5 - (64 + 8 - 7.5 + 3 * BLEED) * LSB, 2.5 - 7.5 * LSB))
    assert shown["tap"] == pytest.approx((2.5 - (64 + 8 - 7.5 + 3 * (3.5 + BLEED)) * LSB, 2.5 - 7.5 * LSB))
    assert shown["unknown_tap"] == (0.0, 0.0)
    assert shown["unknown_pin"] == (0.0, 0.0)


# tap against V(OUTP) - V(OUTN) = (2u - 64 + TAP (3 - 2 s_prev)/2) LSB_se plus the bleed

def tap_levels(program, tmp_path, codes, tap):
    sequence = tmp_path / "codes.txt"
    sequence.write_text(" ".join(str(code) for code in codes) + "\n")
    done = subprocess.run(["vvp", "-n", program, f"+tap={tap}", f"+codes={sequence}"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout
    rows = [line.split() for line in done.stdout.splitlines() if len(line.split()) == 2]
    assert [int(sample) for sample, _ in rows] == list(range(len(codes)))
    return [float(vdiff) for _, vdiff in rows]


def tap_error(codes, levels, tap):
    """Largest distance in LSB_se of a sample from its ideal level, the first sample following itself."""
    previous = codes[:1] + codes[:-1]
    return max(abs(level / LSB - (2 * code - 64 + tap_term(before, tap)))
               for code, before, level in zip(codes, previous, levels))


@pytest.mark.parametrize("tap", [7, 0, 5])
def test_pam4_sequence_meets_the_tap_formula(programs, tmp_path, tap):
    assert tap_error(PAM4, tap_levels(programs["tap"], tmp_path, PAM4, tap), tap) < 1e-6


def test_tap_reads_the_previous_symbol_in_both_orders(programs, tmp_path):
    # code 63 after 0 rises by 3 x 3.5 LSB_se, code 0 after 63 falls by as much
    codes = [0, 0, 63, 63, 0, 21, 42, 21]
    levels = [level / LSB for level in tap_levels(programs["tap"], tmp_path, codes, 7)]
    assert levels[2] == pytest.approx(62 + 10.5 + 3 * BLEED)
    assert levels[3] == pytest.approx(62 - 10.5 - 3 * BLEED)
    assert levels[4] == pytest.approx(-64 - 10.5 - 3 * BLEED)
    assert levels[6] == pytest.approx(20 + 3.5 + BLEED)
    assert levels[7] == pytest.approx(-22 - 3.5 - BLEED)


def test_main_codes_off_the_pam4_levels(programs, tmp_path):
    codes = [5, 37, 50, 17, 63, 30, 0, 44]
    assert tap_error(codes, tap_levels(programs["tap"], tmp_path, codes, 3), 3) < 1e-6


@pytest.mark.parametrize("tap, least", [(7, 3.4), (0, 0.1)])
def test_a_tap_one_sample_early_fails_the_check(tmp_path, tap, least):
    # the tap pairs driven from the retiming carries, so the tap sees the present symbol
    source = MODEL.read_text()
    assert source.count("steer(!tap_on[k]") == 1
    early = tmp_path / "twill_ladder_early.sv"
    early.write_text(source.replace("steer(!tap_on[k]", "steer(!carry_on[k]"))
    program = build(tmp_path, "early", early, CASES / "model_tap_tb.sv")
    assert tap_error(PAM4, tap_levels(program, tmp_path, PAM4, tap), tap) > least


def nominal_lines():
    return [line for line in (CASES / "model_params_column2_low.txt").read_text().splitlines()
            if line and not line.startswith("#")]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "lacks current_tap_t7"),
    (lambda lines: [line for line in lines if not line.startswith("current_tap_t0")], "lacks current_tap_t0"),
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


# the benches' mains on synthetic block runs, the model in Icarus

R_OUT = 48.0
LOADED = R_OUT * model_measure.LOAD / (R_OUT + model_measure.LOAD)


@pytest.fixture
def blocks(monkeypatch, tmp_path):
    """The signoff environment and block runs of a linear ladder in place of ngspice, and the runs asked for."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    runs = {"model_parameters": parameter_table(CURRENTS, WEIGHTS, R_OUT), "model_tap": tap_table(NOMINAL_TAP, LOADED)}
    asked = []

    def simulate(name, folder, header, netlist):
        asked.append(name)
        assert (folder, header, netlist) == (tmp_path, "/run/header.spice", "/run/cells.spice")
        return runs[name]

    monkeypatch.setattr(model_bench, "simulate", simulate)
    return runs, asked


def test_the_parameters_bench_reads_the_column_and_tap_ratios(blocks):
    runs, asked = blocks
    figures = model_parameters.main([])
    # column 2 at 0.96 against a mean of 0.99 at every pin code; the tap units against that mean too
    assert figures["slope_error_pct"] == pytest.approx(100 * (1 - 0.96 / 0.99), rel=1e-6)
    assert figures["tap_error_pct"] == pytest.approx(100 * (1 / 0.99 - 1), rel=1e-6)
    assert asked == ["model_parameters", "model_tap"]


def test_the_parameters_bench_stops_on_swapped_tap_sides(blocks):
    runs, _ = blocks
    names, data = runs["model_tap"]
    runs["model_tap"] = names, data[:, [0, 1, 2, 4, 3]]
    with pytest.raises(InputError, match="not positive"):
        model_parameters.main([])


@pytest.mark.parametrize("pins, bump", [((7, 0, 0, 0), 0.1), ((0, 7, 3, 5), -0.15)])
def test_the_model_bench_reads_a_bump_in_the_transistors(blocks, monkeypatch, tmp_path, pins, bump):
    runs, asked = blocks

    def transistors(name, folder, header, netlist):
        # the model's own levels from the parameter file just written, with one code moved
        asked.append(name)
        if name != "model_transfer":
            return runs[name]
        reference = tmp_path / "reference"
        reference.mkdir()
        levels = model_bench.model_levels(reference, folder / "twill_params.txt", model_bench.PIN_SETS)
        lsb = (levels[pins][-1] - levels[pins][0]) / (model_measure.programmed_units(pins)[-1])
        levels[pins][20] += bump * lsb
        rows = [(*every, code, level) for every in levels for code, level in enumerate(levels[every])]
        return ["p0", "p1", "p2", "p3", "code", "vdiff"], np.array(rows, float)

    monkeypatch.setattr(model_bench, "simulate", transistors)
    assert model_bench.main([]) == {"inl_error_lsb": pytest.approx(abs(bump), rel=1e-6)}
    assert asked == ["model_parameters", "model_tap", "model_transfer"]


def test_the_model_bench_needs_every_pin_set(blocks):
    runs, _ = blocks
    rows = [(3, 3, 3, 3, code, 0.01 * code) for code in range(64)]
    runs["model_transfer"] = ["p0", "p1", "p2", "p3", "code", "vdiff"], np.array(rows, float)
    with pytest.raises(InputError, match="holds pin sets"):
        model_bench.main([])


def test_a_bench_outside_signoff_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(InputError, match="SIGNOFF_DIR is not set"):
        model_parameters.main([])
