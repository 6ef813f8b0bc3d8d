"""Readers and command-line plumbing shared by the measurement scripts."""
import argparse
import sys
from pathlib import Path

import numpy as np

FULL_CODE = 63


class InputError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # argparse prints a usage block and exits 2; we want one line and exit 1 like every other input fault
    def error(self, message):
        raise InputError(message)


def read_text(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    if not text.strip():
        raise InputError(f"{path}: empty")
    return text


def read_table(path, comments=True):
    """Column names and rows of a whitespace table whose first line names the columns.

    With comments off, '#' is part of a word, as in the net names of an extracted layout."""
    names, rows = None, []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = (line.split("#", 1)[0] if comments else line).split()
        if not words:
            continue
        if names is None:
            if all(is_number(word) for word in words):
                raise InputError(f"{path}:{number}: no header line naming the columns")
            names = words
            continue
        if len(words) != len(names):
            raise InputError(f"{path}:{number}: {len(words)} values under {len(names)} column names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise InputError(f"{path}: a header but no rows")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise InputError(f"{path}: holds nan or inf")
    return names, data


def column(path, names, data, name):
    if names.count(name) != 1:
        found = "twice" if name in names else "not"
        raise InputError(f"{path}: column {name} is {found} in the header ({' '.join(names)})")
    return data[:, names.index(name)]


def integer_column(path, names, data, name, low, high):
    values = column(path, names, data, name)
    if not np.all(values == np.round(values)) or values.min() < low or values.max() > high:
        raise InputError(f"{path}: column {name} must hold integers {low} to {high}")
    return values.astype(int)


def read_wave(path, name="vdiff"):
    """Time and one signal from an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    names, data = read_table(path)
    if names[0].lower() != "time":
        raise InputError(f"{path}: the first column is {names[0]}, not time")
    time, value = data[:, 0], column(path, names, data, name)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise InputError(f"{path}: time is not strictly increasing")
    return time, value


def read_codes(path, largest=FULL_CODE, name=None):
    """One code 0..largest a line, with blank lines and # comments allowed."""
    name = name or f"code 0 to {largest}"
    codes = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 1 or not words[0].isdigit() or int(words[0]) > largest:
            raise InputError(f"{path}:{number}: '{line.strip()}' is not a {name}")
        codes.append(int(words[0]))
    if not codes:
        raise InputError(f"{path}: no {name.split()[0]}s")
    return np.array(codes)


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def window_means(time, value, starts, stops):
    """Time averages of a piecewise-linear wave over [starts, stops]."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))

    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        return area[index] + (at - time[index]) * (value[index] + np.interp(at, time, value)) / 2

    starts, stops = np.asarray(starts, float), np.asarray(stops, float)
    return (integral(stops) - integral(starts)) / (stops - starts)


def positive(name, value):
    if not value > 0 or not np.isfinite(value):
        raise InputError(f"{name} must be a positive number, not {value}")
    return value


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def run(main, argv=None):
    """Print the figures of main(argv), or one line on stderr and return 1 on bad input."""
    try:
        figures = main(argv)
    except InputError as error:
        name = Path(sys.modules[main.__module__].__file__ or "script").name
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0
