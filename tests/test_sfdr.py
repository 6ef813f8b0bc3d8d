import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import patterns  # noqa: E402
import sfdr  # noqa: E402
import waves  # noqa: E402

START, PERIOD = 3e-9, 100e-12
CODES = waves.read_codes(ROOT / "benches" / "spectrum.codes")


def held_wave(codes, offset=0.0, lsb=14.38e-3):
    """The held sequence itself, one period either side of the frame, on the resampling grid."""
    steps = np.arange(-16, 16 * 129)
    time = START + steps * PERIOD / 16
    return time, offset + lsb * np.take(codes, steps // 16, mode="wrap")


def tones(amplitudes):
    """Sines at the given bins of the 128-period frame, on an offset grid four times finer than the resampling."""
    time = START + (np.arange(-64, 64 * 129) + 0.37) * PERIOD / 64
    phase = 2 * np.pi * (time - START) / (128 * PERIOD)
    return time, sum(amplitude * np.sin(bin_ * phase + 0.3 * bin_) for bin_, amplitude in amplitudes.items())


def test_ideal_held_sequence_gives_45_7_dbc():
    assert sfdr.sfdr_dbc(sfdr.held(CODES), 29) == pytest.approx(45.73, abs=0.01)


@pytest.mark.parametrize("tone", [5, 29, 61])
def test_fundamental_comes_from_the_codes(tone):
    codes = np.array(patterns.spectrum_codes(tone))
    assert sfdr.fundamental_bin(codes) == tone
    figures = sfdr.measure(*held_wave(codes), codes, START, PERIOD)
    assert figures["sfdr_dbc"] == pytest.approx(figures["ideal_sfdr_dbc"], abs=1e-6)
    assert 35 < figures["ideal_sfdr_dbc"] < 60


def test_a_wave_at_another_bin_than_its_codes_fails():
    with pytest.raises(waves.InputError, match="not below the fundamental in bin 5"):
        sfdr.measure(*tones({29: 1.0, 5: 0.01}), np.array(patterns.spectrum_codes(5)), START, PERIOD)


def test_codes_with_two_equal_tones_fail():
    two = np.round(31.5 + 15 * np.sin(2 * np.pi * 5 * np.arange(128) / 128)
                   + 15 * np.sin(2 * np.pi * 13 * np.arange(128) / 128)).astype(int)
    with pytest.raises(waves.InputError, match="no single tone"):
        sfdr.fundamental_bin(two)


def test_held_wave_matches_the_ideal():
    figures = sfdr.measure(*held_wave(CODES), CODES, START, PERIOD)
    assert figures["sfdr_dbc"] == pytest.approx(figures["ideal_sfdr_dbc"], abs=1e-6)
    assert figures["ideal_sfdr_dbc"] == pytest.approx(45.73, abs=0.01)


def test_dc_offset_changes_nothing():
    plain = sfdr.measure(*held_wave(CODES), CODES, START, PERIOD)
    shifted = sfdr.measure(*held_wave(CODES, offset=-0.46), CODES, START, PERIOD)
    assert shifted["sfdr_dbc"] == pytest.approx(plain["sfdr_dbc"], abs=1e-6)


@pytest.mark.parametrize("spurs", [{11: 0.01, 58: 0.007}, {11: 0.007, 58: 0.01}, {64: 0.01, 3: 0.005}])
def test_largest_spur_sets_the_figure(spurs):
    figures = sfdr.measure(*tones({29: 1.0, **spurs}), CODES, START, PERIOD)
    assert figures["sfdr_dbc"] == pytest.approx(40.0, abs=0.02)


def test_spurs_above_bin_64_and_dc_are_left_out():
    time, vdiff = tones({29: 1.0, 99: 0.1, 11: 0.001})
    figures = sfdr.measure(time, vdiff + 0.5, CODES, START, PERIOD)
    assert figures["sfdr_dbc"] == pytest.approx(60.0, abs=0.02)


def test_a_spur_above_the_fundamental_fails():
    with pytest.raises(waves.InputError, match="not below the fundamental"):
        sfdr.measure(*tones({29: 1.0, 13: 1.5}), CODES, START, PERIOD)


def test_short_waves_fail():
    time, vdiff = held_wave(CODES)
    late = time > START + PERIOD
    with pytest.raises(waves.InputError, match="does not cover"):
        sfdr.measure(time[late], vdiff[late], CODES, START, PERIOD)
    early = time < START + 127 * PERIOD
    with pytest.raises(waves.InputError, match="does not cover"):
        sfdr.measure(time[early], vdiff[early], CODES, START, PERIOD)


def test_codes_must_be_one_period():
    with pytest.raises(waves.InputError, match="not one period"):
        sfdr.measure(*held_wave(CODES), CODES[:100], START, PERIOD)


def test_command_line(tmp_path, capsys):
    time, vdiff = held_wave(CODES)
    wave = tmp_path / "spectrum.txt"
    wave.write_text(" time vdiff\n" + "".join(f" {t:.12e} {v:.8e}\n" for t, v in zip(time, vdiff)))
    args = ["--wave", str(wave), "--codes", str(ROOT / "benches" / "spectrum.codes"),
            "--start", "3e-9", "--period", "100e-12"]
    assert waves.run(sfdr.main, args) == 0
    assert capsys.readouterr().out.splitlines() == ["sfdr_dbc = 45.7267", "ideal_sfdr_dbc = 45.7267"]

    wave.write_text(" time vdiff\n 0 0.1\n 1e-12 oops\n")
    assert waves.run(sfdr.main, args) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "not a number" in captured.err
