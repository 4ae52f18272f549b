"""Figures of the full-scale biphasic pulse from the pulse bench's table."""

import argparse
import os

import numpy as np

from analysis.waveform import (MeasurementError, crossings, high_windows, load_ohm, main_guard, mean_over, read_table,
                               report, supply, table_path)

COLUMNS = ["v(e_stim)", "v(e_ret)", "v(load_mid)", "v(xdut.x)", "v(xdut.p1)", "v(xdut.p2)", "v(xdut.n)",
           "v(xdut.steer)", "v(xdut.s1)", "v(xdut.s2)", "v(xdut.lss)", "v(xdut.lsr)", "v(xdut.vb)", "v(xdut.vcas)",
           "i(vsupply)", "i(vlogic)"]
EDGE_GUARD = 10e-9
CLOCK_PERIOD = 100e-9
SETTLE = 1e-6
SHORTEST_PHASE = 1e-6
LSB_MA = 3.922e-3
# The decks let the step grow to 4 ns, so the 30 ns between a phase's first two edges holds about 7 points.
MIN_SAMPLES = 5
# S1 opens 1 to 2 ns before the low side closes at a phase's first edge.
FIRST_EDGE_LEAD = 5e-9
BIAS_COLUMNS = ["v(xdut.vcas)", "v(xdut.steer)", "v(xdut.s1)", "v(xdut.lss)", "v(xdut.lsr)", "v(e_ret)", "v(load_mid)"]
BIAS_DELAY = 200e-9
BIAS_REFERENCE = 50e-9
MIN_PERIODS = 3
# The first chopping edge is a rising edge of S1, so a period starts exactly BIAS_DELAY after it and is kept
# whatever the edges' jitter.
BIAS_EDGE_SLACK = 2e-9
# A period between S1's rising edges more than this far from the clock period means a missed or extra edge.
PERIOD_TOLERANCE = 0.2


def junctions(table, vdd):
    """Forward bias against time of every junction on a bridge node, by name.

    The PMOS of S1 to S4 have their n-wells on X, the low sides' PMOS their p+ on X in n-wells on the pins,
    the high sides and RP their p+ in n-wells on VDD, S3 and S4 their p-wells on P1 and P2 over a deep n-well
    on VDD, and every NMOS its n+ in the substrate or in those p-wells.
    """
    x, n, p1, p2 = (table[f"v(xdut.{name})"] for name in ("x", "n", "p1", "p2"))
    stim, ret = table["v(e_stim)"], table["v(e_ret)"]
    return {
        "N over X": n - x, "P1 over X": p1 - x, "P2 over X": p2 - x,
        "X over E_STIM": x - stim, "X over E_RET": x - ret,
        "X over VDD": x - vdd, "E_STIM over VDD": stim - vdd, "E_RET over VDD": ret - vdd,
        "P1 over VDD": p1 - vdd, "P2 over VDD": p2 - vdd,
        "VSS over N": -n, "VSS over X": -x, "VSS over E_STIM": -stim, "VSS over E_RET": -ret,
    }


def chopping_mask(table, vdd):
    """True while the bridge chops: from a phase's first edge to EDGE_GUARD after the last edge of S1 or S2
    before its low side opens."""
    time = table["time"]
    mask = np.zeros(len(time), dtype=bool)
    edges = np.sort(np.concatenate([crossings(time, table[gate], vdd / 2, direction)
                                    for gate in ("v(xdut.s1)", "v(xdut.s2)") for direction in (+1, -1)]))
    for gate in ("v(xdut.lss)", "v(xdut.lsr)"):
        for start, end in high_windows(time, table[gate], vdd / 2):
            inside = edges[(edges > start) & (edges < end)]
            if len(inside):
                mask |= (time >= start - FIRST_EDGE_LEAD) & (time <= inside[-1] + EDGE_GUARD)
    return mask


