"""Model bench figures on known inputs."""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from analysis.model import (MODEL_SOURCES, TRANSISTOR_GATES, TRANSISTOR_N, TRANSISTOR_PLATES, TRANSISTOR_X, agreement,
                            end_agreement, hold_forward_mv, in_window, kit_cell, mean_of, model_parameters,
                            ramp_end, read_figures, read_model_ends, transistor_ends)
from analysis.waveform import MeasurementError, read_table
from tables import write_table

ROOT = pathlib.Path(__file__).parent.parent
HOLD_BENCH = ROOT / "tests" / "cases" / "model_hold_tb.sv"
VDD = 3.6
BLOCKS = {"vth": 0.89, "full_a": 1.02e-3, "sink_slope": 1e-3, "n_knee": 0.47, "r_high": 35.0, "r_low": 34.0,
          "r_s1": 23.0, "r_s2": 24.0, "r_s3": 48.0, "r_s4": 49.0, "r_short": 320.0, "c1": 1.01e-10, "c2": 1.02e-10,
          "c_n": 3.9e-12, "n_trip": 0.89}

# Synthetic window run: each switch to N opens 2 ns after its clock edge, C1 is charged while the clock is high
# C1 ends with N at 2.0 V and a 0.5 V swing, C2 with N at 2.05 V and a 0.45 V swing.
DELAY = 2e-9
HALF = 50e-9


def test_figures_read_from_a_log():
    print("reading two figures among other lines")
    text = "Note: banner\nfull_a = 1.00294e-03\n  r_high = 35.44\nr_high_other = 7\n"
    assert read_figures(text, ["full_a", "r_high"], "log") == {"full_a": 1.00294e-3, "r_high": 35.44}


@pytest.mark.parametrize("text", ["full_a = 1e-3\n", "full_a = 1e-3\nr_high = \n", "full_a = 1e-3\nr_high = nan\n",
                                  "full_a = 1e-3\nr_high = 3\nr_high = 3\n", "full_a = 1e-3\nr_high = 3x\n"])
def test_missing_or_garbled_figure_fails(text):
    print("a missing, empty, non-finite, doubled or garbled figure")
    with pytest.raises(MeasurementError):
        read_figures(text, ["full_a", "r_high"], "log")


def test_agreement_in_both_directions():
    print("model 2% above and 2% below the transistors")
    assert agreement(1.02e-3, 1.0e-3) == pytest.approx(2.0)
    assert agreement(0.98e-3, 1.0e-3) == pytest.approx(2.0)
    assert agreement(1.0e-3, 0.5e-3) == pytest.approx(100.0)


def test_agreement_needs_a_transistor_current():
    with pytest.raises(MeasurementError):
        agreement(1.0e-3, 0.0)


def test_parameters_from_blocks():
    print("LSB from full scale, each capacitor switch its own")
    parameters = model_parameters(BLOCKS, 3.6)
    assert parameters["lsb"] == pytest.approx(4.0e-6)
    assert parameters["r_s3"] == 48.0 and parameters["r_s4"] == 49.0
    assert parameters["r_s1"] == 23.0 and parameters["r_s2"] == 24.0
    assert parameters["c1"] == 1.01e-10 and parameters["c2"] == 1.02e-10
    assert parameters["c_n"] == 3.9e-12
    assert parameters["vdd"] == 3.6


@pytest.mark.parametrize("name, value", [("r_short", 0.0), ("c1", -1e-12), ("full_a", 0.0), ("n_trip", 4.0),
                                         ("r_s3", 0.0), ("r_s4", -48.0), ("c_n", 0.0)])
def test_impossible_block_figure_fails(name, value):
    with pytest.raises(MeasurementError):
        model_parameters(dict(BLOCKS, **{name: value}), 3.6)


def test_kit_cell_is_cut_whole(tmp_path):
    print("one subcircuit out of a cell netlist")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A Y\nX1 A Y inv\n.ends\n"
                       ".subckt buffer A VGND VNB VPB VPWR X\nX1 A n VGND VNB inv\nX2 n X VPB VPWR inv\n.ends\n"
                       ".subckt last A\n.ends\n")
    cell = kit_cell(str(netlist), "buffer")
    assert cell.startswith(".subckt buffer A")
    assert cell.count("\n") == 4 and cell.rstrip().endswith(".ends")
    with pytest.raises(MeasurementError):
        kit_cell(str(netlist), "missing")


def window_columns(s2_stops=None, glitch=0.3):
    time = np.arange(0, 3.1e-6, 0.25e-9)
    position = np.mod(time - DELAY, 2 * HALF)
    first = position >= HALF
    since = np.where(first, position - HALF, position)
    n = np.where(first, 2.4 - 8e6 * since, 2.45 - 8e6 * since)

    # gate kick in the last nanosecond before each opening, which the fit must leave out
    n = n + np.where(since > HALF - 1e-9, glitch, 0.0)
    x = np.full_like(time, 2.5)
    s2 = np.where(first, 0.0, VDD)
    if s2_stops is not None:
        s2 = np.where(time < s2_stops, s2, 0.0)
    return {
        "time": time,
        TRANSISTOR_N: n,
        TRANSISTOR_X: x,
        TRANSISTOR_PLATES[1]: np.where(first, x - 1e7 * since, x),
        TRANSISTOR_PLATES[2]: np.where(first, x, x - 9e6 * since),
        TRANSISTOR_GATES[1]: np.where(first, VDD, 0.0),
        TRANSISTOR_GATES[2]: s2,
    }


