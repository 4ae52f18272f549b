"""Figures of the electrode test from the test-mode benches' table."""

import argparse

from analysis import pulse
from analysis.waveform import MeasurementError, crossings, load_ohm, main_guard, read_table, report, supply, table_path

COLUMNS = ["v(clk)", "v(test)", "v(test_open)", "v(test_done)"]
# The test's bursts run 8 cycles, so its phase windows are about 0.8 us long.
SHORTEST_BURST = 5 * pulse.CLOCK_PERIOD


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


def burst_bias(table, vdd, load_ohm):
    """VCAS shift and per-period current of the test's two bursts, as the pulse bench measures its phases."""
    windows, _ = pulse.phase_windows(table, vdd, shortest=SHORTEST_BURST)
    result, where = pulse.bias_figures(table, vdd, windows, load_ohm)
    for figure, found in where.items():
        print(f"{figure}: {found}")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["flag_cycles", "false_flags"],
                        help="false_flags, for a load that must pass, also prints the bias figures of both bursts")
    parser.add_argument("table", nargs="?", help="wrdata table; default test_mode.txt in $SIGNOFF_DIR")
    parser.add_argument("--vddl", type=float, default=None, help="logic supply in V; default $SIGNOFF_VDDL")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V; default $SIGNOFF_VDD")
    parser.add_argument("--load-ohm", type=float, default=None, help="load in Ohm; default $SIGNOFF_RLOAD, else 1k")
    args = parser.parse_args()
    path = table_path(args.table, "test_mode.txt")
    vddl = supply(args.vddl, "vddl")
    print(f"reading {path}")
    if args.figure == "flag_cycles":
        report({"flag_cycles": flag_cycles(read_table(path, COLUMNS), vddl)})
        return

    # measure the bursts on a load that must pass
    vdd = supply(args.vdd, "vdd")
    table = read_table(path, COLUMNS + pulse.BIAS_COLUMNS)
    report({"false_flags": false_flags(table, vddl)})
    report(burst_bias(table, vdd, load_ohm(args.load_ohm)))


if __name__ == "__main__":
    main_guard(main)
