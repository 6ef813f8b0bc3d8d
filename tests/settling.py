"""Synthetic DAC output waves for the measurement tests."""
import numpy as np


def settled_wave(levels, launch, period, latency, tau, extra, seed):
    """First-order settling through the levels (V), one a period from launch + latency periods, on an uneven
    time grid like ngspice's."""
    levels = np.asarray(levels, float)
    edges = launch + (np.arange(len(levels)) + latency) * period
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int((edges[-1] + extra * period) / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))

    start = np.empty_like(levels)
    start[0] = levels[0]
    for n in range(1, len(levels)):
        start[n] = levels[n - 1] + (start[n - 1] - levels[n - 1]) * np.exp(-period / tau)
    index = np.searchsorted(edges, time, side="right") - 1
    before = index < 0
    index = np.maximum(index, 0)
    vdiff = levels[index] + (start[index] - levels[index]) * np.exp(-np.maximum(time - edges[index], 0) / tau)
    vdiff[before] = levels[0]
    return time, vdiff
