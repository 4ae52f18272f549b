"""Model bench."""

import math
import os
import re
import subprocess

import numpy as np

from analysis.waveform import MeasurementError, crossings, main_guard, read_table, report

BLOCK_DECK = "benches/model_blocks.spice"
COMPARATOR_DECK = "benches/model_comparator.spice"
WINDOW_DECK = "benches/model_window.spice"
TESTBENCH = "benches/model_tb.sv"
MODEL_SOURCES = ["model/hfcs_driver_model.sv", "rtl/drv_ctrl.sv"]
DRIVER = "circuits/hfcs_driver.spice"
RIG = "benches/driver_rig.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_BUFFER = "sky130_fd_sc_hd__buf_2"
N_REFERENCE = 1.2
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

BLOCK_FIGURES = ["vth", "full_a", "sink_slope", "n_knee", "r_high", "r_low", "r_s1", "r_s2", "r_s3", "r_s4",
                 "r_short", "c1", "c2", "c_n"]
DRIFT_FIGURES = ["drift_v", "before_last_v", "cathodic_mean_a", "n_lowest_v", "cap_swing_v", "low_decisions",
                 "comply_flags", "hold_x_pin_v", "hold_intervals"]

# Agreement window, as in the window deck and the model's testbench
WINDOW_START = 2.05e-6
WINDOW_END = 3.05e-6
MODEL_ENDS = "model_ends.txt"
MODEL_ENDS_HEADER = ["time_ns", "capacitor", "n_v", "swing_v"]
TRANSISTOR_TABLE = "window.txt"
TRANSISTOR_N = "v(xdut.n)"
TRANSISTOR_X = "v(xdut.x)"
TRANSISTOR_PLATES = {1: "v(xdut.p1)", 2: "v(xdut.p2)"}
TRANSISTOR_GATES = {1: "v(xdut.s1)", 2: "v(xdut.s2)"}

# Half-period ends
# A half-period ends at its clock edge in the model, and about 2 ns later on the transistors, where the
# switch to N opens. Both sides therefore take the half-periods that end up to END_LAG after the window's
# edges. The gates kick N for about a nanosecond before the switch opens, so N and the swing are fitted
# with a line over RAMP_SPAN before that and read on the line where the gate crosses half of VDD.
END_LAG = 10e-9
RAMP_SPAN = 10e-9
RAMP_GUARD = 3e-9


def read_figures(text, names, source):
    """The named 'name = number' lines of a log, each once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasurementError(f"{source}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{source}: {match.group(1)} is not a number ({match.group(2)})") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source}: no value for {', '.join(missing)}")
    return found


def model_parameters(blocks, vdd):
    """The model's parameter file from the block figures."""
    for name in ("full_a", "r_high", "r_low", "r_s1", "r_s2", "r_s3", "r_s4", "r_short", "c1", "c2", "c_n", "n_knee"):
        if not blocks[name] > 0:
            raise MeasurementError(f"block figure {name} = {blocks[name]} is not positive")
    if not 0 < blocks["n_trip"] < vdd:
        raise MeasurementError(f"comparator trip {blocks['n_trip']} V lies outside the supply")
    return {
        "vdd": vdd,
        "lsb": blocks["full_a"] / 255,
        "n_reference": N_REFERENCE,
        "sink_slope": blocks["sink_slope"],
        "n_knee": blocks["n_knee"],
        "r_high": blocks["r_high"],
        "r_low": blocks["r_low"],
        "r_s1": blocks["r_s1"],
        "r_s2": blocks["r_s2"],
        "r_s3": blocks["r_s3"],
        "r_s4": blocks["r_s4"],
        "r_short": blocks["r_short"],
        "c1": blocks["c1"],
        "c2": blocks["c2"],
        "c_n": blocks["c_n"],
        "n_trip": blocks["n_trip"],
    }


def agreement(model_a, transistor_a):
    """Magnitude of the model's error against the transistors, in %."""
    if not transistor_a > 0:
        raise MeasurementError(f"transistor cathodic current {transistor_a} A is not positive")
    return abs(model_a - transistor_a) / transistor_a * 100


def ramp_end(time, values, end):
    """Value at end of the line fitted to values over RAMP_SPAN, which stops RAMP_GUARD before end."""
    grid = np.linspace(end - RAMP_GUARD - RAMP_SPAN, end - RAMP_GUARD, 21)
    if grid[0] < time[0] or end > time[-1]:
        raise MeasurementError(f"the ramp before {end:.4g} s lies outside the run")
    slope, offset = np.polyfit(grid, np.interp(grid, time, values), 1)
    return float(slope * end + offset)


def in_window(time):
    """Whether a half-period ending at time closes in the agreement window, allowing for the bridge's delay."""
    return WINDOW_START + END_LAG < time <= WINDOW_END + END_LAG


