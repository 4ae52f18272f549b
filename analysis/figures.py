"""Datasheet plots from a sign-off run."""

import argparse
import csv
import io
import math
import os
import re

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from analysis.pulse import LSB_MA
from analysis.waveform import MeasurementError, main_guard, read_table, spice_number

COLUMNS = ["v(e_ret)", "v(load_mid)", "v(xdut.x)", "v(xdut.p1)", "v(xdut.p2)", "v(xdut.n)"]
SETTING_MA = 255 * LSB_MA
FLATNESS_PCT = 10
DNL_LIMIT_LSB = 0.5
CORNERS = ["tt", "ss_cold", "ff_hot"]
EDGE_BEFORE = 40e-9
EDGE_AFTER = 160e-9
SIZE_INCH = (6.4, 4.0)
DPI = 100
GENERATOR = "geopulsedriver analysis/figures.py"
WHERE = re.compile(r"^(?P<corner>[a-z0-9_.=]+?)(?:[ _]sample[ _](?P<sample>\d+))?$")


def project_path(folder):
    """folder relative to the clone that holds it, so that no machine's path lands in a figure."""
    folder = os.path.abspath(folder)
    parent = folder
    while os.path.dirname(parent) != parent:
        parent = os.path.dirname(parent)
        if os.path.exists(os.path.join(parent, ".git")):
            return os.path.relpath(folder, parent)
    return os.path.basename(folder)


def load_ohm(deck):
    if not os.path.exists(deck):
        print(f"no {os.path.basename(deck)} beside the table, taking a 1 kOhm load")
        return 1000.0
    with open(deck) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for word in line.split()[1:]:
                    name, _, value = word.partition("=")
                    if name.lower() == "rload":
                        return spice_number(value)
    print(f"no rload parameter in {os.path.basename(deck)}, taking a 1 kOhm load")
    return 1000.0


def read_pulse(run, corner):
    folder = os.path.join(run, "spec", "pulse", corner)
    table = read_table(os.path.join(folder, "pulse.txt"), COLUMNS)
    ohm = load_ohm(os.path.join(folder, "run.sp"))
    if not ohm > 0:
        raise MeasurementError(f"load of {ohm:g} Ohm is not positive")
    # Count current from E_RET through the load into E_STIM as positive: the sink draws it in the cathodic phase.
    table["load_ma"] = (table["v(e_ret)"] - table["v(load_mid)"]) / ohm * 1e3
    table["ohm"] = ohm
    return table