def junction_figures(table, vdd):
    """Largest forward bias while chopping and everywhere else, 0 where every junction is reversed, with where
    and when each was found."""
    time = table["time"]
    biases = junctions(table, vdd)
    chopping = chopping_mask(table, vdd)
    result, where = {}, {}
    for figure, keep in (("junction_chopping_v", chopping), ("junction_forward_v", ~chopping)):
        if not np.any(keep):
            raise MeasurementError(f"no samples left for {figure}")
        worst, found = 0.0, "every junction reversed"
        for name, bias in biases.items():
            index = int(np.argmax(np.where(keep, bias, -np.inf)))
            if bias[index] > worst:
                worst, found = float(bias[index]), f"{name} at {time[index] * 1e6:.4f} us"
        result[figure] = worst
        where[figure] = found
    return result, where


def phase_windows(table, vdd, shortest=SHORTEST_PHASE, kinds=("cathodic", "anodic")):
    """The cathodic and the anodic window, or those of kinds alone, each from its low side closing to the
    sink's release.

    STEER rises one cycle before the low side in the pre-set, so a window starts where both are high.
    STEER pulses shorter than shortest are counted as glitches.
    """
    time = table["time"]
    steering = high_windows(time, table["v(xdut.steer)"], vdd / 2)
    windows = {}
    gates = {"cathodic": "v(xdut.lss)", "anodic": "v(xdut.lsr)"}
    for kind in kinds:
        gate = gates[kind]
        found = []
        for low_start, low_end in high_windows(time, table[gate], vdd / 2):
            for steer_start, steer_end in steering:
                start, end = max(low_start, steer_start), min(low_end, steer_end)
                if end - start >= shortest:
                    found.append((start, end))
        if len(found) != 1:
            raise MeasurementError(f"expected one {kind} window, found {len(found)}")
        windows[kind] = found[0]
    if len(windows) == 2 and not windows["cathodic"][1] < windows["anodic"][0]:
        raise MeasurementError("the anodic window comes before the cathodic one")
    glitches = sum(1 for start, end in steering if end - start < shortest)
    return windows, glitches


def preset_start(table, vdd, start):
    """STEER's last rising edge at or before a phase window's start, where its pre-set begins."""
    rises = crossings(table["time"], table["v(xdut.steer)"], vdd / 2, +1)
    earlier = rises[rises <= start]
    if not len(earlier):
        raise MeasurementError(f"no STEER rising edge before the window at {start * 1e6:.4f} us")
    return float(earlier[-1])


def first_chopping_edge(table, vdd, start, end):
    """The first edge of S1 in a phase window, which opens just before the low side closes."""
    time, s1 = table["time"], table["v(xdut.s1)"]
    edges = np.sort(np.concatenate([crossings(time, s1, vdd / 2, direction) for direction in (+1, -1)]))
    inside = edges[(edges >= start - FIRST_EDGE_LEAD) & (edges < end)]
    if not len(inside):
        raise MeasurementError(f"no S1 edge in the window from {start * 1e6:.4f} us")
    return float(inside[0])


def vcas_shift(table, vdd, windows):
    """Largest move of VCAS in mV from BIAS_DELAY after each phase's first edge to its end, against its mean
    over BIAS_REFERENCE before the phase's pre-set, worst of both phases, with where it was found."""
    time, vcas = table["time"], table["v(xdut.vcas)"]
    worst, found = -1.0, ""
    for kind in ("cathodic", "anodic"):
        start, end = windows[kind]
        preset = preset_start(table, vdd, start)
        before = mean_over(time, vcas, preset - BIAS_REFERENCE, preset)
        inside = (time > first_chopping_edge(table, vdd, start, end) + BIAS_DELAY) & (time <= end)
        if np.count_nonzero(inside) < MIN_SAMPLES:
            raise MeasurementError(f"too few samples of VCAS in the {kind} window")

        # take the largest move in this phase
        shift = np.where(inside, np.abs(vcas - before), -np.inf)
        index = int(np.argmax(shift))
        if shift[index] > worst:
            worst = float(shift[index])
            found = (f"{kind} at {time[index] * 1e6:.4f} us, {vcas[index]:.4f} V against {before:.4f} V "
                     f"before the pre-set at {preset * 1e6:.4f} us")
    return worst * 1e3, found


def period_means(time, current, rises):
    """Mean current of each period between consecutive rising edges."""
    return np.array([mean_over(time, current, first, second) for first, second in zip(rises[:-1], rises[1:])])