def window_table(tmp_path, **options):
    path = write_table(tmp_path / "window.txt", window_columns(**options))
    return read_table(path, [TRANSISTOR_N, TRANSISTOR_X, *TRANSISTOR_PLATES.values(), *TRANSISTOR_GATES.values()])


def model_rows(n_errors=(0.0, 0.0), swing_factors=(1.0, 1.0)):
    """Model ends at the window's clock edges: C1 at falling edges (2.1 us, 2.2 us, ...), C2 at rising ones."""
    rows = []
    for index in range(1, 21):
        capacitor = 1 if index % 2 else 2
        n = (2.0 if capacitor == 1 else 2.05) + n_errors[capacitor - 1]
        swing = (0.5 if capacitor == 1 else 0.45) * swing_factors[capacitor - 1]
        rows.append((2.05e-6 + index * HALF + 1e-14, capacitor, n, swing))
    return rows


def test_ramp_end_reads_the_line_past_a_kick():
    print("a falling ramp with a kick in the guard, read at its end")
    time = np.arange(0, 100e-9, 0.5e-9)
    values = 2.4 - 8e6 * time + np.where(time > 99e-9, 0.5, 0.0)
    assert ramp_end(time, values, 99.5e-9) == pytest.approx(2.4 - 8e6 * 99.5e-9, abs=1e-6)
    assert ramp_end(time, -values, 99.5e-9) == pytest.approx(-(2.4 - 8e6 * 99.5e-9), abs=1e-6)


