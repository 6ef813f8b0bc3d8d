import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import code_errors  # noqa: E402
import patterns  # noqa: E402
import sfdr  # noqa: E402
import waves  # noqa: E402

TRANSFER = list(waves.read_codes(ROOT / "benches" / "transfer.codes"))
SPECTRUM = list(waves.read_codes(ROOT / "benches" / "spectrum.codes"))
TAP = list(waves.read_codes(ROOT / "benches" / "tap.codes"))
PAM4 = (0, 21, 42, 63)


def test_checked_in_files_are_current(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "patterns.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"transfer_samples = {len(TRANSFER)}", "spectrum_samples = 128",
                                          f"tap_samples = {len(TAP)}"]
    for name in ("transfer.codes", "spectrum.codes", "tap.codes"):
        text = (tmp_path / name).read_text()
        assert text.startswith("# written by scripts/patterns.py\n")
        assert text == (ROOT / "benches" / name).read_text()


def contains(sequence, part):
    return any(sequence[i:i + len(part)] == part for i in range(len(sequence) - len(part) + 1))


def test_transfer_opens_with_the_reference_step_and_closes_on_mid_scale():
    assert TRANSFER[:13] == [0] * 6 + [63] * 6 + [0]
    assert TRANSFER[-4:] == [31] * 4
    assert len(TRANSFER) <= 240


def test_transfer_holds_every_code_and_crosses_each_boundary_both_ways():
    assert contains(TRANSFER, list(range(64)))
    for boundary in (16, 32, 48):
        assert contains(TRANSFER, [boundary - 1, boundary]) and contains(TRANSFER, [boundary, boundary - 1])


def test_transfer_holds_steps_and_pulses():
    assert contains(TRANSFER, [0] * 6 + [63] * 6 + [0])
    assert contains(TRANSFER, [0, 0, 0, 63, 0, 0, 0])
    assert contains(TRANSFER, [63, 63, 63, 0, 63, 63, 63])


def test_transfer_holds_every_pam4_transition():
    for a, b in itertools.permutations((0, 21, 42, 63), 2):
        assert contains(TRANSFER, [a, a, b, b]), (a, b)


def test_tap_burst_holds_only_pam4_codes():
    assert set(TAP) == set(PAM4)
    assert 26 <= len(TAP) <= 30


def test_tap_burst_holds_every_ordered_symbol_pair_after_the_reference_step():
    first = code_errors.reference_step(np.array(TAP))
    assert TAP[:first + 1] == [0, 0, 63]
    pairs = set(zip(TAP[first - 1:], TAP[first:]))
    assert pairs == set(itertools.product(PAM4, repeat=2))


def test_tap_burst_repeats_every_symbol_and_closes_on_padding():
    for code in PAM4:
        assert contains(TAP[:-3], [code] * 3), code
    # the closing run pads for the latency of about 1.5 cycles
    assert TAP[-3:] == [21] * 3 and TAP[-4] != 21


def test_spectrum_is_the_sine_in_bin_29():
    expected = [math.floor(31.5 + 31.5 * math.sin(2 * math.pi * 29 * n / 128) + 0.5) for n in range(128)]
    assert SPECTRUM == expected
    assert min(SPECTRUM) == 0 and max(SPECTRUM) == 63
    assert abs(sfdr.sfdr_dbc(sfdr.held(np.array(SPECTRUM)), 29) - 45.7) < 0.05


def test_generators_match_the_files():
    assert patterns.transfer_codes() == TRANSFER
    assert patterns.spectrum_codes() == SPECTRUM
    assert patterns.tap_codes() == TAP


def test_other_bins_on_request(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "patterns.py"), "--out", str(tmp_path), "--bin", "61"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert list(waves.read_codes(tmp_path / "spectrum.codes")) == patterns.spectrum_codes(61)
    assert patterns.spectrum_codes(61) != SPECTRUM


def test_an_even_bin_is_refused(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "patterns.py"), "--out", str(tmp_path), "--bin", "32"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "not odd" in result.stderr
    assert not (tmp_path / "spectrum.codes").exists()
