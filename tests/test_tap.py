import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import tap  # noqa: E402
from settling import settled_wave  # noqa: E402
import waves  # noqa: E402

LAUNCH, PERIOD, LSB_SE = 1e-9, 100e-12, 7.19e-3
CODES = waves.read_codes(ROOT / "benches" / "tap.codes")


def levels(codes, tap_code, shift=1, sign=1, scale=1.0):
    """Output levels in LSB_se with the tap scale * sign * tap_code driven by the symbol shift samples back, pin code 3."""
    codes = np.asarray(codes)
    driving = np.concatenate((codes[:shift], codes[:len(codes) - shift])) if shift else codes
    symbol = np.where(driving % 21 == 0, driving / 21, 1.5)
    return 2 * codes - 64 + scale * sign * tap_code * (3 - 2 * symbol) / 2


def burst(level, latency=1.44, tau=5e-12, lsb=LSB_SE, offset=0.0, extra=3, seed=5):
    """First-order settling through the levels (in LSB_se), on an uneven time grid like ngspice's."""
    return settled_wave(lsb * np.asarray(level, float) + offset, LAUNCH, PERIOD, latency, tau, extra, seed)


def measure(time, vdiff, tap_code=7, codes=CODES, pin=3):
    return tap.measure(time, vdiff, codes, LAUNCH, PERIOD, tap_code, pin)


def changed_samples(codes=CODES):
    """Judged samples whose code differs from the previous one."""
    return int(np.count_nonzero(np.diff(codes[1:])))


@pytest.mark.parametrize("tap_code", range(8))
def test_an_ideal_tap_reads_no_errors(tap_code):
    figures = measure(*burst(levels(CODES, tap_code)), tap_code)
    assert figures["tap_errors"] == 0
    assert figures["tap_worst_lsb"] < 0.05
    assert figures["lsb_se_mv"] == pytest.approx(7.19, abs=0.02)


@pytest.mark.parametrize("lsb, offset", [(8.25e-3, 0.03), (6.34e-3, -0.02)])
def test_scale_and_offset_come_from_the_run(lsb, offset):
    figures = measure(*burst(levels(CODES, 7), lsb=lsb, offset=offset))
    assert figures["tap_errors"] == 0
    assert figures["lsb_se_mv"] == pytest.approx(1e3 * lsb, abs=0.02)


def test_a_tap_one_symbol_early_reads_errors():
    # the repeated samples still fit exactly, and every change of symbol is 7 LSB_se or more off
    figures = measure(*burst(levels(CODES, 7, shift=0)))
    assert figures["tap_errors"] == changed_samples()
    assert figures["tap_worst_lsb"] == pytest.approx(21, abs=0.2)
    assert figures["lsb_se_mv"] == pytest.approx(7.19, abs=0.02)


def test_a_sign_swapped_tap_reads_errors():
    # the scale fit absorbs the swap on the repeated samples (1.4 LSB_se), so the error shows at the changes
    figures = measure(*burst(levels(CODES, 7, sign=-1)))
    assert figures["tap_errors"] == changed_samples()
    assert figures["lsb_se_mv"] == pytest.approx(1.4 * 7.19, abs=0.03)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_tap_off_by_a_factor_of_two_reads_errors(scale):
    figures = measure(*burst(levels(CODES, 7, scale=scale)))
    assert figures["tap_errors"] == changed_samples()


def test_the_tap_code_must_match_the_run():
    assert measure(*burst(levels(CODES, 6)), 7)["tap_errors"] > 0
    assert measure(*burst(levels(CODES, 7)), 0)["tap_errors"] > 0


@pytest.mark.parametrize("sample, shift, errors", [(15, 1.2, 1), (15, -1.2, 1), (9, 0.8, 0), (9, -0.8, 0)])
def test_the_limit_is_one_lsb_se(sample, shift, errors):
    # a changed-symbol sample moved without touching the calibration
    assert CODES[sample] != CODES[sample - 1]
    level = levels(CODES, 7)
    level[sample] += shift
    figures = measure(*burst(level, tau=1e-12))
    assert figures["tap_errors"] == errors
    assert figures["tap_worst_lsb"] == pytest.approx(abs(shift), abs=0.01)


def test_slow_settling_fails_the_big_steps():
    figures = measure(*burst(levels(CODES, 7), tau=60e-12))
    assert figures["tap_errors"] >= 10


def test_a_slip_after_the_reference_step_is_caught():
    level = levels(CODES, 7)
    level = np.concatenate((level[:8], level[7:-1]))
    assert measure(*burst(level))["tap_errors"] >= 10


def test_a_reference_step_of_other_codes_is_not_judged():
    codes = np.concatenate(([10, 10, 50, 50], CODES[4:]))
    level = levels(codes, 7)
    level[2:4] += 5
    figures = measure(*burst(level), codes=codes)
    assert figures["tap_errors"] == 0