def period_current(table, vdd, current, windows):
    """Largest deviation in % of the load current averaged over one clock period from its mean over all
    whole periods, S1 rising edge to rising edge, from BIAS_DELAY after each phase's first edge to its end,
    worst of both phases, with where it was found."""
    time = table["time"]
    rises = crossings(time, table["v(xdut.s1)"], vdd / 2, +1)
    worst, found = -1.0, ""
    for kind in ("cathodic", "anodic"):
        start, end = windows[kind]
        begin = first_chopping_edge(table, vdd, start, end) + BIAS_DELAY
        edges = rises[(rises >= begin - BIAS_EDGE_SLACK) & (rises <= end)]
        if len(edges) < MIN_PERIODS + 1:
            raise MeasurementError(f"only {max(len(edges) - 1, 0)} whole periods in the {kind} window")
        lengths = np.diff(edges)
        if np.any(np.abs(lengths - CLOCK_PERIOD) > PERIOD_TOLERANCE * CLOCK_PERIOD):
            raise MeasurementError(f"a period of S1 in the {kind} window is not one clock period")

        # compare each period with the phase's mean
        means = period_means(time, current, edges)
        phase = mean_over(time, current, edges[0], edges[-1])
        if not abs(phase) > 0:
            raise MeasurementError(f"no load current in the {kind} window")
        deviation = np.abs(means - phase) / abs(phase) * 100
        index = int(np.argmax(deviation))
        if deviation[index] > worst:
            worst = float(deviation[index])
            found = (f"{kind}, period from {edges[index] * 1e6:.4f} us of {len(means)}, "
                     f"{means[index] * 1e3:.5f} mA against {phase * 1e3:.5f} mA")
    return worst, found


def bias_figures(table, vdd, windows, load_ohm):
    """VCAS shift and per-period current of both phases, with where each worst was found."""
    current = (table["v(e_ret)"] - table["v(load_mid)"]) / load_ohm
    shift, shift_found = vcas_shift(table, vdd, windows)
    deviation, deviation_found = period_current(table, vdd, current, windows)
    result = {"vcas_shift_mv": shift, "period_current_pct": deviation}
    return result, {"vcas_shift_mv": shift_found, "period_current_pct": deviation_found}


def flatness(time, current, start, end, edges, setting, from_start=False):
    """Largest error of the load current against its setting, in %, outside EDGE_GUARD of every edge.

    With from_start, the current interpolated exactly EDGE_GUARD after start counts too. After a phase's
    first edge the error decays smoothly from there, and steps of up to 4 ns would otherwise skip its peak.
    """
    keep = (time > start + EDGE_GUARD) & (time < end - EDGE_GUARD)
    for edge in edges:
        keep &= np.abs(time - edge) > EDGE_GUARD
    if np.count_nonzero(keep) < MIN_SAMPLES:
        raise MeasurementError("too few samples left between the switching edges")
    values = current[keep]
    if from_start:
        values = np.append(values, np.interp(start + EDGE_GUARD, time, current))
    return float(np.max(np.abs(values - setting)) / setting * 100)


