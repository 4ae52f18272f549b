"""Bias figures under steering on synthetic waveforms with known answers."""

import numpy as np
import pytest

from analysis import pulse
from analysis.waveform import MeasurementError, read_table
from tables import bias_waves, bump_deviation_pct, steering_columns, steering_phase, trapezoids, write_table

VDD = 3.6
STEP = 0.5e-9
MAGNITUDES = {"cathodic": 1.0e-3, "anodic": 0.95e-3}


def run(cycles=40, peaks=(-0.012, 0.007), bumps=(0.0, 0.0), magnitudes=MAGNITUDES, cathodic_at=1.0e-6,
        missing_s1=None):
    cathodic = steering_phase(cathodic_at, cycles)
    anodic = steering_phase(cathodic["release"] + 0.85e-6, cycles)
    phases = {"cathodic": cathodic, "anodic": anodic}
    if missing_s1 is not None:
        del anodic["s1"][missing_s1]
    time = np.arange(0, anodic["release"] + 0.5e-6, STEP)
    vcas, current = bias_waves(time, phases, dict(zip(phases, peaks)), dict(zip(phases, bumps)), magnitudes)
    return time, phases, current, steering_columns(time, phases, VDD, vcas, current)


def measure(tmp_path, columns, shortest=pulse.SHORTEST_PHASE):
    table = read_table(write_table(tmp_path / "pulse.txt", columns), pulse.BIAS_COLUMNS)
    windows, _ = pulse.phase_windows(table, VDD, shortest=shortest)
    return pulse.bias_figures(table, VDD, windows, 1000.0)


@pytest.mark.parametrize("peaks, worst, kind", [((-0.012, 0.007), 12.0, "cathodic"),
                                                 ((-0.007, 0.012), 12.0, "anodic"),
                                                 ((0.009, -0.004), 9.0, "cathodic")])
def test_vcas_shift_known(tmp_path, peaks, worst, kind):
    print(f"VCAS peaks of {peaks[0] * 1e3:+.0f} and {peaks[1] * 1e3:+.0f} mV against each phase's reference")
    result, where = measure(tmp_path, run(peaks=peaks)[3])
    assert result["vcas_shift_mv"] == pytest.approx(worst, abs=1e-6)
    assert where["vcas_shift_mv"].startswith(kind)


def test_vcas_shift_ignores_arm_and_preset(tmp_path):
    print("a 20 mV lift before the reference and a 40 mV dip inside the first 200 ns leave the 2 mV offset")
    result, _ = measure(tmp_path, run(peaks=(0.0, 0.0))[3])
    assert result["vcas_shift_mv"] == pytest.approx(2.0, abs=1e-6)


def test_vcas_shift_found_at_peak(tmp_path):
    print("the worst VCAS sample lies in the peak 400 ns after the anodic first edge")
    _, phases, _, columns = run(peaks=(-0.004, 0.010))
    _, where = measure(tmp_path, columns)
    found = float(where["vcas_shift_mv"].split(" at ")[1].split(" us")[0]) * 1e-6
    assert phases["anodic"]["first"] + 400e-9 <= found < phases["anodic"]["first"] + 420e-9


@pytest.mark.parametrize("bumps, kind", [((0.02, 0.01), "cathodic"), ((0.01, 0.02), "anodic"),
                                         ((-0.02, 0.01), "cathodic"), ((0.01, -0.02), "anodic")])
def test_period_current_known(tmp_path, bumps, kind):
    print(f"current bumps of {bumps[0] * 100:+.0f}% and {bumps[1] * 100:+.0f}% across a rising edge of S1")
    result, where = measure(tmp_path, run(bumps=bumps)[3])
    expected = bump_deviation_pct(min(bumps, key=lambda bump: -abs(bump)), 37)
    print(f"expecting {expected:.4f}% over 37 periods")
    assert result["period_current_pct"] == pytest.approx(expected, rel=0.03)
    assert where["period_current_pct"].startswith(kind)


def test_period_current_averages_ramps(tmp_path):
    print("a 1.5% sawtooth on every half-period and a 5% error in the first 200 ns read as nothing")
    result, _ = measure(tmp_path, run()[3])
    assert result["period_current_pct"] < 0.01


def test_period_current_six_cycles(tmp_path):
    print("six cycles leave three whole periods, the fewest measured")
    result, where = measure(tmp_path, run(cycles=6)[3], shortest=300e-9)
    assert result["period_current_pct"] < 0.01
    assert " of 3," in where["period_current_pct"]


def test_period_current_five_cycles_fail(tmp_path):
    print("five cycles leave two whole periods, which must fail")
    with pytest.raises(MeasurementError, match="whole periods"):
        measure(tmp_path, run(cycles=5)[3], shortest=300e-9)


def test_vcas_span_too_short_fails(tmp_path):
    print("a phase ending within 200 ns of its first edge must fail")
    with pytest.raises(MeasurementError):
        measure(tmp_path, run(cycles=2)[3], shortest=50e-9)


def test_reference_outside_run_fails(tmp_path):
    print("a pre-set 30 ns into the run leaves no 50 ns of VCAS before it")
    with pytest.raises(MeasurementError):
        measure(tmp_path, run(cathodic_at=30e-9)[3])


def test_missed_edge_fails(tmp_path):
    print("a missing S1 pulse makes a period of 200 ns, which must fail")
    with pytest.raises(MeasurementError, match="clock period"):
        measure(tmp_path, run(missing_s1=20)[3])


def test_no_current_fails(tmp_path):
    print("no load current must fail rather than divide by zero")
    with pytest.raises(MeasurementError, match="no load current"):
        measure(tmp_path, run(magnitudes={"cathodic": 0.0, "anodic": 0.0})[3])


@pytest.mark.parametrize("column", pulse.BIAS_COLUMNS)
def test_missing_column_fails(tmp_path, column):
    columns = run()[3]
    del columns[column]
    with pytest.raises(MeasurementError, match="no column"):
        measure(tmp_path, columns)


def test_pulse_figures_carry_bias(tmp_path, capsys):
    print("the pulse figures include both bias figures and say where each was found")
    time, phases, current, columns = run(peaks=(-0.006, 0.011), bumps=(0.01, 0.02))
    chopping = columns["v(xdut.s1)"]
    gaps = [(end + 0.4e-9, start - 0.4e-9) for phase in phases.values()
            for (_, end), (start, _) in zip(phase["s1"][:-1], phase["s1"][1:])]
    columns.update({
        "v(e_stim)": np.full_like(time, 3.1),
        "v(xdut.x)": np.full_like(time, 1.0),
        "v(xdut.p1)": np.full_like(time, 1.0),
        "v(xdut.p2)": np.full_like(time, 1.0),
        "v(xdut.n)": np.full_like(time, 0.4),
        "v(xdut.s2)": trapezoids(time, gaps, VDD),
        "v(xdut.vb)": np.full_like(time, 1.2),
        "i(vsupply)": -(np.abs(current) + 150e-6),
        "i(vlogic)": np.full_like(time, -10e-6),
    })
    assert np.max(chopping) == pytest.approx(VDD)
    table = read_table(write_table(tmp_path / "pulse.txt", columns), pulse.COLUMNS)
    result = pulse.figures(table, VDD, 1000.0, 1.0)
    printed = capsys.readouterr().out
    assert result["vcas_shift_mv"] == pytest.approx(11.0, abs=1e-6)
    assert result["period_current_pct"] == pytest.approx(bump_deviation_pct(0.02, 37), rel=0.03)
    assert "vcas_shift_mv: anodic at" in printed
    assert "period_current_pct: anodic, period from" in printed
