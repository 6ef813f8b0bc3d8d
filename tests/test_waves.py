import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import waves  # noqa: E402

# written by ngspice 45 with wr_singlescale and wr_vecnames: wrdata FILE v(outp) vdiff v(outn)
WRDATA = ROOT / "tests" / "cases" / "wrdata_rc.txt"


def test_reads_vdiff_from_ngspice_wrdata():
    time, vdiff = waves.read_wave(WRDATA)
    _, outp = waves.read_wave(WRDATA, "v(outp)")
    _, outn = waves.read_wave(WRDATA, "v(outn)")
    assert len(time) == 65 and time[0] == 0 and time[-1] == pytest.approx(60e-12)
    assert vdiff[0] == -1.0
    assert vdiff == pytest.approx(outp - outn, abs=1e-8)


def test_window_means_on_an_uneven_grid():
    time = np.concatenate(([0.0], np.cumsum(np.random.default_rng(7).uniform(0.2, 1.8, 400))))
    value = 3 * time - 2
    starts = np.array([1.3, 50.0, 120.25])
    means = waves.window_means(time, value, starts, starts + 10.5)
    assert means == pytest.approx(3 * (starts + 5.25) - 2)


def test_codes_with_comments_and_blank_lines(tmp_path):
    path = tmp_path / "a.codes"
    path.write_text("# header\n0\n\n63  # full scale\n 7\n")
    assert list(waves.read_codes(path)) == [0, 63, 7]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "0\n-1\n", "64\n", "1.5\n", "three\n", "1 2\n"])
def test_bad_codes_fail(tmp_path, text):
    path = tmp_path / "a.codes"
    path.write_text(text)
    with pytest.raises(waves.InputError):
        waves.read_codes(path)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time vdiff\n", "no rows"),
    (" time vdiff\n 0 1\n 1e-12\n", "values under"),
    (" time vdiff\n 0 1\n 1e-12 x\n", "not a number"),
    (" time vdiff\n 0 1\n 1e-12 nan\n", "nan"),
    (" time vdiff\n 0 1\n 2e-12 1\n 1e-12 1\n", "strictly increasing"),
    (" time vdiff\n 0 1\n 0 1\n", "strictly increasing"),
    (" time vdiff\n 0 1\n", "strictly increasing"),
    (" time v(outp)\n 0 1\n 1e-12 1\n", "not in the header"),
    (" time vdiff vdiff\n 0 1 1\n 1e-12 1 1\n", "twice"),
    (" vdiff time\n 0 1\n 1e-12 1\n", "not time"),
    (" 0 1\n 1e-12 1\n", "no header"),
])
def test_bad_waves_fail(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(waves.InputError, match=message):
        waves.read_wave(path)


def test_missing_and_binary_files_fail(tmp_path):
    with pytest.raises(waves.InputError, match="No such file"):
        waves.read_wave(tmp_path / "none.txt")
    path = tmp_path / "wave.raw"
    path.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(waves.InputError):
        waves.read_wave(path)


def test_figures_print_as_name_equals_number(capsys):
    assert waves.run(lambda argv: {"code_errors": np.int64(2), "latency_cycles": 2.33468123}) == 0
    assert capsys.readouterr().out == "code_errors = 2\nlatency_cycles = 2.33468\n"