def test_a_code_that_is_not_pam4_fails():
    codes = CODES.copy()
    codes[12] = 22
    with pytest.raises(waves.InputError, match="code 22 of sample 12 is not a PAM-4"):
        measure(*burst(levels(codes, 7)), codes=codes)


def test_padding_that_is_not_pam4_fails():
    codes = np.concatenate((CODES[:-3], [31] * 3))
    with pytest.raises(waves.InputError, match="not a PAM-4"):
        measure(*burst(levels(codes, 7)), codes=codes)


def test_a_symbol_without_repeats_fails():
    # 42 42 42 becomes 42 0 42: every pair but 42 to 42 is still there
    codes = CODES.copy()
    assert list(codes[18:21]) == [42, 42, 42]
    codes[19] = 0
    with pytest.raises(waves.InputError, match="repeats code 42"):
        measure(*burst(levels(codes, 7)), codes=codes)


def test_a_short_wave_fails():
    time, vdiff = burst(levels(CODES, 7))
    keep = time < LAUNCH + (len(CODES) - 4) * PERIOD
    with pytest.raises(waves.InputError, match="wave ends"):
        measure(time[keep], vdiff[keep])


def test_the_padding_may_run_past_the_wave():
    time, vdiff = burst(levels(CODES, 7))
    keep = time < LAUNCH + (len(CODES) - 0.5) * PERIOD
    assert measure(time[keep], vdiff[keep])["tap_errors"] == 0


def test_the_tap_weighs_less_at_a_higher_pin_code():
    # every pin at 7: the tap unit stays I_nom TAP/16 while LSB_se grows by 12/8
    at_seven = levels(CODES, 7, scale=8 / 12)
    assert measure(*burst(at_seven), 7, pin=7)["tap_errors"] == 0
    assert measure(*burst(at_seven), 7, pin=3)["tap_errors"] == changed_samples()
    assert measure(*burst(levels(CODES, 7)), 7, pin=7)["tap_errors"] == changed_samples()


def test_a_pin_code_out_of_range_fails():
    with pytest.raises(waves.InputError, match="--pin"):
        measure(*burst(levels(CODES, 7)), 7, pin=8)


def test_a_tap_code_out_of_range_fails():
    with pytest.raises(waves.InputError, match="--tap"):
        measure(*burst(levels(CODES, 7)), 8)


def write_case(folder, time, vdiff, codes_text=None):
    wave = folder / "tap.txt"
    wave.write_text(" time vdiff\n" + "".join(f" {t:.8e} {v:.8e}\n" for t, v in zip(time, vdiff)))
    codes = folder / "tap.codes"
    codes.write_text((ROOT / "benches" / "tap.codes").read_text() if codes_text is None else codes_text)
    return ["--wave", str(wave), "--codes", str(codes), "--tap", "7", "--pin", "3", "--launch", "1e-9", "--period", "100e-12"]


def run_script(args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "tap.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_line(tmp_path):
    result = run_script(write_case(tmp_path, *burst(levels(CODES, 7))))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert lines[0] == "tap_errors = 0"
    assert lines[1].startswith("tap_worst_lsb = 0.0")
    assert lines[2].startswith("lsb_se_mv = 7.19")


@pytest.mark.parametrize("codes_text", ["0\n0\nx\n63\n", "0\n64\n", "", "0 63\n"])
def test_garbled_codes_fail(tmp_path, codes_text):
    result = run_script(write_case(tmp_path, *burst(levels(CODES, 7)), codes_text))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_a_garbled_wave_fails(tmp_path):
    args = write_case(tmp_path, *burst(levels(CODES, 7)))
    wave = Path(args[1])
    lines = wave.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    wave.write_text("\n".join(lines) + "\n")
    result = run_script(args)
    assert result.returncode == 1 and result.stdout == ""
    assert "not a number" in result.stderr


@pytest.mark.parametrize("args", [
    ["--wave", "missing.txt", "--codes", "benches/tap.codes", "--tap", "7", "--pin", "7", "--launch", "1e-9", "--period", "1e-10"],
    ["--wave", "missing.txt", "--codes", "missing.codes", "--tap", "7", "--launch", "1e-9", "--period", "1e-10"],
    ["--wave", "missing.txt", "--codes", "benches/tap.codes", "--tap", "seven", "--launch", "1e-9", "--period", "1e-10"],
    ["--wave", "missing.txt", "--codes", "benches/tap.codes", "--launch", "1e-9", "--period", "1e-10"],
    ["--wave", "missing.txt", "--codes", "benches/tap.codes", "--tap", "7", "--launch", "1e-9", "--period", "1e-10"],
])
def test_missing_files_and_bad_arguments_fail(args):
    result = run_script(args)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