def first_edge(table):
    """Time at which the load current first rises above half of full scale."""
    above = np.nonzero(table["load_ma"] > SETTING_MA / 2)[0]
    if not len(above) or above[0] == 0:
        raise MeasurementError("the load current never rises above half of full scale from rest")
    index = above[0]
    time, current = table["time"], table["load_ma"]
    share = (SETTING_MA / 2 - current[index - 1]) / (current[index] - current[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def read_dnl(path):
    """DNL at the carry by corner: (sample or None for the run without mismatch, value) pairs."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise MeasurementError(f"{path}: the first line is not the header row,where,value,...")
    width = len(rows[0])
    points = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != width:
            raise MeasurementError(f"{path}: line {number} has {len(row)} fields, not {width}")
        if row[0] != "dnl_carry":
            continue
        match = WHERE.match(row[1])
        try:
            value = float(row[2])
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number} is not a corner and a number: {','.join(row)}")
        sample = int(match["sample"]) if match["sample"] else None
        points.setdefault(match["corner"], []).append((sample, value))
    for corner in CORNERS:
        if corner not in points:
            raise MeasurementError(f"{path}: no dnl_carry rows for {corner}")
    return points


def footnote(figure, text):
    figure.text(0.01, 0.012, text, fontsize=7, color="0.4", ha="left", va="bottom")


def plot_pulse(table, source):
    time = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCH, dpi=DPI)
    top.plot(time, table["load_ma"], color="tab:blue", linewidth=0.8)
    top.axhline(0, color="0.6", linewidth=0.5)
    top.set_ylabel("load current (mA)\n+ = E_RET to E_STIM", fontsize=8)
    top.set_title(f"Full-scale biphasic pulse at tt, {table['ohm'] / 1e3:g} kOhm load", fontsize=10)

    # label each phase on the empty side of zero, at the middle of its span beyond half scale
    for name, inside, level in (("cathodic", table["load_ma"] > SETTING_MA / 2, -SETTING_MA / 2),
                                ("anodic", table["load_ma"] < -SETTING_MA / 2, SETTING_MA / 2)):
        if np.any(inside):
            middle = (time[inside][0] + time[inside][-1]) / 2
            top.text(middle, level, name, ha="center", va="center", fontsize=8)

    first = table["v(xdut.x)"] - table["v(xdut.p1)"]
    second = table["v(xdut.x)"] - table["v(xdut.p2)"]
    bottom.plot(time, first, color="tab:orange", linewidth=0.5, label="C1: X - P1")
    bottom.plot(time, second, color="tab:green", linewidth=0.5, label="C2: X - P2")
    peak = max(first.max(), second.max())
    bottom.axhline(peak, color="0.3", linestyle="--", linewidth=0.6)
    bottom.text(time[0] + 0.2, peak, f"peak {peak:.3f} V", fontsize=7, color="0.3", ha="left", va="bottom")
    bottom.set_ylim(min(first.min(), second.min(), 0) - 0.03, peak * 1.35)
    bottom.set_ylabel("capacitor voltage (V)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.legend(loc="upper right", fontsize=7, frameon=False, ncol=2)
    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(color="0.9", linewidth=0.5)
    bottom.set_xlim(time[0], time[-1])
    footnote(figure, f"sign-off run {source}, spec/pulse/tt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def plot_first_edge(table, edge, source):
    time = table["time"]
    inside = (time > edge - EDGE_BEFORE) & (time < edge + EDGE_AFTER)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"only {np.count_nonzero(inside)} samples around the first edge")
    nanoseconds = time[inside] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCH, dpi=DPI)
    band = SETTING_MA * FLATNESS_PCT / 100
    top.axhspan(SETTING_MA - band, SETTING_MA + band, color="tab:blue", alpha=0.12, linewidth=0,
                label=f"setting ±{FLATNESS_PCT}% (load flatness)")
    top.axhline(SETTING_MA, color="tab:blue", linestyle="--", linewidth=0.7)
    top.plot(nanoseconds, table["load_ma"][inside], color="tab:blue", linewidth=1.0, label="load current")
    top.set_ylabel("load current (mA)\n+ = E_RET to E_STIM", fontsize=8)
    top.set_title(f"First chopping edges of the cathodic phase at tt, setting {SETTING_MA:.3f} mA", fontsize=10)
    top.legend(loc="lower right", fontsize=7, frameon=False)

    bottom.plot(nanoseconds, table["v(xdut.x)"][inside], color="tab:red", linewidth=1.0, label="X")
    bottom.plot(nanoseconds, table["v(xdut.n)"][inside], color="tab:purple", linewidth=1.0, label="N")
    bottom.set_ylabel("node voltage (V)", fontsize=8)
    bottom.set_xlabel("time (ns)", fontsize=8)
    bottom.legend(loc="upper left", fontsize=7, frameon=False, ncol=2)
    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(color="0.9", linewidth=0.5)
    bottom.set_xlim(nanoseconds[0], nanoseconds[-1])
    footnote(figure, f"sign-off run {source}, spec/pulse/tt; the flatness row skips 10 ns around each edge")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def plot_dnl(points, source):
    corners = CORNERS + sorted(set(points) - set(CORNERS))
    figure, axes = plt.subplots(figsize=SIZE_INCH, dpi=DPI)
    for limit in (-DNL_LIMIT_LSB, DNL_LIMIT_LSB):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    axes.text(len(corners) - 0.55, DNL_LIMIT_LSB, f"limit ±{DNL_LIMIT_LSB:g} LSB", color="tab:red", fontsize=7,
              ha="right", va="bottom")
    axes.axhline(0, color="0.6", linewidth=0.5)
    labelled = set()
    for position, corner in enumerate(corners):
        samples = sorted((sample, value) for sample, value in points[corner] if sample is not None)
        nominal = [value for sample, value in points[corner] if sample is None]
        # Spread the samples by their number, so one sample sits at the same offset in every corner.
        if samples:
            numbers = np.array([sample for sample, _ in samples], dtype=float)
            span = max(numbers.max() - numbers.min(), 1)
            offsets = (numbers - numbers.min()) / span * 0.5 - 0.25
            label = None if "mismatch" in labelled else "mismatch sample"
            labelled.add("mismatch")
            axes.plot(position + offsets, [value for _, value in samples], "o", color="tab:blue", markersize=3,
                      label=label)
        if nominal:
            label = None if "nominal" in labelled else "no mismatch"
            labelled.add("nominal")
            axes.plot([position] * len(nominal), nominal, "D", color="black", markersize=5, label=label)
        worst = max(abs(value) for _, value in points[corner])
        axes.text(position, -DNL_LIMIT_LSB * 0.9, f"{len(points[corner])} runs\nworst |DNL| {worst:.2f}",
                  ha="center", va="bottom", fontsize=7, color="0.3")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylim(-DNL_LIMIT_LSB * 1.3, DNL_LIMIT_LSB * 1.3)
    axes.set_ylabel("DNL at code 127 to 128 (LSB)", fontsize=8)
    axes.set_title("DNL at the 127 to 128 carry under mismatch", fontsize=10)
    axes.tick_params(labelsize=7)
    axes.grid(axis="y", color="0.9", linewidth=0.5)
    axes.legend(loc="upper left", fontsize=7, frameon=False)
    footnote(figure, f"sign-off run {source}, spec/values.csv rows dnl_carry")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def render(figure, source):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": GENERATOR, "Source": source})
    plt.close(figure)
    return buffer.getvalue()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/driver")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args()
    source = project_path(args.run)
    images = {}

    print("== pulse at tt")
    table = read_pulse(args.run, "tt")
    peak = max(np.max(table["v(xdut.x)"] - table["v(xdut.p1)"]), np.max(table["v(xdut.x)"] - table["v(xdut.p2)"]))
    print(f"{table['ohm']:g} Ohm load, load current {table['load_ma'].min():.3f} to {table['load_ma'].max():.3f} mA,"
          f" capacitor peak {peak:.3f} V")
    images["pulse_tt.png"] = render(plot_pulse(table, source), f"{source}/spec/pulse/tt/pulse.txt")

    print("== first edge at tt")
    edge = first_edge(table)
    print(f"first rise through half scale at {edge * 1e6:.4f} us")
    images["first_edge_tt.png"] = render(plot_first_edge(table, edge, source), f"{source}/spec/pulse/tt/pulse.txt")

    print("== DNL at the carry")
    points = read_dnl(os.path.join(args.run, "spec", "values.csv"))
    print(", ".join(f"{corner}: {len(values)} runs" for corner, values in sorted(points.items())))
    images["dnl_carry.png"] = render(plot_dnl(points, source), f"{source}/spec/values.csv")

    # write only once every plot is drawn, through temporary names, so a failure leaves no partial set
    os.makedirs(args.out, exist_ok=True)
    for name, data in images.items():
        with open(os.path.join(args.out, name + ".part"), "wb") as handle:
            handle.write(data)
    for name, data in images.items():
        os.replace(os.path.join(args.out, name + ".part"), os.path.join(args.out, name))
        print(f"wrote {os.path.join(args.out, name)} ({len(data) / 1024:.0f} kB)")


if __name__ == "__main__":
    main_guard(main)
