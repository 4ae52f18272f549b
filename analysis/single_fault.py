"""Figures of one single-fault case from the single-fault deck's table.

The deck runs an electrode test, then a short biphasic pulse on the 1 kOhm load with its 1 uF shorted, so that
any DC through the electrodes shows on the resistor (design review R27). Charges come from the load current
over each phase's span, and DC from its mean over one microsecond of each state without an active phase.
"""

import argparse

import numpy as np

from analysis.waveform import (MeasurementError, crossings, load_ohm, main_guard, mean_over, read_table, report, supply,
                               table_path)

COLUMNS = ["v(e_stim)", "v(e_ret)", "v(comply_err)", "v(test_open)", "v(test_done)"]

# Timeline of the deck, in seconds
TEST_SPAN = (0.52e-6, 4.0e-6)
PULSE_SPAN = (4.0e-6, 12.75e-6)
CATHODIC_SPAN = (5.5e-6, 8.0e-6)          # the request, its two microseconds, the tail and the opening
ANODIC_SPAN = (9.0e-6, 11.5e-6)
# States without an active phase, one microsecond each: armed rest before the cathodic phase, the interphase
# after the cathodic phase's tail, and the discharge after the anodic one's, which settles within 0.3 us of the
# bridge's last step (hs_stim_open at tt, the first run of the case).
DC_WINDOWS = {"rest": (4.45e-6, 5.45e-6), "interphase": (7.95e-6, 8.95e-6), "discharge": (11.7e-6, 12.7e-6)}
DC_LIMIT_NA = 10.0


def charge(time, current, span):
    """Charge through the load over a span, in C."""
    return mean_over(time, current, *span) * (span[1] - span[0])


def rises(table, name, level, span):
    """Rising edges of a logic output within a span."""
    edges = crossings(table["time"], table[name], level, +1)
    return edges[(edges >= span[0]) & (edges <= span[1])]


def figures(table, vddl, load_ohm):
    time = table["time"]
    if time[-1] < PULSE_SPAN[1] - 1e-9:
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:.3f} us, before the pulse's end")
    # Cathodic current runs from E_RET to E_STIM through the load and counts positive.
    current = (table["v(e_ret)"] - table["v(e_stim)"]) / load_ohm
    result = {
        "charge_net_nc": charge(time, current, PULSE_SPAN) * 1e9,
        "charge_cathodic_nc": charge(time, current, CATHODIC_SPAN) * 1e9,
        "charge_anodic_nc": -charge(time, current, ANODIC_SPAN) * 1e9,
    }
    inside = (time >= PULSE_SPAN[0]) & (time <= PULSE_SPAN[1])
    result["largest_current_ma"] = float(np.max(np.abs(current[inside]))) * 1e3
    worst = 0.0
    for state, window in DC_WINDOWS.items():
        value = mean_over(time, current, *window) * 1e9
        result[f"dc_{state}_na"] = value
        worst = max(worst, abs(value))
    result["dc_worst_na"] = worst
    result["dc_margin_na"] = DC_LIMIT_NA - worst

    # Flags: COMPLY_ERR in the pulse, TEST_OPEN and TEST_DONE in the test
    result["comply_flags"] = float(len(rises(table, "v(comply_err)", vddl / 2, PULSE_SPAN)))
    result["test_open_flags"] = float(len(rises(table, "v(test_open)", vddl / 2, TEST_SPAN)))
    result["test_done"] = float(len(rises(table, "v(test_done)", vddl / 2, TEST_SPAN)) > 0)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table; default single_fault.txt in $SIGNOFF_DIR")
    parser.add_argument("--vddl", type=float, default=None, help="logic supply in V; default $SIGNOFF_VDDL")
    parser.add_argument("--load-ohm", type=float, default=None, help="load in Ohm; default $SIGNOFF_RLOAD, else 1k")
    args = parser.parse_args()
    path = table_path(args.table, "single_fault.txt")
    load = load_ohm(args.load_ohm)
    print(f"reading {path} on {load:g} Ohm")
    report(figures(read_table(path, COLUMNS), supply(args.vddl, "vddl"), load))


if __name__ == "__main__":
    main_guard(main)
