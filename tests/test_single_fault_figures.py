"""Single-fault figures on synthetic waveforms with known answers."""

import numpy as np
import pytest

from analysis import single_fault
from analysis.waveform import MeasurementError, read_table
from tables import step, write_table

VDDL = 1.8
LOAD = 1e3


def columns(leak_a=0.0, anodic_a=1e-3, end=12.8e-6, flags=()):
    """A 1 mA cathodic phase from 5.52 to 7.52 us and an anodic one from 9.02 to 11.02 us, with a constant leak."""
    time = np.arange(0, end, 1e-9)
    current = 1e-3 * step(time, 5.52e-6, 7.52e-6, 1.0) - anodic_a * step(time, 9.02e-6, 11.02e-6, 1.0) + leak_a
    comply = np.zeros_like(time)
    for at in flags:
        comply += step(time, at, at + 100e-9, VDDL)
    return {
        "time": time,
        "v(e_stim)": np.full_like(time, 1.0),
        "v(e_ret)": 1.0 + current * LOAD,
        "v(comply_err)": comply,
        "v(test_open)": np.zeros_like(time),
        "v(test_done)": step(time, 3.5e-6, end, VDDL),
    }


def figures(tmp_path, **options):
    table = read_table(write_table(tmp_path / "single_fault.txt", columns(**options)), single_fault.COLUMNS)
    return single_fault.figures(table, VDDL, LOAD)


def test_balanced_pulse(tmp_path):
    print("2 nC each way, no leak")
    result = figures(tmp_path)
    assert result["charge_cathodic_nc"] == pytest.approx(2.0, abs=0.01)
    assert result["charge_anodic_nc"] == pytest.approx(2.0, abs=0.01)
    assert abs(result["charge_net_nc"]) < 0.01
    assert result["largest_current_ma"] == pytest.approx(1.0, rel=1e-3)
    assert result["dc_worst_na"] < 0.01
    assert result["comply_flags"] == 0 and result["test_done"] == 1


def test_lost_phase_and_leak(tmp_path):
    print("anodic phase lost, 20 nA of leak in every state")
    result = figures(tmp_path, leak_a=20e-9, anodic_a=0.0)
    assert result["charge_anodic_nc"] == pytest.approx(-20e-9 * 2.5e-6 * 1e9, abs=1e-3)
    assert result["charge_net_nc"] == pytest.approx(2.0, abs=0.01)
    for state in ("rest", "interphase", "discharge"):
        assert result[f"dc_{state}_na"] == pytest.approx(20.0, rel=1e-3)
    assert result["dc_margin_na"] == pytest.approx(-10.0, rel=1e-3)


def test_flags_counted_in_the_pulse(tmp_path):
    print("two COMPLY_ERR rises in the pulse, one in the test")
    assert figures(tmp_path, flags=(2e-6, 6e-6, 10e-6))["comply_flags"] == 2


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures(tmp_path, end=9e-6)
