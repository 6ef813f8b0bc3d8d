import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import slopes  # noqa: E402
import waves  # noqa: E402

STEP = 14.38e-3
EQUAL = {0: 1.0, 1: 1.0, 2: 1.0, 3: 1.0}


def rows(errors=None, codes=(0, 15, 16, 31, 32, 47, 48, 63), base=EQUAL):
    """pin, code, vdiff rows with each column's slope off by errors[column, pin] (a fraction)."""
    errors = errors or {}
    table = []
    for pin in range(8):
        slope = {column: base[column] * (5 + pin) / 8 * (1 + errors.get((column, pin), 0)) for column in base}
        level = -0.46
        for column in range(4):
            for code in range(16 * column, 16 * column + 16):
                if code in codes:
                    table.append((pin, code, level + (code - 16 * column) * slope[column] * STEP))
            level += 16 * slope[column] * STEP
    return table


def measure(table):
    pins, codes, vdiff = zip(*table)
    return slopes.measure(list(pins), list(codes), np.array(vdiff))["slope_error_pct"]


def test_programmed_ratios_give_no_error():
    assert measure(rows()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("errors", [{(1, 7): 0.02, (2, 0): -0.03}, {(1, 7): -0.03, (2, 0): 0.02},
                                    {(1, 7): 0.03, (2, 0): -0.02}, {(1, 7): -0.02, (2, 0): 0.03}])
def test_worst_column_and_sign(errors):
    assert measure(rows(errors)) == pytest.approx(3.0)


def test_a_column_low_at_every_pin_code_counts():
    # column 2 4% low: the mean at pin code 3 is 0.99, so column 2 reads 3.03% low and the others 1.01% high
    errors = {(2, pin): -0.04 for pin in range(8)}
    assert measure(rows(errors)) == pytest.approx(100 * (1 - 0.96 / 0.99))


@pytest.mark.parametrize("base, worst", [({0: 1.0, 1: 1.03, 2: 0.98, 3: 0.99}, 1.03),
                                         ({0: 1.0, 1: 0.97, 2: 1.02, 3: 1.01}, 0.97)])
def test_unequal_columns_read_against_their_mean(base, worst):
    assert measure(rows(base=base)) == pytest.approx(100 * abs(worst / 1.0 - 1))


def test_error_at_the_nominal_pin_code():
    # column 3 2.5% steep at pin code 3 only lifts the mean by 0.625%
    assert measure(rows({(3, 3): 0.025})) == pytest.approx(100 * (1.025 / 1.00625 - 1))


def test_other_rows_are_allowed(tmp_path, capsys):
    table = rows({(0, 5): 0.01}, codes=range(64))
    path = tmp_path / "slopes.txt"
    path.write_text("pin code vdiff\n" + "".join(f"{p} {c} {v:.9e}\n" for p, c, v in table))
    assert waves.run(slopes.main, [str(path)]) == 0
    assert capsys.readouterr().out == "slope_error_pct = 1\n"


@pytest.mark.parametrize("drop", [(0, 0), (7, 63), (3, 31)])
def test_a_missing_row_fails(drop):
    table = [row for row in rows() if row[:2] != drop]
    with pytest.raises(waves.InputError, match="lacks"):
        measure(table)


def test_a_repeated_row_fails():
    table = rows()
    with pytest.raises(waves.InputError, match="twice"):
        measure(table + [table[5]])


def test_a_dead_column_reads_full_error():
    table = [(pin, code, 0.1 if pin == 3 and code in (32, 47) else vdiff) for pin, code, vdiff in rows()]
    assert measure(table) == pytest.approx(100)


def test_a_falling_transfer_fails():
    table = [(pin, code, -vdiff) for pin, code, vdiff in rows()]
    with pytest.raises(waves.InputError, match="not rising"):
        measure(table)


@pytest.mark.parametrize("text", ["pin code vdiff\n", "pin code vdiff\n3 0 x\n", "pin code\n3 0\n",
                                  "pin code vdiff\n9 0 0.1\n", ""])
def test_garbled_tables_fail(tmp_path, text, capsys):
    path = tmp_path / "slopes.txt"
    path.write_text(text)
    assert waves.run(slopes.main, [str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1
