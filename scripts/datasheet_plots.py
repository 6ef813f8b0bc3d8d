#!/usr/bin/env python3
"""Datasheet plots, drawn from the output files of the benches' own runs."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import linearity  # noqa: E402
import model_bench  # noqa: E402
import sfdr  # noqa: E402
import waves  # noqa: E402
from waves import FULL_CODE, InputError  # noqa: E402

SAMPLE_RATE = 10e9
SWEEP_LINE = re.compile(r"^spectrum_bin(\d+) (\w+): sfdr_dbc=([-\d.e+]+), ideal_sfdr_dbc=([-\d.e+]+)$")


def figure(width=6.0, height=3.4):
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, output):
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def static_table(path):
    names, data = waves.read_table(path)
    codes = waves.integer_column(path, names, data, "code", 0, FULL_CODE)
    vdiff = waves.column(path, names, data, "vdiff")
    if sorted(codes.tolist()) != list(range(FULL_CODE + 1)):
        raise InputError(f"{path}: every code 0 to {FULL_CODE} must appear once")
    order = np.argsort(codes)
    return codes[order], vdiff[order]


def model_bench_sets(transistors, model):
    """Levels of the model bench's pin sets: the transistors' static transfer and the model's, by pin set."""
    names, data = model_bench.whole_steps(transistors)
    measured = model_bench.transfer_table(transistors, names, data)
    names, data = waves.read_table(model)
    modelled = model_bench.transfer_table(model, names, data)
    missing = sorted(set(measured) - set(modelled))
    if missing:
        raise InputError(f"{model} lacks the pin sets {missing}")
    return measured, modelled


def plot_transfer(transistors, model, output):
    measured, modelled = model_bench_sets(transistors, model)
    fig, axes = figure()
    codes = np.arange(FULL_CODE + 1)
    for pins in model_bench.PIN_SETS:
        label = ",".join(str(pin) for pin in pins)
        line, = axes.plot(codes, measured[pins], marker=".", markersize=3, linewidth=0, label=f"{label} transistors")
        axes.plot(codes, modelled[pins], linewidth=0.8, color=line.get_color(), label=f"{label} model")
    for boundary in (16, 32, 48):
        axes.axvline(boundary, color="0.6", linewidth=0.6, linestyle=":")
    axes.set_xlabel("code")
    axes.set_ylabel("V(OUTP) - V(OUTN) (V)")
    axes.set_xlim(0, FULL_CODE)
    axes.legend(title="P0,P1,P2,P3", fontsize=7, ncol=2, loc="lower right")
    save(fig, output)


def worst_sample(tables):
    """(path, INL, DNL) of the table with the largest endpoint INL."""
    worst = None
    for path in tables:
        codes, vdiff = static_table(path)
        figures = linearity.measure(codes, vdiff)
        if worst is None or figures["inl_lsb"] > worst[1]:
            worst = (path, figures["inl_lsb"], codes, vdiff)
    if worst is None:
        raise InputError("no linearity tables to choose from")
    path, _, codes, vdiff = worst
    lsb = (vdiff[-1] - vdiff[0]) / FULL_CODE
    return path, (vdiff - vdiff[0]) / lsb - codes, np.diff(vdiff) / lsb - 1


def plot_linearity(tables, output):
    path, inl, dnl = worst_sample(tables)
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=110, sharex=True)
    for axes in (upper, lower):
        axes.grid(True, color="0.85", linewidth=0.6)
    upper.plot(np.arange(FULL_CODE + 1), inl, marker=".", markersize=3, linewidth=0.8)
    upper.set_ylabel("INL (LSB)")
    lower.bar(np.arange(1, FULL_CODE + 1), dnl, width=0.7)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, FULL_CODE)
    save(fig, output)
    return path