def transistor_ends(table, vdd):
    """(time, capacitor, N, swing) at the end of each charging half-period in the window of the transistor run."""
    time = table["time"]
    ends = []
    for capacitor, gate in TRANSISTOR_GATES.items():
        rises = crossings(time, table[gate], 0.5 * vdd, +1)
        falls = crossings(time, table[gate], 0.5 * vdd, -1)
        swing = table[TRANSISTOR_X] - table[TRANSISTOR_PLATES[capacitor]]
        for fall in [fall for fall in falls if in_window(fall)]:
            closed = rises[rises < fall]
            if not len(closed) or fall - closed[-1] < RAMP_SPAN + RAMP_GUARD:
                raise MeasurementError(f"S{capacitor} opens at {fall:.4g} s too soon after closing")
            ends.append((float(fall), capacitor, ramp_end(time, table[TRANSISTOR_N], fall),
                         ramp_end(time, swing, fall)))
    return sorted(ends)


def read_model_ends(path):
    """(time, capacitor, N, swing) at the end of each charging half-period that the model's testbench wrote."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != MODEL_ENDS_HEADER:
        raise MeasurementError(f"{path}: the first line is not the header {' '.join(MODEL_ENDS_HEADER)}")
    ends = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            time_ns, capacitor, n, swing = (float(word) for word in words)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not four numbers ({line.strip()})") from None
        if not all(math.isfinite(value) for value in (time_ns, n, swing)) or capacitor not in (1, 2):
            raise MeasurementError(f"{path}:{number}: unusable line ({line.strip()})")
        ends.append((time_ns * 1e-9, int(capacitor), n, swing))
    return ends


def end_agreement(model_ends, transistor_ends):
    """N at the half-period ends in mV and the swing in %, model against transistors.

    Each capacitor's ends are averaged on each side, and the worse capacitor gives each figure."""
    n_mv, swing_pct = 0.0, 0.0
    for capacitor in (1, 2):
        model = [end for end in model_ends if end[1] == capacitor]
        transistor = [end for end in transistor_ends if end[1] == capacitor]
        if not model or len(model) != len(transistor):
            raise MeasurementError(f"C{capacitor}: {len(model)} half-period ends in the model against "
                                   f"{len(transistor)} on the transistors")
        model_n, model_swing = np.mean([end[2] for end in model]), np.mean([end[3] for end in model])
        transistor_n, transistor_swing = (np.mean([end[2] for end in transistor]),
                                          np.mean([end[3] for end in transistor]))
        if not transistor_swing > 0:
            raise MeasurementError(f"C{capacitor}: transistor swing {transistor_swing} V is not positive")
        n_mv = max(n_mv, abs(model_n - transistor_n) * 1e3)
        swing_pct = max(swing_pct, abs(model_swing - transistor_swing) / transistor_swing * 100)
    return n_mv, swing_pct


def mean_of(ends, column):
    """Mean of one column of half-period ends."""
    return float(np.mean([end[column] for end in ends]))


def hold_forward_mv(largest_v, intervals):
    """Forward bias of X over the lower pin in the hold, in mV; a reverse bias counts as none."""
    if not intervals >= 1:
        raise MeasurementError("the model met no hold with the low side open")
    return max(largest_v, 0.0) * 1e3


def kit_cell(path, name):
    """One subcircuit of the kit's cell netlist."""
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", name]:
                inside = True
            if inside:
                lines.append(line)
                if words[:1] == [".ends"]:
                    return "".join(lines)
    raise MeasurementError(f"{path}: no subcircuit {name}")


def run(command, folder, log_name, seconds=None):
    """Run one tool in the run folder and return its output; a failure or a time-out stops the bench."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{' '.join(command[:2])} ran over {seconds} s") from None
    text = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-8:])
        raise MeasurementError(f"{' '.join(command[:2])} failed ({result.returncode}), see {log_name}:\n{tail}")
    return text


def deck(title, environment, parts):
    """A deck on the run's models and cells, with the corner's supplies restated last."""
    lines = [f"* {title}", f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]
    lines += parts
    lines.append(f".param vdd={environment['SIGNOFF_VDD']} vddl={environment['SIGNOFF_VDDL']}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def body(path, root):
    """A deck file without its title and .end, with $ROOT filled in."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    lines = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(lines).replace("$ROOT", root)


