"""Model bench."""

import math
import os
import re
import subprocess

from analysis.waveform import MeasurementError, main_guard, report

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

BLOCK_FIGURES = ["vth", "full_a", "sink_slope", "n_knee", "r_high", "r_low", "r_s1", "r_s2", "r_s34", "r_short",
                 "c1", "c2"]
DRIFT_FIGURES = ["drift_v", "before_last_v", "cathodic_mean_a", "n_lowest_v", "cap_swing_v", "low_decisions",
                 "comply_flags"]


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
    for name in ("full_a", "r_high", "r_low", "r_s1", "r_s2", "r_s34", "r_short", "c1", "c2", "n_knee"):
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
        "r_s3": blocks["r_s34"],
        "r_s4": blocks["r_s34"],
        "r_short": blocks["r_short"],
        "c1": blocks["c1"],
        "c2": blocks["c2"],
        "n_trip": blocks["n_trip"],
    }


def agreement(model_a, transistor_a):
    """Magnitude of the model's error against the transistors, in %."""
    if not transistor_a > 0:
        raise MeasurementError(f"transistor cathodic current {transistor_a} A is not positive")
    return abs(model_a - transistor_a) / transistor_a * 100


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

    # Report
    biphasic, cathodic = results["biphasic"], results["cathodic"]
    model_a = results["window"]["window_cathodic_a"]
    transistor_a = transistor["transistor_cathodic_a"]
    report({
        "drift_mv": biphasic["drift_v"] * 1e3,
        "drift_cathodic_mv": cathodic["drift_v"] * 1e3,
        "agreement_pct": agreement(model_a, transistor_a),
        "model_window_ma": model_a * 1e3,
        "transistor_window_ma": transistor_a * 1e3,
        "pulse_cathodic_ma": biphasic["cathodic_mean_a"] * 1e3,
        "pulse_n_lowest_v": biphasic["n_lowest_v"],
        "pulse_cap_swing_v": biphasic["cap_swing_v"],
        "pulse_comply_flags": biphasic["comply_flags"],
        "lsb_ua": parameters["lsb"] * 1e6,
        "r_short_ohm": parameters["r_short"],
        "n_trip_v": parameters["n_trip"],
    })


if __name__ == "__main__":
    main_guard(main)
