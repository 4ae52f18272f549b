"""Controller bench logs."""

import pytest

from analysis.logic import bench_count
from analysis.waveform import MeasurementError

BENCH_LOG = "== phase orders\nFAIL: 100.0 ns: reset: expected 1, saw 0\nfailures = 1\n"
RESET_LOG = "== reset with the inputs unknown\nreset_unknowns = 0\n"


def test_counts_read():
    print("one count line in each bench log")
    assert bench_count(BENCH_LOG, "drv_ctrl_tb", "log") == 1
    assert bench_count(RESET_LOG, "drv_ctrl_reset_tb", "log") == 0


@pytest.mark.parametrize("bench, text", [
    ("drv_ctrl_tb", "== phase orders\n"),
    ("drv_ctrl_tb", BENCH_LOG + "failures = 1\n"),
    ("drv_ctrl_reset_tb", "== reset with the inputs unknown\n"),
    ("drv_ctrl_reset_tb", RESET_LOG + "reset_unknowns = 0\n"),
])
def test_missing_or_doubled_count_fails(bench, text):
    print(f"{bench}: a missing or doubled count line")
    with pytest.raises(MeasurementError):
        bench_count(text, bench, "log")


@pytest.mark.parametrize("text", [
    "ERROR: drv_ctrl_tb.sv:10: bad index\nfailures = 0\n",
    "FATAL: drv_ctrl_tb.sv:10: stop\nfailures = 0\n",
    "failures = 0\nFAIL: 100.0 ns: reset: expected 1, saw 0\n",
    "failures = -1\n",
])
def test_simulator_error_or_wrong_count_fails(text):
    print("a simulator error, or a count that disagrees with the FAIL lines")
    with pytest.raises(MeasurementError):
        bench_count(text, "drv_ctrl_tb", "log")
