import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
import waves  # noqa: E402


def table(path, bow):
    """A static transfer of 14 mV a code with a parabolic bow of the given height in LSB."""
    codes = np.arange(64)
    levels = 14e-3 * (codes + bow * 4 * codes * (63 - codes) / 63**2) - 0.45
    order = np.r_[codes[::2], codes[1::2]]
    path.write_text("code vdiff\n" + "".join(f"{code} {levels[code]:.9f}\n" for code in order))
    return path


@pytest.mark.parametrize("first, second", [(0.2, 0.35), (0.35, 0.2)])
def test_worst_sample_is_the_largest_inl(tmp_path, first, second):
    tables = [table(tmp_path / "a.txt", first), table(tmp_path / "b.txt", second)]
    path, inl, dnl = datasheet_plots.worst_sample(tables)
    assert path == tables[int(second > first)]
    assert inl.max() == pytest.approx(max(first, second), abs=1e-3)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)
    assert len(dnl) == 63


def test_a_falling_bow_reads_negative(tmp_path):
    _, inl, _ = datasheet_plots.worst_sample([table(tmp_path / "a.txt", -0.3)])
    assert inl.min() == pytest.approx(-0.3, abs=1e-3)


def test_a_table_missing_a_code_fails(tmp_path):
    path = table(tmp_path / "a.txt", 0.1)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(waves.InputError, match="every code"):
        datasheet_plots.worst_sample([path])


def test_sweep_logs_are_read_and_sorted(tmp_path):
    logs = []
    for tone, measured in ((37, 47.263), (5, 45.056)):
        log = tmp_path / f"bin{tone}.log"
        log.write_text(f"spectrum_bin{tone} tt: sfdr_dbc={measured}, ideal_sfdr_dbc=47.8\nNot a sign-off.\n")
        logs.append(log)
    assert datasheet_plots.sweep_points(logs) == [(5, 45.056, 47.8), (37, 47.263, 47.8)]


def test_a_sweep_log_without_its_figure_fails(tmp_path):
    log = tmp_path / "bin5.log"
    log.write_text("spectrum_bin5 tt: ngspice: timestep too small\n")
    with pytest.raises(waves.InputError, match="expected one line"):
        datasheet_plots.sweep_points([log])


def wave(path, times, values):
    path.write_text(" time vdiff\n" + "".join(f" {t:.6e} {v:.6e}\n" for t, v in zip(times, values)))
    return path


def test_tap_runs_share_one_grid(tmp_path):
    first = wave(tmp_path / "a.txt", [0, 1e-9, 2e-9], [0.0, 0.1, 0.2])
    second = wave(tmp_path / "b.txt", [0.5e-9, 3e-9], [1.0, 1.0])
    grid, levels = datasheet_plots.tap_waves([(7, first), (0, second)])
    assert list(levels) == [0, 7]
    assert grid[0] == pytest.approx(0.5e-9) and grid[-1] == pytest.approx(2e-9)
    assert levels[7][0] == pytest.approx(0.05)
    grid, _ = datasheet_plots.tap_waves([(7, first), (0, second)], start=1e-9)
    assert grid[0] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", ["7", "8=a.txt", "x=a.txt", "7="])
def test_a_tap_run_needs_its_code(text):
    with pytest.raises(waves.InputError):
        datasheet_plots.tap_run(text)


def test_tap_runs_that_do_not_overlap_fail(tmp_path):
    first = wave(tmp_path / "a.txt", [0, 1e-9], [0.0, 0.1])
    second = wave(tmp_path / "b.txt", [2e-9, 3e-9], [1.0, 1.0])
    with pytest.raises(waves.InputError, match="overlap"):
        datasheet_plots.tap_waves([(7, first), (0, second)])
