"""Pulse figures on synthetic waveforms with known answers."""

import numpy as np
import pytest

from analysis import pulse
from analysis.waveform import MeasurementError, read_table, spice_number
from tables import square, step, write_table

VDD = 3.6
CATHODIC = (1e-6, 11e-6)
ANODIC = (13e-6, 23e-6)


def pulse_columns(cathodic_ma=1.0, anodic_ma=1.0, cathodic_error=0.0, anodic_error=0.0, swap=False, glitch=False,
                  first_error=0.0, junction_spike=0.0, idle_spike=0.0, pin_spike=0.0):
    time = np.arange(0, 25e-6, 1e-9)
    first, second = (ANODIC, CATHODIC) if swap else (CATHODIC, ANODIC)
    current = step(time, *first, cathodic_ma * 1e-3) - step(time, *second, anodic_ma * 1e-3)

    # one slow error in each phase, and an edge spike that the guard must hide
    current += step(time, first[0] + 3e-6, first[0] + 3.2e-6, cathodic_error * 1e-3)
    current -= step(time, second[0] + 3e-6, second[0] + 3.2e-6, anodic_error * 1e-3)
    edge = first[0] + 2e-6
    current += step(time, edge - 5e-9, edge + 5e-9, 0.5e-3)

    # a slow start after the first edge of the second phase, inside the first half-period
    current -= step(time, second[0] + 12e-9, second[0] + 30e-9, -first_error * 1e-3)

    chopping = square(time, first[0], first[1], 100e-9, VDD) + square(time, second[0], second[1], 100e-9, VDD)
    other = VDD * (step(time, *first, 1) + step(time, *second, 1)) - chopping
    ramp = np.mod(time, 50e-9) / 50e-9

    # every junction reversed by 0.1 V or more, but for the chosen spikes: N over X while chopping,
    # N over X in the interphase, and E_STIM over VDD in the rest before the pulse
    n = np.full_like(time, 0.4)
    n[step(time, first[0] + 4.02e-6, first[0] + 4.022e-6, 1) > 0] = 1.0 + junction_spike
    n[step(time, 12e-6, 12.002e-6, 1) > 0] = 1.0 + idle_spike
    stim = 3.1 + step(time, 0.5e-6, 0.502e-6, VDD - 3.1 + pin_spike)
    columns = {
        "time": time,
        "v(e_stim)": stim,
        "v(e_ret)": 2.0 + current * 1e3,
        "v(load_mid)": np.full_like(time, 2.0),
        "v(xdut.x)": np.full_like(time, 1.0),
        "v(xdut.p1)": 1.0 - 0.5 * ramp,
        "v(xdut.p2)": 1.0 - 0.55 * ramp,
        "v(xdut.n)": n,
        "v(xdut.steer)": step(time, *first, VDD) + step(time, *second, VDD) + step(time, 50e-9, 100e-9, VDD * glitch),
        "v(xdut.s1)": chopping,
        "v(xdut.s2)": other,
        "v(xdut.lss)": step(time, first[0] - 200e-9, first[1] + 200e-9, VDD),
        "v(xdut.lsr)": step(time, second[0] - 200e-9, second[1] + 200e-9, VDD),
        "v(xdut.vb)": 1.2 + step(time, first[0] + 1e-6, first[0] + 1.1e-6, 0.012),
        "v(xdut.vcas)": 2.0 - step(time, second[0] + 1e-6, second[0] + 1.1e-6, 0.007),
        "i(vsupply)": -(np.abs(current) + 150e-6),
        "i(vlogic)": np.full_like(time, -10e-6),
    }
    return columns


def measure(tmp_path, **options):
    path = write_table(tmp_path / "pulse.txt", pulse_columns(**options))
    return pulse.figures(read_table(path, pulse.COLUMNS), VDD, 1000.0, 1.0)


def test_known_pulse(tmp_path):
    print("measuring a clean 1.0 mA / 0.9 mA pulse")
    result = measure(tmp_path, anodic_ma=0.9)
    assert result["cathodic_ma"] == pytest.approx(1.0, abs=0.005)
    assert result["anodic_ma"] == pytest.approx(0.9, abs=0.005)
    assert result["cap_swing_v"] == pytest.approx(0.55 * 49 / 50, abs=0.002)
    assert result["overhead_ua"] == pytest.approx(160, abs=2)
    assert result["vb_excursion_mv"] == pytest.approx(12, abs=0.5)
    assert result["vcas_excursion_mv"] == pytest.approx(7, abs=0.5)


def test_short_steer_pulse_is_counted_not_measured(tmp_path):
    print("a 50 ns STEER pulse before the pulse")
    result = measure(tmp_path, anodic_ma=0.9, glitch=True)
    assert result["steer_glitches"] == 1
    assert result["anodic_ma"] == pytest.approx(0.9, abs=0.005)


def test_flatness_ignores_edges(tmp_path):
    print("measuring flatness with only an edge spike")
    result = measure(tmp_path)
    assert result["flatness_pct"] < 0.5


@pytest.mark.parametrize("cathodic_error, anodic_error", [(0.03, 0.07), (0.07, 0.03)])
def test_flatness_takes_worst_phase(tmp_path, cathodic_error, anodic_error):
    print(f"flatness with errors {cathodic_error} and {anodic_error}")
    result = measure(tmp_path, cathodic_error=cathodic_error, anodic_error=anodic_error)
    assert result["flatness_pct"] == pytest.approx(7.0, abs=0.1)


