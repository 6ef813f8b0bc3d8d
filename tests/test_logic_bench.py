import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
import waves  # noqa: E402

# Icarus output of the clean bench and reset test, of the bench with tests/faults/cfg_order.patch applied,
# and of the reset test with the SDO flop or the tap field left out of the reset
CASES = ROOT / "tests" / "cases"


def text(case):
    return (CASES / case).read_text()


@pytest.mark.parametrize("case, failures", [("logic_bench_clean.log", 0), ("logic_bench_cfg_order.log", 74)])
def test_bench_logs(case, failures):
    assert logic_bench.read_bench(text(case)) == failures


@pytest.mark.parametrize("case, unknown", [("logic_reset_clean.log", 0), ("logic_reset_sdo_not_reset.log", 4),
                                           ("logic_reset_tap_not_reset.log", 12)])
def test_reset_logs(case, unknown):
    assert logic_bench.read_reset(text(case)) == unknown


def without(case, start):
    return "".join(line for line in text(case).splitlines(True) if not line.startswith(start))


@pytest.mark.parametrize("log", [
    "",
    without("logic_bench_clean.log", "benches/"),
    without("logic_bench_clean.log", "failures"),
    without("logic_bench_clean.log", "checks"),
    text("logic_bench_clean.log").replace("checks = 144", "checks = 0"),
    text("logic_bench_clean.log").replace("failures = 0", "failures = x"),
    text("logic_bench_clean.log").replace("failures = 0", "failures = -1"),
    text("logic_bench_clean.log") + "failures = 0\n",
    text("logic_bench_cfg_order.log").replace("failures = 74", "failures = 0"),
    without("logic_bench_cfg_order.log", "FAIL at 372.1"),
    "FATAL: benches/twill_cfg_tb.sv:212: twill_cfg_tb: the sequence did not end\n",
])
def test_garbled_bench_logs_fail(log):
    with pytest.raises(waves.InputError):
        logic_bench.read_bench(log)


@pytest.mark.parametrize("log", [
    "",
    without("logic_reset_clean.log", "benches/"),
    without("logic_reset_clean.log", "unknown_outputs"),
    text("logic_reset_clean.log").replace("checked_outputs = 64", "checked_outputs = 0"),
    text("logic_reset_sdo_not_reset.log").replace("unknown_outputs = 4", "unknown_outputs = 0"),
    without("logic_reset_tap_not_reset.log", "UNKNOWN at 21.0 ns: open frame"),
    text("logic_reset_clean.log").replace("unknown_outputs = 0", "unknown_outputs = 0.0"),
])
def test_garbled_reset_logs_fail(log):
    with pytest.raises(waves.InputError):
        logic_bench.read_reset(log)


def test_a_missing_source_fails(tmp_path, capsys):
    with pytest.raises(waves.InputError, match="iverilog exited"):
        logic_bench.simulate("twill_cfg_tb", ["rtl/twill_cfg.sv", "benches/no_such_bench.sv"], tmp_path)