def plot_spectrum(wave, codes_path, start, period, output):
    codes = waves.read_codes(codes_path)
    time, vdiff = waves.read_wave(wave)
    samples = sfdr.resample(time, vdiff, start, period)
    fundamental = sfdr.fundamental_bin(codes)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    shown = np.arange(1, sfdr.PERIODS + 1)
    level = 20 * np.log10(np.maximum(spectrum[shown], 1e-12) / spectrum[fundamental])
    fig, axes = figure()
    frequency = shown * SAMPLE_RATE / sfdr.PERIODS / 1e9
    axes.vlines(frequency, -100, level, linewidth=1.2)
    axes.axvline(SAMPLE_RATE / 2e9, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_ylim(-90, 5)
    axes.set_xlim(0, SAMPLE_RATE / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level (dBc)")
    save(fig, output)


def sweep_points(logs):
    points = []
    for path in logs:
        found = [SWEEP_LINE.match(line) for line in waves.read_text(path).splitlines()]
        found = [match for match in found if match]
        if len(found) != 1:
            raise InputError(f"{path}: expected one line 'spectrum_binN CORNER: sfdr_dbc=..., ideal_sfdr_dbc=...'")
        tone, _, measured, ideal = found[0].groups()
        points.append((int(tone), float(measured), float(ideal)))
    if not points:
        raise InputError("no sweep logs")
    return sorted(points)


def plot_sweep(logs, output):
    points = sweep_points(logs)
    tones = np.array([point[0] for point in points])
    frequency = tones * SAMPLE_RATE / sfdr.PERIODS / 1e9
    fig, axes = figure()
    axes.plot(frequency, [point[1] for point in points], marker="o", label="macro, tt")
    axes.plot(frequency, [point[2] for point in points], marker="x", linestyle="--", label="ideal 6-bit held sequence")
    axes.axhline(38, color="tab:red", linewidth=0.8, label="specification's limit (bin 29)")
    axes.set_xlabel("output frequency (GHz)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_xlim(0, SAMPLE_RATE / 2e9)
    axes.legend(fontsize=8)
    save(fig, output)


def tap_run(text):
    code, _, path = text.partition("=")
    if not code.isdigit() or not 0 <= int(code) <= 7 or not path:
        raise InputError(f"'{text}' is not TAP=WAVE with a TAP code 0 to 7")
    return int(code), path


def tap_waves(waves_by_tap, start=0.0):
    """Time and vdiff of each run from start on, both read on one grid, TAP code first."""
    read = {tap: waves.read_wave(path) for tap, path in waves_by_tap}
    if len(read) != len(waves_by_tap):
        raise InputError("each TAP code may be given once")
    start = max([start] + [time[0] for time, _ in read.values()])
    stop = min(time[-1] for time, _ in read.values())
    if stop <= start:
        raise InputError("the tap runs do not overlap in time")
    grid = np.linspace(start, stop, 2000)
    return grid, {tap: np.interp(grid, time, vdiff) for tap, (time, vdiff) in sorted(read.items())}


def plot_tap(waves_by_tap, output, start=0.0):
    grid, levels = tap_waves(waves_by_tap, start)
    fig, axes = figure(height=3.0)
    for tap, vdiff in levels.items():
        axes.plot(grid * 1e9, vdiff, linewidth=1.0, label=f"TAP = {tap}")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V(OUTP) - V(OUTN) (V)")
    axes.legend(fontsize=8)
    save(fig, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    transfer = commands.add_parser("transfer")
    transfer.add_argument("output")
    transfer.add_argument("--transistors", required=True, help="the model bench's model_transfer.txt")
    transfer.add_argument("--model", required=True, help="the model bench's model_levels.txt")
    samples = commands.add_parser("linearity")
    samples.add_argument("output")
    samples.add_argument("tables", nargs="+")
    spectrum = commands.add_parser("spectrum")
    spectrum.add_argument("output")
    spectrum.add_argument("--wave", required=True)
    spectrum.add_argument("--codes", required=True)
    spectrum.add_argument("--start", type=float, required=True)
    spectrum.add_argument("--period", type=float, required=True)
    tap = commands.add_parser("tap")
    tap.add_argument("output")
    tap.add_argument("runs", nargs="+", metavar="TAP=WAVE", help="a tap bench's wave and its TAP code")
    tap.add_argument("--start", type=float, default=0.0, help="first time shown, s")
    sweep = commands.add_parser("sweep")
    sweep.add_argument("output")
    sweep.add_argument("logs", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.plot == "transfer":
            plot_transfer(args.transistors, args.model, args.output)
        elif args.plot == "linearity":
            print(f"worst sample: {plot_linearity(args.tables, args.output)}")
        elif args.plot == "spectrum":
            plot_spectrum(args.wave, args.codes, args.start, args.period, args.output)
        elif args.plot == "tap":
            plot_tap([tap_run(run) for run in args.runs], args.output, args.start)
        else:
            plot_sweep(args.logs, args.output)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
