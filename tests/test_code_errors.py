import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import code_errors  # noqa: E402
from settling import settled_wave  # noqa: E402
import waves  # noqa: E402

LAUNCH, PERIOD, LSB = 1e-9, 100e-12, 7.19e-3
CODES = waves.read_codes(ROOT / "benches" / "transfer.codes")


def staircase(shown, latency=2.3, tau=5e-12, extra=5, seed=1):
    """Output of an ideal DAC with first-order settling, on an uneven time grid like ngspice's."""
    levels = (2 * np.asarray(shown, float) - 64) * LSB
    return settled_wave(levels, LAUNCH, PERIOD, latency, tau, extra, seed)


def decode(time, vdiff, codes=CODES):
    return code_errors.decode(time, vdiff, codes, LAUNCH, PERIOD)


def test_settled_staircase_has_no_errors():
    figures = code_errors.measure(*staircase(CODES), CODES, LAUNCH, PERIOD)
    assert figures["code_errors"] == 0
    # the midpoint is reached tau ln 2 after the edge
    assert figures["latency_cycles"] == pytest.approx(2.3 + 5e-12 * np.log(2) / PERIOD, abs=2e-3)


def test_latency_follows_a_late_output():
    figures = code_errors.measure(*staircase(CODES, latency=3.3), CODES, LAUNCH, PERIOD)
    assert figures["code_errors"] == 0
    assert figures["latency_cycles"] == pytest.approx(3.3347, abs=2e-3)


def test_slow_settling_fails_the_big_steps():
    numbers, judged, decoded, _ = decode(*staircase(CODES, tau=60e-12))
    wrong = set(numbers[decoded != judged])
    big = {n for n in numbers if abs(CODES[n] - CODES[n - 1]) >= 32}
    assert len(big) >= 10
    assert big <= wrong


def test_one_planted_code_is_one_error():
    shown = CODES.copy()
    shown[50] ^= 8
    numbers, judged, decoded, _ = decode(*staircase(shown))
    assert list(numbers[decoded != judged]) == [50]
    assert decoded[numbers == 50][0] == CODES[50] ^ 8


def test_a_slip_after_the_reference_step_is_caught():
    # from sample 30 on the output comes one cycle late
    shown = np.concatenate((CODES[:30], CODES[29:-1]))
    figures = code_errors.measure(*staircase(shown), CODES, LAUNCH, PERIOD)
    assert figures["code_errors"] >= 100
    assert figures["latency_cycles"] == pytest.approx(2.3347, abs=2e-3)


def test_inverted_output_fails():
    time, vdiff = staircase(CODES)
    with pytest.raises(waves.InputError, match="inverted"):
        code_errors.measure(time, -vdiff, CODES, LAUNCH, PERIOD)
    # levels that cross the right way at the reference step but end upside down
    late = np.where(time > LAUNCH + 20 * PERIOD, -vdiff, vdiff)
    with pytest.raises(waves.InputError, match="inverted"):
        code_errors.measure(time, late, CODES, LAUNCH, PERIOD)


def test_codes_without_a_big_step_fail():
    codes = np.array([0] * 8 + list(range(64)) + [40] * 4)
    with pytest.raises(waves.InputError, match="no step of 32"):
        code_errors.measure(*staircase(codes), codes, LAUNCH, PERIOD)


def test_codes_without_full_scale_after_the_step_fail():
    codes = np.array([0] * 8 + [40] * 6 + list(range(40)) + [31] * 4)
    with pytest.raises(waves.InputError, match="no 0 or no 63"):
        code_errors.measure(*staircase(codes), codes, LAUNCH, PERIOD)


def test_a_short_wave_fails():
    time, vdiff = staircase(CODES)
    keep = time < LAUNCH + (len(CODES) - 4) * PERIOD
    with pytest.raises(waves.InputError, match="wave ends"):
        code_errors.measure(time[keep], vdiff[keep], CODES, LAUNCH, PERIOD)


def test_the_padding_may_run_past_the_wave():
    time, vdiff = staircase(CODES)
    keep = time < LAUNCH + (len(CODES) + 1.5) * PERIOD
    assert code_errors.measure(time[keep], vdiff[keep], CODES, LAUNCH, PERIOD)["code_errors"] == 0


def test_a_missing_crossing_fails():
    # a start-up spike sets the range, and the output never moves after it
    time, vdiff = staircase(CODES)
    vdiff = np.where(time < 0.5e-9, vdiff.max(), vdiff.min())
    with pytest.raises(waves.InputError, match="never crosses"):
        code_errors.measure(time, vdiff, CODES, LAUNCH, PERIOD)


def write_case(folder, time, vdiff, codes_text):
    wave = folder / "transfer.txt"
    wave.write_text(" time vdiff\n" + "".join(f" {t:.8e} {v:.8e}\n" for t, v in zip(time, vdiff)))
    codes = folder / "transfer.codes"
    codes.write_text(codes_text)
    return ["--wave", str(wave), "--codes", str(codes), "--launch", "1e-9", "--period", "100e-12"]


def run_script(args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "code_errors.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_line(tmp_path):
    args = write_case(tmp_path, *staircase(CODES), (ROOT / "benches" / "transfer.codes").read_text())
    result = run_script(args)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "code_errors = 0"
    assert lines[1].startswith("latency_cycles = 2.33")
    assert len(lines) == 2


@pytest.mark.parametrize("codes_text", ["0\n0\nx\n63\n", "0\n64\n", "", "0 63\n"])
def test_garbled_codes_fail(tmp_path, codes_text):
    result = run_script(write_case(tmp_path, *staircase(CODES), codes_text))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("args", [
    ["--wave", "missing.txt", "--codes", str(ROOT / "benches" / "transfer.codes"), "--launch", "1e-9", "--period", "1e-10"],
    ["--wave", "missing.txt", "--codes", str(ROOT / "benches" / "transfer.codes"), "--launch", "1e-9", "--period", "fast"],
    ["--wave", "missing.txt", "--codes", str(ROOT / "benches" / "transfer.codes"), "--launch", "1e-9", "--period", "-1e-10"],
    ["--codes", str(ROOT / "benches" / "transfer.codes"), "--launch", "1e-9", "--period", "1e-10"],
])
def test_bad_arguments_fail(args, capsys):
    assert waves.run(code_errors.main, args) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
