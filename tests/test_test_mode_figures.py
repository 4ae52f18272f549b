"""Electrode-test figures on synthetic waveforms with known answers."""

import numpy as np
import pytest

from analysis import pulse, test_mode
from analysis.waveform import MeasurementError, read_table
from tables import bias_waves, bump_deviation_pct, square, steering_columns, steering_phase, step, write_table

VDDL = 1.8
VDD = 3.0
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


def burst_columns(cycles=8, peaks=(-0.012, 0.007), bumps=(0.02, 0.01)):
    """The test's table with a cathodic and an anodic burst, each after its pre-set, as the bench writes it."""
    table = columns()
    phases = {"cathodic": steering_phase(0.8025e-6, cycles), "anodic": steering_phase(2.2025e-6, cycles)}
    magnitudes = {"cathodic": 1.0e-3, "anodic": 1.0e-3}
    vcas, current = bias_waves(table["time"], phases, dict(zip(phases, peaks)), dict(zip(phases, bumps)), magnitudes)
    table.update(steering_columns(table["time"], phases, VDD, vcas, current))
    return table


def burst_table(tmp_path, **options):
    path = write_table(tmp_path / "test_mode.txt", burst_columns(**options))
    return read_table(path, test_mode.COLUMNS + pulse.BIAS_COLUMNS)


@pytest.mark.parametrize("peaks, bumps, vcas_kind, current_kind",
                         [((-0.012, 0.007), (0.01, -0.02), "cathodic", "anodic"),
                          ((0.007, 0.012), (-0.02, 0.01), "anodic", "cathodic")])
def test_burst_bias_known(tmp_path, peaks, bumps, vcas_kind, current_kind, capsys):
    print(f"8-cycle bursts with VCAS peaks {peaks} and current bumps {bumps}")
    result = test_mode.burst_bias(burst_table(tmp_path, peaks=peaks, bumps=bumps), VDD, 1000.0)
    printed = capsys.readouterr().out
    assert result["vcas_shift_mv"] == pytest.approx(12.0, abs=1e-6)
    assert result["period_current_pct"] == pytest.approx(bump_deviation_pct(-0.02, 5), rel=0.03)
    assert f"vcas_shift_mv: {vcas_kind} at" in printed
    assert f"period_current_pct: {current_kind}, period from" in printed
    assert " of 5," in printed


def test_burst_stopped_early_fails(tmp_path):
    print("bursts of 3 cycles, as after an early flag, leave no whole period to measure")
    with pytest.raises(MeasurementError):
        test_mode.burst_bias(burst_table(tmp_path, cycles=3), VDD, 1000.0)


def run_main(monkeypatch, capsys, path, figure, vdd=True):
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    if vdd:
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    else:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_RLOAD", raising=False)
    monkeypatch.setattr("sys.argv", ["test_mode", figure, str(path)])
    test_mode.main()
    return capsys.readouterr().out


def test_false_flags_prints_bias(tmp_path, monkeypatch, capsys):
    print("false_flags on the nominal load also prints both bias figures")
    path = write_table(tmp_path / "test_mode.txt", burst_columns())
    printed = run_main(monkeypatch, capsys, path, "false_flags")
    lines = [line for line in printed.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == ["false_flags", "vcas_shift_mv", "period_current_pct"]
    assert float(lines[0].split(" = ")[1]) == 0
    assert float(lines[1].split(" = ")[1]) == pytest.approx(12.0, abs=1e-3)


def test_flag_cycles_reads_no_bias(tmp_path, monkeypatch, capsys):
    print("flag_cycles needs no bias columns and prints no bias figure")
    path = write_table(tmp_path / "test_mode.txt", columns(flag_after=4))
    printed = run_main(monkeypatch, capsys, path, "flag_cycles", vdd=False)
    assert "flag_cycles = 4" in printed
    assert "vcas_shift_mv" not in printed


def test_false_flags_without_bias_columns_fails(tmp_path, monkeypatch, capsys):
    print("false_flags on a table without the bias columns must fail")
    path = write_table(tmp_path / "test_mode.txt", columns())
    with pytest.raises(MeasurementError, match="no column"):
        run_main(monkeypatch, capsys, path, "false_flags")


def test_false_flags_without_supply_fails(tmp_path, monkeypatch, capsys):
    print("false_flags without VDD must fail")
    path = write_table(tmp_path / "test_mode.txt", burst_columns())
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        run_main(monkeypatch, capsys, path, "false_flags", vdd=False)
