import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ripple  # noqa: E402
import waves  # noqa: E402

LAUNCH, PERIOD, LSB_SE = 1e-9, 100e-12, 7.19e-3
LSB = 2 * LSB_SE
CODES = waves.read_codes(ROOT / "benches" / "transfer.codes")


def staircase(codes=CODES, latency=1.44, tau=5e-12, tone=None):
    """Ideal DAC output with first-order settling plus an optional tone(time), on an uneven grid."""
    levels = (2 * np.asarray(codes, float) - 64) * LSB_SE
    edges = LAUNCH + (np.arange(len(levels)) + latency) * PERIOD
    steps = np.random.default_rng(3).uniform(0.5e-12, 1.5e-12, int((edges[-1] + 5 * PERIOD) / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    index = np.searchsorted(edges, time, side="right") - 1
    before = np.maximum(index - 1, 0)
    settled = np.maximum(index, 0)
    vdiff = levels[settled] + (levels[before] - levels[settled]) * np.exp(-(time - edges[settled]) / tau)
    vdiff[index < 0] = levels[0]
    if tone is not None:
        vdiff = vdiff + tone(time)
    return time, vdiff


def measure(time, vdiff, codes=CODES):
    return ripple.measure(time, vdiff, codes, LAUNCH, PERIOD)


def test_clock_rate_tone_reads_its_peak_to_peak():
    amplitude = 8.6e-3
    figures = measure(*staircase(tone=lambda t: amplitude * np.sin(2 * np.pi * t / PERIOD + 0.4)))
    assert figures["ripple_mv"] == pytest.approx(2e3 * amplitude, rel=0.01)
    assert figures["ripple_lsb"] == pytest.approx(2 * amplitude / LSB, rel=0.01)


def test_twice_the_clock_rate_is_kept():
    amplitude = 3e-3
    figures = measure(*staircase(tone=lambda t: amplitude * np.cos(4 * np.pi * t / PERIOD)))
    assert figures["ripple_mv"] == pytest.approx(6.0, rel=0.02)


def test_settled_output_has_no_ripple():
    assert measure(*staircase())["ripple_lsb"] < 0.01


def test_slow_settling_is_not_ripple():
    # 30 ps settling leaves 0.1% of a 63-code step after two periods
    assert measure(*staircase(tau=30e-12))["ripple_lsb"] < 0.2


def test_ripple_outside_the_held_run_is_not_counted():
    run = LAUNCH + (1.44 + np.array([6, 12])) * PERIOD
    elsewhere = lambda t: np.where((t < run[0]) | (t > run[1]), 5e-3 * np.sin(2 * np.pi * t / PERIOD), 0)
    inside = lambda t: np.where((t > run[0]) & (t < run[1]), 5e-3 * np.sin(2 * np.pi * t / PERIOD), 0)
    assert measure(*staircase(tone=elsewhere))["ripple_mv"] < 0.1
    assert measure(*staircase(tone=inside))["ripple_mv"] == pytest.approx(10.0, rel=0.02)


def test_codes_without_a_held_full_scale_run_fail():
    codes = np.array([0] * 6 + [63] * 5 + list(range(64)) + [31] * 4)
    with pytest.raises(waves.InputError, match="no run of 6"):
        measure(*staircase(codes), codes)


def test_inverted_output_fails():
    time, vdiff = staircase()
    with pytest.raises(waves.InputError, match="inverted"):
        measure(time, -vdiff)


def run_script(tmp_path, wave_text):
    wave = tmp_path / "transfer.txt"
    wave.write_text(wave_text)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "ripple.py"), "--wave", str(wave),
                           "--codes", str(ROOT / "benches" / "transfer.codes"), "--launch", "1e-9",
                           "--period", "100e-12"], capture_output=True, text=True, cwd=ROOT)


def test_command_line(tmp_path):
    time, vdiff = staircase(tone=lambda t: 4e-3 * np.sin(2 * np.pi * t / PERIOD))
    result = run_script(tmp_path, " time vdiff\n" + "".join(f" {t:.8e} {v:.8e}\n" for t, v in zip(time, vdiff)))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["ripple_lsb", "ripple_mv"]
    assert float(lines[1].split(" = ")[1]) == pytest.approx(8.0, rel=0.02)


@pytest.mark.parametrize("wave_text", ["", " time vdiff\n 0 1\n 1e-12 nan\n", " time other\n 0 1\n 1e-12 2\n",
                                       " time vdiff\n 0 1\n 1e-12 x\n"])
def test_garbled_wave_fails(tmp_path, wave_text):
    result = run_script(tmp_path, wave_text)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
