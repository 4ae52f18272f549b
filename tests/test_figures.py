"""Datasheet plots from a synthetic sign-off run."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

from tables import step, write_table

PROJECT = pathlib.Path(__file__).resolve().parent.parent
PLOTS = ["pulse_tt.png", "first_edge_tt.png", "dnl_carry.png"]
VALUES = """row,where,value,unit,netlist
fullscale,tt,1.00453,mA,schematic
dnl_carry,tt,0.01,LSB,schematic
dnl_carry,tt sample 1,0.12,LSB,schematic
dnl_carry,tt sample 2,-0.17,LSB,schematic
dnl_carry,ss_cold sample 1,0.14,LSB,schematic
dnl_carry,ss_cold sample 2,-0.27,LSB,schematic
dnl_carry,ff_hot_sample_1,0.09,LSB,schematic
dnl_carry,ff_hot_sample_2,-0.2,LSB,schematic
"""


def make_run(folder):
    pulse = folder / "spec" / "pulse" / "tt"
    pulse.mkdir(parents=True)
    time = np.arange(0, 25e-6, 5e-9)
    current = step(time, 2.2e-6, 12e-6, 1e-3) - step(time, 14.2e-6, 24e-6, 1e-3)
    ramp = np.mod(time, 50e-9) / 50e-9 * 0.5
    first_half = np.mod(time, 100e-9) < 50e-9
    chopping = step(time, 2.2e-6, 12e-6, 1) + step(time, 14.2e-6, 24e-6, 1)
    write_table(pulse / "pulse.txt", {
        "time": time,
        "v(e_ret)": 2.0 + current * 2000,
        "v(load_mid)": np.full_like(time, 2.0),
        "v(xdut.x)": 0.8 + 1.5 * chopping,
        "v(xdut.p1)": 0.8 + 1.5 * chopping - chopping * ramp * first_half,
        "v(xdut.p2)": 0.8 + 1.5 * chopping - chopping * ramp * ~first_half,
        "v(xdut.n)": 0.1 + 2.0 * chopping,
    })
    (pulse / "run.sp").write_text("* synthetic deck\n.param vdd=3.6 rload=2k duty=0.5\n")
    (folder / "spec" / "values.csv").write_text(VALUES)
    return folder


def run_figures(run, out):
    print(f"running analysis.figures on {run}")
    return subprocess.run([sys.executable, "-m", "analysis.figures", str(run), str(out)], cwd=PROJECT,
                          capture_output=True, text=True)


def test_three_plots(tmp_path):
    run = make_run(tmp_path / "driver")
    result = run_figures(run, tmp_path / "out")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "== pulse at tt" in result.stdout
    assert "2000 Ohm load" in result.stdout
    for name in PLOTS:
        path = tmp_path / "out" / name
        print(f"checking {name}: {path.stat().st_size} bytes")
        assert path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.size == (640, 400)
            assert "analysis/figures.py" in image.info["Software"]
            assert image.info["Source"].startswith("driver/spec/")
            assert str(tmp_path) not in image.info["Source"]


def test_missing_pulse_fails(tmp_path):
    run = make_run(tmp_path / "driver")
    (run / "spec" / "pulse" / "tt" / "pulse.txt").unlink()
    result = run_figures(run, tmp_path / "out")
    print(result.stderr)
    assert result.returncode != 0
    assert "pulse.txt: no such file" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("line", ["dnl_carry,ff_hot sample 3,0.1x,LSB,schematic", "dnl_carry,ff_hot sample 3,0."])
def test_garbled_values_fail(tmp_path, line):
    run = make_run(tmp_path / "driver")
    (run / "spec" / "values.csv").write_text(VALUES + line + "\n")
    result = run_figures(run, tmp_path / "out")
    print(result.stderr)
    assert result.returncode != 0
    assert "values.csv: line 10" in result.stderr
    assert not (tmp_path / "out").exists()