def figures(table, vdd, load_ohm, setting_ma, overhead=True):
    time = table["time"]
    load_current = (table["v(e_ret)"] - table["v(load_mid)"]) / load_ohm
    windows, glitches = phase_windows(table, vdd)
    result = {"steer_glitches": float(glitches)}

    # mean current of each phase
    for kind, sign in (("cathodic", 1), ("anodic", -1)):
        start, end = windows[kind]
        result[f"{kind}_ma"] = sign * mean_over(time, load_current, start, end) * 1e3

    # flatness outside every switching edge, after the first edge and in steady chopping apart
    first = chop = 0.0
    for kind, sign in (("cathodic", 1), ("anodic", -1)):
        start, end = windows[kind]
        edges = np.concatenate([crossings(time, table["v(xdut.s1)"], vdd / 2, direction) for direction in (+1, -1)])
        edges = np.sort(edges[(edges > start + EDGE_GUARD) & (edges < end)])
        if len(edges) < 10:
            raise MeasurementError(f"only {len(edges)} chopping edges in the {kind} window")
        current = sign * load_current
        setting = setting_ma * 1e-3
        first = max(first, flatness(time, current, start, edges[0], [], setting, from_start=True))
        chop = max(chop, flatness(time, current, edges[0] - EDGE_GUARD, end, edges, setting))
    result["flatness_first_pct"] = first
    result["flatness_chop_pct"] = chop
    result["flatness_pct"] = max(first, chop)

    # largest forward bias of a bridge junction over the whole run
    bias, where = junction_figures(table, vdd)
    result.update(bias)
    for figure, found in where.items():
        print(f"{figure}: {found}")

    # blocking capacitor swing
    swing_1 = np.abs(table["v(xdut.x)"] - table["v(xdut.p1)"])
    swing_2 = np.abs(table["v(xdut.x)"] - table["v(xdut.p2)"])
    result["cap_swing_v"] = float(max(swing_1.max(), swing_2.max()))

    # overhead over whole clock periods of the cathodic phase
    if overhead:
        start, end = windows["cathodic"]
        periods = int((end - start - 2 * SETTLE) / CLOCK_PERIOD)
        if periods < 10:
            raise MeasurementError("the cathodic window is too short for the overhead")
        span = (start + SETTLE, start + SETTLE + periods * CLOCK_PERIOD)
        supply = -mean_over(time, table["i(vsupply)"], *span) - mean_over(time, table["i(vlogic)"], *span)
        stimulus = mean_over(time, load_current, *span)
        result["overhead_ua"] = (supply - stimulus) * 1e6

    # bias excursion from the DAC enable to the end of the pulse
    span = (windows["cathodic"][0] - 500e-9, windows["anodic"][1])
    inside = (time > span[0]) & (time < span[1])
    for name in ("vb", "vcas"):
        values = table[f"v(xdut.{name})"]
        reference = np.median(values[inside])
        result[f"{name}_excursion_mv"] = float(np.max(np.abs(values[inside] - reference)) * 1e3)

    # judge the bias under steering after each phase's first edge
    bias, where = bias_figures(table, vdd, windows, load_ohm)
    result.update(bias)
    for figure, found in where.items():
        print(f"{figure}: {found}")
    return result


def cathodic_figures(table, vdd, load_ohm):
    """Mean current of a lone cathodic phase, with no anodic phase after it."""
    time = table["time"]
    load_current = (table["v(e_ret)"] - table["v(load_mid)"]) / load_ohm
    windows, glitches = phase_windows(table, vdd, kinds=("cathodic",))
    if high_windows(time, table["v(xdut.lsr)"], vdd / 2):
        raise MeasurementError("the run has an anodic phase")
    start, end = windows["cathodic"]
    return {"steer_glitches": float(glitches), "cathodic_ma": mean_over(time, load_current, start, end) * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table; default pulse.txt in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V; default $SIGNOFF_VDD")
    parser.add_argument("--load-ohm", type=float, default=None, help="load in Ohm; default $SIGNOFF_RLOAD, else 1k")
    parser.add_argument("--code", type=int, default=None, help="DAC code; default $SIGNOFF_CODE, else 255")
    parser.add_argument("--short", action="store_true",
                        help="phases of 2 us, too short for the overhead, which is then left out")
    parser.add_argument("--cathodic-only", action="store_true",
                        help="a lone cathodic phase, of which only the mean current is taken")
    args = parser.parse_args()
    path = table_path(args.table, "pulse.txt")
    vdd = supply(args.vdd, "vdd")
    load = load_ohm(args.load_ohm)
    code = args.code if args.code is not None else int(float(os.environ.get("SIGNOFF_CODE", "255")))
    if not 0 < code < 256:
        raise MeasurementError(f"code {code} is outside 1 to 255")
    print(f"reading {path} for code {code} on {load:g} Ohm")
    table = read_table(path, COLUMNS)
    if args.cathodic_only:
        report(cathodic_figures(table, vdd, load))
    else:
        report(figures(table, vdd, load, code * LSB_MA, overhead=not args.short))


if __name__ == "__main__":
    main_guard(main)
