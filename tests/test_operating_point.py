import os
import shutil
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import operating_point  # noqa: E402
import waves  # noqa: E402
from waves import InputError  # noqa: E402

# logs cut from ngspice 45 runs of the bench's deck at tt, and a hand-written node table
CASES = ROOT / "tests" / "cases"
SOLVED_LOG = CASES / "operating_point_solved.log"
SOLVED_TABLE = CASES / "operating_point_solved.txt"


def judge(log_name, table=SOLVED_TABLE):
    return operating_point.judge((CASES / log_name).read_text(), CASES / log_name, table)


def test_a_clean_run_reads_as_solved():
    vce, found = judge("operating_point_solved.log")
    assert found is None
    assert len(vce) == 46
    # read at the end of the transient: 2.45 V collector, 1.0 V emitter on bit 2 column 1
    assert vce["bit2.q1n"] == pytest.approx(1.45)
    assert vce["bit2.q1p"] == pytest.approx(1.04)
    assert vce["bit0.q0n"] == pytest.approx(1.35)
    assert vce["bit3.q2n"] == pytest.approx(1.35)
    assert vce["tap.q3n"] == pytest.approx(1.25)
    assert vce["tap.q1p"] == pytest.approx(0.84)


@pytest.mark.parametrize("log_name, line", [
    ("operating_point_source_stepping.log", "Warning: source stepping failed"),
    ("operating_point_tran_aborted.log",
     "doAnalyses: TRAN:  Timestep too small; time = 2.12345e-10, timestep = 1.25e-17: trouble with node \"xdut.xclock.kip\""),
    ("operating_point_skipped.log", "Error: operating point not solved, transient skipped"),
])
def test_each_failure_is_named_by_its_first_line(log_name, line):
    vce, found = judge(log_name)
    assert vce is None
    assert found == line


def test_a_transient_that_stops_early_fails(tmp_path):
    lines = SOLVED_TABLE.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    vce, found = judge("operating_point_solved.log", short)
    assert vce is None
    assert found == "the transient ended at 150.0 ps, not 300 ps"


def garble_value(text):
    lines = text.splitlines()
    lines[-1] = lines[-1].replace("1.0000000000e+00", "1.0000000000e+0x", 1)
    return "\n".join(lines) + "\n"


def drop_column(text):
    return "\n".join(" ".join(line.split()[:-1]) for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("change", [garble_value, drop_column, lambda text: "", lambda text: text.splitlines()[0]])
def test_garbled_output_stops(tmp_path, change):
    table = tmp_path / "operating_point.txt"
    table.write_text(change(SOLVED_TABLE.read_text()))
    with pytest.raises(InputError):
        judge("operating_point_solved.log", table)


def test_missing_output_stops(tmp_path):
    with pytest.raises(InputError):
        judge("operating_point_solved.log", tmp_path / "operating_point.txt")


def test_a_clean_log_without_a_solution_stops(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: twill-ladder operating point\nNo. of Data Rows : 1\n")
    with pytest.raises(InputError):
        operating_point.judge(log.read_text(), log, SOLVED_TABLE)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_vce_is_found_in_either_order(order):
    results = [((0, 0, 0, 0, 0, 0), {"bit3.q0n": 1.21, "tap.q1p": 0.9}),
               ((7, 0, 0, 0, 3, 21), {"carry.q2p": 1.38, "bit1.q3n": 1.37}),
               ((5, 3, 7, 1, 6, 42), {"tap.q2n": 1.02, "bit0.q1p": 1.3})][::order]
    assert operating_point.largest(results) == ((7, 0, 0, 0, 3, 21), "carry.q2p", 1.38)


def test_the_template_takes_one_setting():
    text = operating_point.deck(operating_point.DECK.read_text(), (0, 7, 3, 5, 5, 42))
    assert ".param data_code=42 pin_code0=0 pin_code1=7 pin_code2=3 pin_code3=5 tap_code=5\n" in text
    with pytest.raises(InputError):
        operating_point.deck("title\n.end\n", (0, 7, 3, 5, 5, 42))


def test_the_settings_cover_every_pin_code_and_mixed_columns():
    uniform = [setting for setting in operating_point.SETTINGS if len(set(setting[:5])) == 1]
    assert sorted(setting[0] for setting in uniform) == list(range(8))
    assert all(setting[5] == 0 for setting in uniform)
    mixed = [setting for setting in operating_point.SETTINGS if len(set(setting[:4])) > 1]
    assert len(mixed) >= 4 and all(0 < setting[4] < 7 for setting in mixed)
    assert {setting[5] for setting in mixed} == {0, 21, 42, 63}


def fake_ngspice(folder, log, table, status=0):
    """An ngspice on the path that prints a case log and writes a case table."""
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    copy = f"cp {table} operating_point.txt\n" if table else ""
    program.write_text(f"#!/bin/sh\ncat {log}\n{copy}exit {status}\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return f"{program.parent}{os.pathsep}{os.environ['PATH']}"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    for name, value in [("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", run / "header.spice"),
                        ("SIGNOFF_NETLIST", run / "cells.spice")]:
        monkeypatch.setenv(name, str(value))

    def use(log, table, status=0):
        monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log, table, status))
    return use


