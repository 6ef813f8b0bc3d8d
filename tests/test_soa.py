import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import soa  # noqa: E402
import waves  # noqa: E402

# ngspice 45 batch logs of one-device decks on the kit, cut to their first few warnings
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("log, count", [("soa_clean.log", 0), ("soa_npn_vce.log", 3), ("soa_lv_nmos_transient.log", 6)])
def test_real_logs(log, count, capsys):
    assert waves.run(soa.main, [str(CASES / log)]) == 0
    assert capsys.readouterr().out == f"soa_warnings = {count}\n"


def test_every_limit_is_counted():
    run = (CASES / "soa_clean.log").read_text()
    lines = [
        "Instance: q.xq2.qnpn13g2 Model: xq2:npn13g2_nx_vbic Time: 1e-12 |Vbe|=1.31 has exceeded Vbe_max=1.2",
        "Instance: q.xq2.qnpn13g2 Model: xq2:npn13g2_nx_vbic Time: 2e-12 |Vbc|=0.91 has exceeded Vbc_max=0.9",
        "OSDI(debug) n.xm3.nsg13_hv_nmos: PSP103VA: Vgs=3.4 has exceeded Vgs_max=3.3",
        "Warning: vce 1.2 well within its limit",
    ]
    assert soa.count(run + "\n".join(lines) + "\n", "log") == 3


@pytest.mark.parametrize("text", ["", "\n\n", "Instance: q.xq1 |Vce|=2.4 has exceeded Vce_max=1.6\n",
                                  "Error: no such file\n"])
def test_logs_without_a_run_fail(tmp_path, text, capsys):
    path = tmp_path / "run.log"
    path.write_text(text)
    assert waves.run(soa.main, [str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1


def test_mos_lines_of_the_operating_point_search_are_not_counted():
    lines = (CASES / "soa_lv_nmos_transient.log").read_text().splitlines()
    solved = lines.index("Initial Transient Solution")
    search = [line for line in lines[:solved] if "exceeded" in line]
    assert len(search) == 6
    assert soa.count("\n".join(lines[:solved + 1]), "log") == 0
    npn = "Instance: q.xq1.qnpn13g2 Model: xq1:npn13g2_nx_vbic Time: 0 |Vce|=2.43 has exceeded Vce_max=1.6"
    assert soa.count("\n".join(lines[:solved] + [npn] + lines[solved:solved + 1]), "log") == 1


def test_a_dc_sweep_without_a_transient_fails():
    run = "Circuit: op loop\nOSDI(debug) n.xm1: PSP103VA: Vds=9 has exceeded Vds_max=1.6\noperating point solved\n"
    with pytest.raises(waves.InputError, match="no solved operating point"):
        soa.count(run, "log")


def test_a_cut_mos_line_of_the_search_is_not_counted():
    run = ("Circuit: x\nOSDI(debug) n.xdut.xbWarning: Dynamic gmin stepping failed\n"
           "ias.xpv0.nsg13_hv_pmos: PSP103VA: Vsb=-2.13 has exceeded Vsb_max=1.6\nInitial Transient Solution\n")
    assert soa.count(run, "log") == 0
    assert soa.count(run + "ias.xpv0.nsg13_hv_pmos: PSP103VA: Vsb=-2.13 has exceeded Vsb_max=1.6\n", "log") == 1


def test_a_log_with_no_solved_operating_point_fails():
    with pytest.raises(waves.InputError, match="no solved operating point"):
        soa.count("Circuit: x\nNote: gmin stepping failed\n", "log")


def test_missing_log_fails(tmp_path, capsys):
    assert waves.run(soa.main, [str(tmp_path / "run.log")]) == 1
    assert "run.log" in capsys.readouterr().err
