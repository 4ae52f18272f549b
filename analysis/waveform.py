"""Waveform tables written by ngspice's wrdata."""

import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: the first line is not a header starting with time")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    columns = {"time": time}
    lowered = [name.lower() for name in header]
    for name in names:
        if name.lower() not in lowered:
            raise MeasurementError(f"{path}: no column {name} (only {', '.join(header)})")
        columns[name] = data[:, lowered.index(name.lower())]
    return columns


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number written as SPICE writes it, such as 1k, 100k or 2.2meg."""
    lowered = text.strip().lower()
    for suffix in sorted(SPICE_SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            mantissa, scale = lowered[: -len(suffix)], SPICE_SCALE[suffix]
            break
    else:
        mantissa, scale = lowered, 1.0
    try:
        return float(mantissa) * scale
    except ValueError:
        raise MeasurementError(f"{text!r} is not a number") from None


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), linearly interpolated."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def high_windows(time, values, level):
    """(start, end) of every interval in which values stay above level, whole intervals only."""
    rises = crossings(time, values, level, +1)
    falls = crossings(time, values, level, -1)
    windows = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            windows.append((float(start), float(later[0])))
    return windows


def mean_over(time, values, start, end):
    """Time-weighted mean of values between start and end."""
    if not end > start or start < time[0] or end > time[-1]:
        raise MeasurementError(f"window {start:g} to {end:g} s lies outside the run or is empty")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (end - start))


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def table_path(option, name):
    """A deck's table: the one given, or NAME in the run's folder $SIGNOFF_DIR."""
    return option or os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def supply(option, name):
    """A supply in V: the one given, or $SIGNOFF_NAME, which the run sets."""
    value = option if option is not None else float(os.environ.get(f"SIGNOFF_{name.upper()}", "nan"))
    if not value > 0:
        raise MeasurementError(f"no {name} voltage: give --{name} or set SIGNOFF_{name.upper()}")
    return value


def load_ohm(option):
    """The load in Ohm: the one given, or $SIGNOFF_RLOAD, else 1 kOhm."""
    value = option if option is not None else spice_number(os.environ.get("SIGNOFF_RLOAD", "1k"))
    if not value > 0:
        raise MeasurementError(f"load of {value} Ohm is not positive")
    return value


def main_guard(function):
    """Run a script's main, turning a measurement error into a message and exit code 1."""
    try:
        function()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
