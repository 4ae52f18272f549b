"""Synthetic wrdata tables for the measurement tests."""

import numpy as np


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path


def square(time, start, end, period, high):
    """A square wave of the given period, high first, between start and end; zero elsewhere."""
    phase = np.mod(time - start, period) < period / 2
    return np.where((time >= start) & (time < end) & phase, high, 0.0)


def step(time, start, end, value):
    return np.where((time >= start) & (time < end), value, 0.0)
