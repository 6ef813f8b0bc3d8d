import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402
import waves  # noqa: E402

STEP = 14.38e-3
CODES = np.arange(64)


def transfer(inl=None, offset=-0.46):
    """Levels of a DAC whose endpoint INL is given in LSB at some codes."""
    error = np.zeros(64)
    for code, value in (inl or {}).items():
        error[code] = value
    return offset + (CODES + error) * STEP


def write_table(folder, codes, levels, header="code vdiff"):
    path = folder / "linearity.txt"
    path.write_text(header + "\n" + "".join(f"{code} {level:.9e}\n" for code, level in zip(codes, levels)))
    return str(path)


def test_ideal_transfer():
    figures = linearity.measure(CODES, transfer())
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["fullscale_vppd"] == pytest.approx(63 * STEP)


@pytest.mark.parametrize("inl, worst_inl, worst_dnl", [
    ({20: 0.3, 45: -0.2}, 0.3, 0.3),
    ({20: -0.3, 45: 0.2}, 0.3, 0.3),
    ({20: 0.2, 45: -0.3}, 0.3, 0.3),
    ({20: -0.2, 45: 0.3}, 0.3, 0.3),
])
def test_worst_inl_either_sign(inl, worst_inl, worst_dnl):
    figures = linearity.measure(CODES, transfer(inl))
    assert figures["inl_lsb"] == pytest.approx(worst_inl)
    assert figures["dnl_lsb"] == pytest.approx(worst_dnl)


@pytest.mark.parametrize("steps, worst", [({10: 0.4, 50: -0.25}, 0.4), ({10: -0.4, 50: 0.25}, 0.4),
                                          ({10: 0.25, 50: -0.4}, 0.4), ({10: -0.25, 50: 0.4}, 0.4)])
def test_worst_dnl_either_sign(steps, worst):
    # each step error is given back over the next five steps, so the endpoints stay put
    dnl = np.zeros(63)
    for code, value in steps.items():
        dnl[code - 1] += value
        dnl[code:code + 5] -= value / 5
    levels = np.concatenate(([0.0], np.cumsum(1 + dnl))) * STEP
    figures = linearity.measure(CODES, levels)
    assert figures["dnl_lsb"] == pytest.approx(worst)
    assert figures["inl_lsb"] == pytest.approx(worst)


def test_gain_and_offset_do_not_count():
    figures = linearity.measure(CODES, 0.1 + 1.7 * transfer({30: 0.25}))
    assert figures["inl_lsb"] == pytest.approx(0.25)
    assert figures["fullscale_vppd"] == pytest.approx(1.7 * 63 * STEP)


def test_rows_in_any_order(tmp_path, capsys):
    order = np.random.default_rng(3).permutation(64)
    levels = transfer({40: -0.35})
    assert waves.run(linearity.main, [write_table(tmp_path, CODES[order], levels[order])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["inl_lsb = 0.35", "dnl_lsb = 0.35", "fullscale_vppd = 0.90594"]


@pytest.mark.parametrize("codes", [np.delete(CODES, 17), np.append(CODES, 17), np.where(CODES == 5, 6, CODES)])
def test_missing_or_repeated_codes_fail(tmp_path, codes, capsys):
    assert waves.run(linearity.main, [write_table(tmp_path, codes, codes * STEP)]) == 1
    assert "once" in capsys.readouterr().err


def test_inverted_transfer_fails():
    with pytest.raises(waves.InputError, match="not positive"):
        linearity.measure(CODES, -transfer())


@pytest.mark.parametrize("text", ["code vdiff\n0 0.1\n1 nope\n", "code vdiff\n", "", "vdiff code\n0 0.1 2\n",
                                  "code level\n0 0.1\n", "code vdiff\n0.5 0.1\n", "0 0.1\n1 0.2\n"])
def test_garbled_tables_fail(tmp_path, text, capsys):
    path = tmp_path / "linearity.txt"
    path.write_text(text)
    assert waves.run(linearity.main, [str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1


def test_missing_file_fails(tmp_path, capsys):
    assert waves.run(linearity.main, [str(tmp_path / "none.txt")]) == 1
    assert "none.txt" in capsys.readouterr().err
