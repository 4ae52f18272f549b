"""Figures of the electrode test from the test-mode benches' table."""

import argparse
import os

from analysis.waveform import MeasurementError, crossings, main_guard, read_table, report

COLUMNS = ["v(clk)", "v(test)", "v(test_open)", "v(test_done)"]


def edges(table, name, level):
    return crossings(table["time"], table[name], level, +1)


def flag_cycles(table, vddl):
    """Clock cycles from the rising edge that samples TEST to the edge after which TEST_OPEN rises."""
    clock = edges(table, "v(clk)", vddl / 2)
    request = edges(table, "v(test)", vddl / 2)
    if len(request) != 1:
        raise MeasurementError(f"expected one TEST request, found {len(request)}")
    sampled = clock[clock > request[0]]
    if len(sampled) < 2:
        raise MeasurementError("no clock edge samples the TEST request")
    flags = edges(table, "v(test_open)", vddl / 2)
    if len(flags):
        return float(((clock > sampled[0]) & (clock < flags[0])).sum())
    # Report every cycle run as a lower bound when the open was never flagged.
    print("note: TEST_OPEN never rose")
    return float((clock > sampled[0]).sum() + 1)


def false_flags(table, vddl):
    """TEST_OPEN rises on a load that must pass; the test must have finished."""
    if not len(edges(table, "v(test_done)", vddl / 2)):
        raise MeasurementError("TEST_DONE never rose, so the test did not finish")
    return float(len(edges(table, "v(test_open)", vddl / 2)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["flag_cycles", "false_flags"])
    parser.add_argument("table", nargs="?", help="wrdata table; default test_mode.txt in $SIGNOFF_DIR")
    parser.add_argument("--vddl", type=float, default=None, help="logic supply in V; default $SIGNOFF_VDDL")
    args = parser.parse_args()
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "test_mode.txt")
    vddl = args.vddl if args.vddl is not None else float(os.environ.get("SIGNOFF_VDDL", "nan"))
    if not vddl > 0:
        raise MeasurementError("no logic supply voltage: give --vddl or set SIGNOFF_VDDL")
    print(f"reading {path}")
    table = read_table(path, COLUMNS)
    function = flag_cycles if args.figure == "flag_cycles" else false_flags
    report({args.figure: function(table, vddl)})


if __name__ == "__main__":
    main_guard(main)
