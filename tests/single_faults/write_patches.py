"""Write the stuck-switch and stuck-signal patches of the single-fault analysis.

Each patch holds one gate net of the bridge, or the sink's steering, at a supply in the driver's top level,
where the bridge's gates arrive from phase_gen, so that the drawn bridge and sink stay as extracted. Run from
the project's root: python3 tests/single_faults/write_patches.py
"""

import difflib
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
DRIVER = "circuits/hfcs_driver.spice"

# Switch: its gate nets in the bridge's instance line, each with its level when closed.
# PMOS gates close at VSS, NMOS gates at VDD; a transmission gate has one of each.
SWITCHES = {
    "hs_stim": {"hss_b": "VSS"},
    "hs_ret": {"hsr_b": "VSS"},
    "ls_stim": {"lss": "VDD", "lss_b": "VSS"},
    "ls_ret": {"lsr": "VDD", "lsr_b": "VSS"},
    "sl": {"slg": "VDD", "slg_b": "VSS"},
    "s1": {"s1": "VDD", "s1_b": "VSS"},
    "s2": {"s2": "VDD", "s2_b": "VSS"},
    "s3": {"s3": "VDD", "s3_b": "VSS"},
    "s4": {"s4": "VDD", "s4_b": "VSS"},
    "rp": {"rp_b": "VSS"},
}
OPEN = {"VDD": "VSS", "VSS": "VDD"}


def instance_lines(lines, name):
    """Indices of an instance's line and its continuation lines."""
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return range(start, end)


def substitute(lines, name, nets):
    """The netlist with the given nets of one instance replaced."""
    changed = list(lines)
    for index in instance_lines(lines, name):
        words = changed[index].rstrip("\n").split(" ")
        changed[index] = " ".join(nets.get(word, word) for word in words) + "\n"
    if changed == lines:
        raise SystemExit(f"error: no net of {sorted(nets)} on {name}")
    return changed


def write(case, text, lines, changed):
    header = (f"Deliberate fault for the single-fault safety analysis: {text}.\n"
              f"Written by tests/single_faults/write_patches.py; make single-faults applies it to a copy.\n\n")
    diff = difflib.unified_diff(lines, changed, f"a/{DRIVER}", f"b/{DRIVER}")
    (ROOT / "tests" / "single_faults" / f"{case}.patch").write_text(header + "".join(diff))


def main():
    lines = (ROOT / DRIVER).read_text().splitlines(keepends=True)
    for switch, closed in SWITCHES.items():
        label = switch.upper()
        write(f"{switch}_closed", f"{label} stuck closed, its gate held at its closing level",
              lines, substitute(lines, "xbridge", closed))
        write(f"{switch}_open", f"{label} stuck open, its gate held at its opening level",
              lines, substitute(lines, "xbridge", {net: OPEN[level] for net, level in closed.items()}))
    write("sink_on_n", "the sink stuck steering into N, its STEER input held at VDD",
          lines, substitute(lines, "xdac", {"steer": "VDD"}))


if __name__ == "__main__":
    main()
