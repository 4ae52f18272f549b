"""Electrode-test figures on synthetic waveforms with known answers."""

import numpy as np
import pytest

from analysis import test_mode
from analysis.waveform import MeasurementError, read_table
from tables import square, step, write_table

VDDL = 1.8
REQUEST = 1.52e-6
SAMPLED = 1.55e-6


def columns(flag_after=None, done=True, flags=1):
    time = np.arange(0, 5e-6, 0.5e-9)
    clock = square(time, 50e-9, 5e-6, 100e-9, VDDL)
    test_open = np.zeros_like(time)
    if flag_after is not None:
        for number in range(flags):
            start = SAMPLED + (flag_after + number * 5) * 100e-9 + 2e-9
            test_open += step(time, start, start + 200e-9, VDDL)
    return {
        "time": time,
        "v(clk)": clock,
        "v(test)": step(time, REQUEST, 5e-6, VDDL),
        "v(test_open)": test_open,
        "v(test_done)": step(time, 4e-6, 5e-6, VDDL) if done else np.zeros_like(time),
    }


def table(tmp_path, **options):
    return read_table(write_table(tmp_path / "test_mode.txt", columns(**options)), test_mode.COLUMNS)


@pytest.mark.parametrize("cycles", [3, 6, 12])
def test_flag_cycles_known(tmp_path, cycles):
    print(f"open flagged {cycles} cycles after the sampled edge")
    assert test_mode.flag_cycles(table(tmp_path, flag_after=cycles), VDDL) == cycles


def test_unflagged_open_reads_high(tmp_path):
    print("an open never flagged must exceed the limit")
    assert test_mode.flag_cycles(table(tmp_path), VDDL) > 10


def test_false_flags_counts(tmp_path):
    assert test_mode.false_flags(table(tmp_path), VDDL) == 0
    assert test_mode.false_flags(table(tmp_path, flag_after=4), VDDL) == 1
    assert test_mode.false_flags(table(tmp_path, flag_after=4, flags=2), VDDL) == 2


def test_unfinished_test_fails(tmp_path):
    with pytest.raises(MeasurementError):
        test_mode.false_flags(table(tmp_path, done=False), VDDL)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "test_mode.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 nan\n2e-9 0\n")
    with pytest.raises(MeasurementError):
        read_table(path, test_mode.COLUMNS)