def test_ramp_outside_the_run_fails():
    print("a ramp that starts before the run or ends after it")
    time = np.arange(0, 100e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        ramp_end(time, 2.0 - 8e6 * time, 8e-9)
    with pytest.raises(MeasurementError):
        ramp_end(time, 2.0 - 8e6 * time, 120e-9)


def test_window_takes_the_half_periods_of_its_edges():
    print("the 2.05 us edge's half-period is left out, the 3.05 us edge's is taken")
    assert not in_window(2.05e-6 + DELAY)
    assert in_window(2.10e-6 + DELAY) and in_window(3.05e-6 + 1e-14) and in_window(3.05e-6 + DELAY)
    assert not in_window(3.10e-6 + DELAY)


def test_transistor_ends_known(tmp_path):
    print("ten ends of each capacitor, N and swing on the ramps")
    ends = transistor_ends(window_table(tmp_path), VDD)
    first = [end for end in ends if end[1] == 1]
    second = [end for end in ends if end[1] == 2]
    assert len(first) == len(second) == 10
    assert first[0][0] == pytest.approx(2.1e-6 + DELAY, abs=0.2e-9)
    assert second[-1][0] == pytest.approx(3.05e-6 + DELAY, abs=0.2e-9)
    for end in first:
        assert end[2] == pytest.approx(2.0, abs=2e-3) and end[3] == pytest.approx(0.5, abs=3e-3)
    for end in second:
        assert end[2] == pytest.approx(2.05, abs=2e-3) and end[3] == pytest.approx(0.45, abs=3e-3)


def test_switch_opening_too_soon_fails(tmp_path):
    print("S2 closed for only 10 ns inside the window")
    columns = window_columns()
    columns[TRANSISTOR_GATES[2]] = np.where((columns["time"] > 2.5e-6) & (columns["time"] < 2.51e-6), VDD,
                                            columns[TRANSISTOR_GATES[2]] * (columns["time"] < 2.4e-6))
    table = read_table(write_table(tmp_path / "window.txt", columns),
                       [TRANSISTOR_N, TRANSISTOR_X, *TRANSISTOR_PLATES.values(), *TRANSISTOR_GATES.values()])
    with pytest.raises(MeasurementError):
        transistor_ends(table, VDD)


def test_agreement_of_the_same_ends_is_nil(tmp_path):
    print("the transistor ends against themselves, and their means")
    ends = transistor_ends(window_table(tmp_path), VDD)
    assert end_agreement(ends, ends) == (0.0, 0.0)
    assert mean_of(ends, 2) == pytest.approx(2.025, abs=2e-3)
    assert mean_of(ends, 3) == pytest.approx(0.475, abs=3e-3)


@pytest.mark.parametrize("n_errors, swing_factors, n_mv, swing_pct", [
    ((0.030, -0.010), (1.02, 0.99), 30.0, 2.0),
    ((-0.010, 0.030), (0.99, 1.02), 30.0, 2.0),
    ((-0.030, 0.010), (0.98, 1.01), 30.0, 2.0),
    ((0.010, -0.030), (1.01, 0.98), 30.0, 2.0),
    ((0.0, 0.0), (1.0, 1.0), 0.0, 0.0),
])
def test_end_agreement_takes_the_worse_capacitor(tmp_path, n_errors, swing_factors, n_mv, swing_pct):
    print(f"model off by {n_errors} V and {swing_factors} of the swing")
    result = end_agreement(model_rows(n_errors, swing_factors), transistor_ends(window_table(tmp_path), VDD))
    assert result[0] == pytest.approx(n_mv, abs=2.5)
    assert result[1] == pytest.approx(swing_pct, abs=0.7)


def test_end_agreement_known_answer():
    print("exact means on both sides")
    transistor = [(1.0, 1, 2.0, 0.5), (2.0, 2, 2.1, 0.4)]
    model = [(1.0, 1, 2.04, 0.5), (2.0, 2, 2.1, 0.41)]
    assert end_agreement(model, transistor) == (pytest.approx(40.0), pytest.approx(2.5))
    assert end_agreement(transistor, model) == (pytest.approx(40.0), pytest.approx(100 * 0.01 / 0.41))


def test_a_capacitor_missing_on_one_side_fails(tmp_path):
    print("S2 stops switching halfway through the window")
    ends = transistor_ends(window_table(tmp_path, s2_stops=2.5e-6), VDD)
    with pytest.raises(MeasurementError):
        end_agreement(model_rows(), ends)
    with pytest.raises(MeasurementError):
        end_agreement([], [])
    with pytest.raises(MeasurementError):
        end_agreement([(1.0, 1, 2.0, 0.5), (2.0, 2, 2.1, 0.4)], [(1.0, 1, 2.0, 0.5), (2.0, 2, 2.1, -0.4)])


def test_model_ends_read(tmp_path):
    print("the testbench's table, in ns")
    path = tmp_path / "model_ends.txt"
    path.write_text("time_ns capacitor n_v swing_v\n2100.010 1 1.998845349e+00 4.966294336e-01\n"
                    "2150.010 2 1.998809950e+00 4.966146798e-01\n")
    ends = read_model_ends(str(path))
    assert ends[0] == (pytest.approx(2.10001e-6), 1, 1.998845349, 0.4966294336)
    assert ends[1][1] == 2


@pytest.mark.parametrize("text", [
    "",
    "time capacitor n swing\n2100.0 1 2.0 0.5\n",
    "time_ns capacitor n_v swing_v\n2100.0 1 2.0\n",
    "time_ns capacitor n_v swing_v\n2100.0 1 2.0 0.5x\n",
    "time_ns capacitor n_v swing_v\n2100.0 3 2.0 0.5\n",
    "time_ns capacitor n_v swing_v\n2100.0 1 nan 0.5\n",
    "time_ns capacitor n_v swing_v\n2100.0 1 2.0 0.5\n\n2150.0 2 2.0 0.5\n",
])
def test_garbled_model_ends_fail(tmp_path, text):
    print("an empty table, a wrong header, a short, garbled, out-of-range, non-finite or blank line")
    path = tmp_path / "model_ends.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_model_ends(str(path))


def test_missing_model_ends_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_model_ends(str(tmp_path / "model_ends.txt"))


def test_hold_forward_bias():
    print("forward bias in mV, a reverse bias as none")
    assert hold_forward_mv(0.1512, 30) == pytest.approx(151.2)
    assert hold_forward_mv(-0.1512, 30) == 0.0
    with pytest.raises(MeasurementError):
        hold_forward_mv(0.1512, 0)


@pytest.mark.parametrize("scenario, sign", [("cathodic", 1.0), ("anodic", -1.0)])
def test_model_hold_after_one_phase(tmp_path, scenario, sign):
    print(f"model: one 150 us {scenario} phase at full scale on its own figures, then the discharge")
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    sources = [str(ROOT / path) for path in MODEL_SOURCES] + [str(HOLD_BENCH)]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "hold")] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "hold"), f"+scenario={scenario}"], cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    figures = read_figures(result.stdout, ["electrode_v", "stim_v", "ret_v", "hold_x_pin_v", "hold_intervals"],
                           "hold")

    # about 150 mV on the electrode, cathodic positive
    assert 0.14 < sign * figures["electrode_v"] < 0.16

    # HS_RET holds E_RET at VDD, and the short leaves r_short / (r_short + r_load) = 1/11 across the pins
    assert figures["ret_v"] == pytest.approx(VDD)
    assert figures["ret_v"] - figures["stim_v"] == pytest.approx(figures["electrode_v"] / 11, rel=1e-6)

    # the lower pin sits a whole electrode voltage under X before the short: E_STIM after a cathodic phase,
    # E_RET after an anodic one while both high sides are open
    assert figures["hold_x_pin_v"] == pytest.approx(sign * figures["electrode_v"], rel=1e-3)
    assert figures["hold_intervals"] > 0
