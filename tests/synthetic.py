"""Ideal gate waveforms with a known answer, for the measurement tests."""

import numpy as np

from nampulse.encoder import slope_of


def gate_waveform(codes, period=5e-9, unit=0.05, delay=0.6e-9, start=0.9, points=50,
                  extra_steps=None, ramp=0.0):
    """Piecewise-linear gate: code k integrates from clock edge k plus delay."""
    codes = np.asarray(codes)
    steps = unit * slope_of(codes).astype(float)
    if extra_steps is not None:
        steps = steps + extra_steps
    edges = (np.arange(codes.size + 1) + 0.5) * period + ramp
    knots_t = np.concatenate(([0.0], edges + delay))
    knots_v = np.concatenate(([start, start], start + np.cumsum(steps)))
    time = np.linspace(0.0, (codes.size + 1) * period + ramp, (codes.size + 1) * points + 1)
    gate = np.interp(time, knots_t, knots_v)
    return time, gate


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