def test_every_setting_solved(bench, capsys):
    bench(SOLVED_LOG, SOLVED_TABLE)
    assert waves.run(operating_point.main, []) == 0
    assert capsys.readouterr().out == "failed_settings = 0\nsoa_warnings = 0\nvce_max_switch = 1.45\n"


def test_failed_settings_are_counted_and_named(bench, capsys):
    bench(CASES / "operating_point_source_stepping.log", None, status=1)
    assert waves.run(operating_point.main, []) == 0
    captured = capsys.readouterr()
    assert captured.out == f"failed_settings = {len(operating_point.SETTINGS)}\nsoa_warnings = 0\n"
    assert "FAILED P0..P3 = 7,7,0,0, TAP = 4, code 0" in captured.err
    assert captured.err.count("KLU: Warning: source stepping failed; sparse: Warning: source stepping failed") == \
        len(operating_point.SETTINGS)


def test_a_setting_that_klu_cannot_solve_is_taken_again_with_the_sparse_solver(bench, tmp_path, capsys):
    bench(SOLVED_LOG, SOLVED_TABLE)
    # this ngspice fails every deck that still asks for KLU
    program = tmp_path / "bin" / "ngspice"
    failed = CASES / "operating_point_source_stepping.log"
    program.write_text(f"#!/bin/sh\nif grep -q '^.option klu$' \"$2\"; then cat {failed}; exit 1; fi\n"
                       f"cat {SOLVED_LOG}\ncp {SOLVED_TABLE} operating_point.txt\n")
    assert waves.run(operating_point.main, []) == 0
    captured = capsys.readouterr()
    assert captured.out == "failed_settings = 0\nsoa_warnings = 0\nvce_max_switch = 1.45\n"
    assert captured.err.count("sparse, after KLU: Warning: source stepping failed") == len(operating_point.SETTINGS)


def test_the_sparse_deck_drops_exactly_the_klu_line():
    text = operating_point.deck(operating_point.DECK.read_text(), (0, 7, 3, 5, 5, 42))
    assert ".option klu" in text
    changed = operating_point.sparse(text)
    assert ".option klu" not in changed
    assert len(changed.splitlines()) == len(text.splitlines())
    with pytest.raises(InputError):
        operating_point.sparse(text + ".option klu\n")


@pytest.mark.parametrize("table", [None, CASES / "operating_point_short_header.txt"])
def test_a_clean_run_without_its_output_fails_the_command(bench, tmp_path, table, capsys):
    if table is not None:
        table = tmp_path / table.name
        table.write_text("time outp\n0 2.5\n5e-10 2.5\n")
    bench(SOLVED_LOG, table)
    assert waves.run(operating_point.main, []) == 1
    assert capsys.readouterr().out == ""


def test_a_missing_ngspice_fails_the_command(bench, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    assert shutil.which("ngspice") is None
    assert waves.run(operating_point.main, []) == 1