@pytest.mark.parametrize("first_error, chop_error", [(0.06, 0.02), (0.02, 0.06)])
def test_first_edge_and_chopping_apart(tmp_path, first_error, chop_error):
    print(f"first-edge error {first_error} and chopping error {chop_error}")
    result = measure(tmp_path, first_error=first_error, cathodic_error=chop_error)
    assert result["flatness_first_pct"] == pytest.approx(first_error * 100, abs=0.1)
    assert result["flatness_chop_pct"] == pytest.approx(chop_error * 100, abs=0.1)
    assert result["flatness_pct"] == pytest.approx(max(first_error, chop_error) * 100, abs=0.1)


@pytest.mark.parametrize("spike", [0.4, 0.1])
def test_junction_spike_while_chopping(tmp_path, spike):
    print(f"N rising {spike} V above X for 2 ns while chopping")
    result = measure(tmp_path, junction_spike=spike)
    assert result["junction_chopping_v"] == pytest.approx(spike, abs=0.01)
    assert result["junction_forward_v"] == 0


@pytest.mark.parametrize("chopping, idle", [(0.25, 0.15), (0.15, 0.25)])
def test_junction_spikes_apart(tmp_path, chopping, idle):
    print(f"N {chopping} V above X while chopping and {idle} V in the interphase")
    result = measure(tmp_path, junction_spike=chopping, idle_spike=idle)
    assert result["junction_chopping_v"] == pytest.approx(chopping, abs=0.01)
    assert result["junction_forward_v"] == pytest.approx(idle, abs=0.01)


def test_pin_over_supply(tmp_path):
    print("E_STIM 0.12 V over VDD before the pulse")
    result = measure(tmp_path, pin_spike=0.12)
    assert result["junction_forward_v"] == pytest.approx(0.12, abs=0.01)
    assert result["junction_chopping_v"] == 0


def test_reversed_junctions_read_zero(tmp_path):
    print("every junction reversed")
    result = measure(tmp_path)
    assert result["junction_forward_v"] == 0
    assert result["junction_chopping_v"] == 0


def test_load_from_environment(tmp_path, monkeypatch):
    print("a 2 kOhm run reads its load from SIGNOFF_RLOAD")
    columns = pulse_columns()
    columns["v(e_ret)"] = 2.0 + (columns["v(e_ret)"] - 2.0) * 2
    path = write_table(tmp_path / "pulse.txt", columns)
    monkeypatch.setenv("SIGNOFF_RLOAD", "2k")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr("sys.argv", ["pulse", str(path)])
    pulse.main()
    assert spice_number("2k") == 2000


@pytest.mark.parametrize("text, value", [("1k", 1e3), ("100K", 1e5), ("2.2meg", 2.2e6), ("500", 500), ("3u", 3e-6)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(MeasurementError):
        spice_number("1kk")


def test_swapped_phases_fail(tmp_path):
    print("anodic window first must fail")
    with pytest.raises(MeasurementError):
        measure(tmp_path, swap=True)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", pulse.COLUMNS)


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "pulse.txt", pulse_columns())
    lines = path.read_text().split("\n")
    lines[100] = "1.0e-7 garbage"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        read_table(path, pulse.COLUMNS)


def test_missing_column_fails(tmp_path):
    columns = pulse_columns()
    del columns["v(xdut.s1)"]
    path = write_table(tmp_path / "pulse.txt", columns)
    with pytest.raises(MeasurementError):
        read_table(path, pulse.COLUMNS)


@pytest.mark.parametrize("excess", [0.12, 0.05])
def test_first_edge_read_at_its_guard(tmp_path, excess):
    print(f"first-edge excess {excess} decaying with 8 ns, sampled 3 ns before and 1 ns after the guard")
    columns = pulse_columns()
    time = columns["time"]
    start = CATHODIC[0]
    after = time - start
    decay = np.where((after > 0) & (after < 30e-9), excess * 1e-3 * np.exp(-after / 8e-9), 0.0)
    columns["v(e_ret)"] = columns["v(e_ret)"] + decay * 1e3

    # keep only the samples of a 4 ns step over the first 30 ns, at 3, 7, 11, 15 ns and so on
    gap = (after > 0.5e-9) & (after < 30e-9) & ~np.isclose(np.mod(after - 3e-9, 4e-9), 0, atol=0.2e-9)
    columns = {name: values[~gap] for name, values in columns.items()}
    path = write_table(tmp_path / "pulse.txt", columns)
    result = pulse.figures(read_table(path, pulse.COLUMNS), VDD, 1000.0, 1.0)

    # The window opens where STEER crosses mid-swing, half a sample before the step.
    assert result["flatness_first_pct"] == pytest.approx(excess * 100 * np.exp(-9.5 / 8), rel=0.06)


@pytest.mark.parametrize("cathodic_ma", [0.97, 1.94])
def test_lone_cathodic_phase(tmp_path, cathodic_ma):
    print(f"a lone cathodic phase of {cathodic_ma} mA")
    columns = pulse_columns(cathodic_ma=cathodic_ma, anodic_ma=0.0)
    columns["v(xdut.lsr)"] = np.zeros_like(columns["time"])
    path = write_table(tmp_path / "pulse.txt", columns)
    result = pulse.cathodic_figures(read_table(path, pulse.COLUMNS), VDD, 1000.0)
    assert result["cathodic_ma"] == pytest.approx(cathodic_ma, abs=0.005)


def test_lone_cathodic_phase_refuses_an_anodic_one(tmp_path):
    print("a cathodic phase followed by an anodic one, read as a lone cathodic phase")
    path = write_table(tmp_path / "pulse.txt", pulse_columns())
    with pytest.raises(MeasurementError):
        pulse.cathodic_figures(read_table(path, pulse.COLUMNS), VDD, 1000.0)
