"""Model bench figures on known inputs."""

import pytest

from analysis.model import agreement, kit_cell, model_parameters, read_figures
from analysis.waveform import MeasurementError

BLOCKS = {"vth": 0.89, "full_a": 1.02e-3, "sink_slope": 1e-3, "n_knee": 0.47, "r_high": 35.0, "r_low": 34.0,
          "r_s1": 23.0, "r_s2": 24.0, "r_s34": 25.0, "r_short": 320.0, "c1": 1.01e-10, "c2": 1.02e-10,
          "n_trip": 0.89}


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
    print("LSB from full scale, capacitor shorts shared")
    parameters = model_parameters(BLOCKS, 3.6)
    assert parameters["lsb"] == pytest.approx(4.0e-6)
    assert parameters["r_s3"] == parameters["r_s4"] == 25.0
    assert parameters["r_s1"] == 23.0 and parameters["r_s2"] == 24.0
    assert parameters["c1"] == 1.01e-10 and parameters["c2"] == 1.02e-10
    assert parameters["vdd"] == 3.6


@pytest.mark.parametrize("name, value", [("r_short", 0.0), ("c1", -1e-12), ("full_a", 0.0), ("n_trip", 4.0)])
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
