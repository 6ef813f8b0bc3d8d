import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import tap_weights  # noqa: E402
import waves  # noqa: E402

LSB_SE = 7.19e-3
BLEED = 20e-6 / 2.3e-3
MAIN = 0.05
PAIRS = 3
TRANSFER = [(0, -64 * LSB_SE + 0.004), (31, -2 * LSB_SE + 0.004), (63, 62 * LSB_SE + 0.004)]


def tap_rows(errors=None, bleed=BLEED, scale=1.0):
    """tap, prev0, prev3 rows with each tap unit off by errors[tap] (a fraction) and a bleed of bleed * I_nom."""
    errors = errors or {}
    rows = []
    for tap in range(8):
        current = tap / 16 * (1 + errors.get(tap, 0)) + bleed
        # each pair at n3 is worth 8 I/I_nom LSB_se to either side
        swing = scale * PAIRS * 8 * current * LSB_SE
        rows.append((tap, MAIN + swing, MAIN - swing))
    return rows


def measure(rows, transfer=TRANSFER):
    taps, prev0, prev3 = zip(*rows)
    codes, vdiff = zip(*transfer)
    return tap_weights.measure(list(taps), np.array(prev0), np.array(prev3), list(codes), np.array(vdiff))


def test_exact_weights_read_no_error():
    figures = measure(tap_rows())
    assert figures["tap_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["bleed_lsb"] == pytest.approx(8 * BLEED)
    assert figures["bleed_lsb"] == pytest.approx(0.0696, abs=1e-4)


def test_one_code_five_percent_high():
    figures = measure(tap_rows({5: 0.05}))
    assert figures["tap_error_pct"] == pytest.approx(5.0)
    assert figures["tap_worst_code"] == 5


@pytest.mark.parametrize("errors, worst", [({2: 0.03, 6: -0.04}, 6), ({2: -0.04, 6: 0.03}, 2),
                                           ({1: 0.04, 7: -0.03}, 1), ({1: -0.03, 7: 0.04}, 7)])
def test_the_larger_of_two_errors_is_the_worst(errors, worst):
    figures = measure(tap_rows(errors))
    assert figures["tap_error_pct"] == pytest.approx(4.0)
    assert figures["tap_worst_code"] == worst


def test_the_bleed_is_taken_out():
    figures = measure(tap_rows(bleed=3 * BLEED))
    assert figures["tap_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["bleed_lsb"] == pytest.approx(24 * BLEED)


def test_swapped_sides_read_about_200_percent():
    rows = [(tap, low, high) for tap, high, low in tap_rows()]
    figures = measure(rows)
    assert figures["tap_error_pct"] == pytest.approx(200)
    assert figures["bleed_lsb"] == pytest.approx(-8 * BLEED)


@pytest.mark.parametrize("scale, error", [(2.0, 100), (0.5, 50)])
def test_a_factor_of_two_in_the_tap_step_is_caught(scale, error):
    assert measure(tap_rows(scale=scale))["tap_error_pct"] == pytest.approx(error)


def test_a_factor_of_two_in_the_main_step_is_caught():
    transfer = [(code, value / 2) for code, value in TRANSFER]
    assert measure(tap_rows(), transfer)["tap_error_pct"] == pytest.approx(100)


def test_a_falling_main_transfer_fails():
    transfer = [(code, -value) for code, value in TRANSFER]
    with pytest.raises(waves.InputError, match="not rising"):
        measure(tap_rows(), transfer)


@pytest.mark.parametrize("drop", [0, 3, 7])
def test_a_missing_tap_code_fails(drop):
    with pytest.raises(waves.InputError, match=f"no row for TAP code {drop}"):
        measure([row for row in tap_rows() if row[0] != drop])


def test_a_duplicate_tap_code_fails():
    rows = tap_rows()
    with pytest.raises(waves.InputError, match="TAP code 4 appears twice"):
        measure(rows + [rows[4]])


@pytest.mark.parametrize("transfer, message", [(TRANSFER[:2], "lacks code 0 or code 63"),
                                               (TRANSFER[1:], "lacks code 0 or code 63"),
                                               (TRANSFER + TRANSFER[:1], "code 0 appears twice")])
def test_a_bad_main_transfer_fails(transfer, message):
    with pytest.raises(waves.InputError, match=message):
        measure(tap_rows(), transfer)


def write_tables(folder, rows, transfer=TRANSFER):
    taps = folder / "tap_weights.txt"
    taps.write_text("tap prev0 prev3\n" + "".join(f"{t} {high:.9e} {low:.9e}\n" for t, high, low in rows))
    main = folder / "tap_main.txt"
    main.write_text("code vdiff\n" + "".join(f"{code} {value:.9e}\n" for code, value in transfer))
    return [str(taps), str(main)]


def test_command_line(tmp_path, capsys):
    assert waves.run(tap_weights.main, write_tables(tmp_path, tap_rows({3: -0.05}))) == 0
    assert capsys.readouterr().out == "tap_error_pct = 5\ntap_worst_code = 3\nbleed_lsb = 0.0695652\n"


@pytest.mark.parametrize("taps_text", [
    "tap prev0 prev3\n0 0.1 x\n",
    "tap prev0 prev3\n0 0.1\n",
    "tap prev0\n0 0.1\n",
    "tap prev0 prev3\n8 0.1 0.0\n",
    "tap prev0 prev3\n2.5 0.1 0.0\n",
    "tap prev0 prev3\n",
    "0 0.1 0.0\n",
    "",
])
def test_garbled_tap_tables_fail(tmp_path, capsys, taps_text):
    paths = write_tables(tmp_path, tap_rows())
    Path(paths[0]).write_text(taps_text)
    assert waves.run(tap_weights.main, paths) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1


def test_a_garbled_value_among_good_rows_fails(tmp_path, capsys):
    paths = write_tables(tmp_path, tap_rows())
    lines = Path(paths[0]).read_text().splitlines()
    lines[4] += "x"
    Path(paths[0]).write_text("\n".join(lines) + "\n")
    assert waves.run(tap_weights.main, paths) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("missing", [0, 1])
def test_a_missing_file_fails(tmp_path, capsys, missing):
    paths = write_tables(tmp_path, tap_rows())
    Path(paths[missing]).unlink()
    assert waves.run(tap_weights.main, paths) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "No such file" in captured.err