def main():
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL", "PDK_ROOT"):
        if not environment.get(name):
            raise MeasurementError(f"{name} is not set")
    root = os.getcwd()
    folder = environment["SIGNOFF_DIR"]
    corner = environment.get("SIGNOFF_CORNER", "?")
    vdd = float(environment["SIGNOFF_VDD"])

    # Remove the tables of an earlier run, so that a run that writes none fails
    for name in (MODEL_ENDS, TRANSISTOR_TABLE):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    # Measure the blocks
    print(f"== block figures at {corner}", flush=True)
    with open(os.path.join(folder, "blocks.sp"), "w") as handle:
        handle.write(deck("model block figures", environment, [body(BLOCK_DECK, root)]))
    blocks = read_figures(run(["ngspice", "-b", "blocks.sp"], folder, "blocks.log"), BLOCK_FIGURES, "blocks.log")
    with open(os.path.join(folder, "comparator.sp"), "w") as handle:
        handle.write(deck("model comparator trip", environment, [body(COMPARATOR_DECK, root)]))
    blocks.update(read_figures(run(["ngspice", "-b", "comparator.sp"], folder, "comparator.log"), ["n_trip"],
                               "comparator.log"))
    parameters = model_parameters(blocks, vdd)
    with open(os.path.join(folder, "model.params"), "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")
    for name, value in parameters.items():
        print(f"  {name:12s} {value:.4g}")

    # Run the model
    print("== model: compiling", flush=True)
    run(["iverilog", "-g2012", "-o", "model_tb"] + [os.path.join(root, path) for path in MODEL_SOURCES + [TESTBENCH]],
        folder, "compile.log")
    results = {}
    for scenario in ("window", "biphasic", "cathodic"):
        print(f"== model: {scenario}", flush=True)
        text = run(["vvp", "-n", "model_tb", "+params=model.params", f"+scenario={scenario}"], folder,
                   f"model_{scenario}.log")
        if "ERROR" in text or "error" in text:
            raise MeasurementError(f"model_{scenario}.log: the simulator reported an error")
        names = ["parameters_read"] + (["window_cathodic_a"] if scenario == "window" else DRIFT_FIGURES)
        results[scenario] = read_figures(text, names, f"model_{scenario}.log")
        if results[scenario]["parameters_read"] != len(parameters):
            raise MeasurementError(f"model_{scenario}.log: the model read {results[scenario]['parameters_read']:.0f} "
                                   f"of {len(parameters)} parameters")

    # Run the transistors for the same window
    print(f"== transistors: short cathodic run at {corner}", flush=True)
    buffer = kit_cell(os.path.join(environment["PDK_ROOT"], KIT_CELLS), KIT_BUFFER)
    parts = [buffer, body(DRIVER, root), body(RIG, root), body(WINDOW_DECK, root)]
    with open(os.path.join(folder, "window.sp"), "w") as handle:
        handle.write(deck("model agreement window", environment, parts))
    transistor = read_figures(run(["ngspice", "-b", "window.sp"], folder, "window.log"), ["transistor_cathodic_a"],
                              "window.log")

    # Compare the half-period ends
    model_ends = [end for end in read_model_ends(os.path.join(folder, MODEL_ENDS)) if in_window(end[0])]
    table = read_table(os.path.join(folder, TRANSISTOR_TABLE),
                       [TRANSISTOR_N, TRANSISTOR_X, *TRANSISTOR_PLATES.values(), *TRANSISTOR_GATES.values()])
    window_ends = transistor_ends(table, vdd)
    n_mv, swing_pct = end_agreement(model_ends, window_ends)

    # Report
    biphasic, cathodic = results["biphasic"], results["cathodic"]
    model_a = results["window"]["window_cathodic_a"]
    transistor_a = transistor["transistor_cathodic_a"]
    report({
        "drift_mv": biphasic["drift_v"] * 1e3,
        "drift_cathodic_mv": cathodic["drift_v"] * 1e3,
        "agreement_pct": agreement(model_a, transistor_a),
        "n_agreement_mv": n_mv,
        "swing_agreement_pct": swing_pct,
        "hold_x_pin_mv": hold_forward_mv(biphasic["hold_x_pin_v"], biphasic["hold_intervals"]),
        "model_window_ma": model_a * 1e3,
        "transistor_window_ma": transistor_a * 1e3,
        "model_window_n_v": mean_of(model_ends, 2),
        "transistor_window_n_v": mean_of(window_ends, 2),
        "model_window_swing_v": mean_of(model_ends, 3),
        "transistor_window_swing_v": mean_of(window_ends, 3),
        "pulse_cathodic_ma": biphasic["cathodic_mean_a"] * 1e3,
        "pulse_n_lowest_v": biphasic["n_lowest_v"],
        "pulse_cap_swing_v": biphasic["cap_swing_v"],
        "pulse_comply_flags": biphasic["comply_flags"],
        "lsb_ua": parameters["lsb"] * 1e6,
        "r_short_ohm": parameters["r_short"],
        "c_n_pf": parameters["c_n"] * 1e12,
        "n_trip_v": parameters["n_trip"],
    })


if __name__ == "__main__":
    main_guard(main)
