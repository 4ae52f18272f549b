"""Datasheet table of the sign-off rows."""

import argparse
import csv
import json
import math
import os
import re
import shlex
import sys
import tomllib

# Simulation level of each bench's figures
# The driver configuration swaps the drawn bridge and sink for their extracted netlists wherever a deck
# instantiates them: the phase_gen deck, which loads the gates with the bridge and the sink, runs on both, the
# nonoverlap_mismatch deck on the bridge, and the dnl deck on the sink.
BOTH = "extracted bridge and sink"
BRIDGE = "extracted bridge"
SINK = "extracted sink"
LEVELS = {
    "pulse": BOTH,
    "short_pulse": BOTH,
    "overhead": BOTH,
    "test_open": BOTH,
    "test_nominal": BOTH,
    "clock_loss": BOTH,
    "vddl_loss": BOTH,
    "powerup": BOTH,
    "powerup_pulse": BOTH,
    "preset_abort": BOTH,
    "phase_gen": BOTH,
    "nonoverlap_mismatch": BRIDGE,
    "hfcs_bridge": BRIDGE,
    "bridge_switches": BRIDGE,
    "dnl": SINK,
    "sink_compliance": SINK,
    "comply_comp": "schematic",
    "level_shift": "schematic",
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed controller",
}
GOAL_LEVEL = "sum of rows"
STATUSES = {"pass": "met", "fail": "missed"}
HEADER = ["Row", "What", "Limit", "Unit"]
TRAILER = ["Level", "Status"]
WIDTHS = [14, 34, 10, 6, 12, 12, 12, 10, 8]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATISTIC = re.compile(r"^(?P<where>[^,]+), (?P<statistic>\w+) of (?P<count>\d+) samples$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>[\w.+-]+), (?P<status>[^:]+):")


class TableError(Exception):
    pass


def number(value):
    """Four significant figures, and integers as integers."""
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if abs(value) >= 1e4:
        return f"{round(value, 3 - int(math.floor(math.log10(abs(value))))):.0f}"
    return f"{value:.4g}"


def rest_text(words):
    """Words with reST's inline markup characters escaped."""
    words = re.sub(r"([\\`*|])", r"\\\1", words)
    return re.sub(r"_(?=\W|$)", r"\\_", words)


def limit_text(entry):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "no limit"


def at_text(changes):
    words = []
    for name, value in changes:
        if name == "vdd":
            words.append(f"{value} V")
        elif name == "temp":
            words.append(f"{value} C")
        elif name.startswith("vdd"):
            words.append(f"{name.upper()} {value} V")
        else:
            words.append(f"{name} {value}")
    return ", ".join(words)


# Read the configuration
def read_toml(root, path, seen):
    if path in seen:
        raise TableError(f"{path} is included twice")
    seen.add(path)
    full = os.path.join(root, path)
    try:
        with open(full, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{full}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{full}: {error}") from None
    includes = data.get("include", [])
    entries = {"corner": [], "spec": [], "goal": []}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, found in read_toml(root, include, seen).items():
            entries[key] += found
    for key in entries:
        entries[key] += data.get(key, [])
    return entries


def read_config(root, name):
    path = os.path.join("signoff", f"{name}.toml")
    config = read_toml(root, path, set())
    print(f"{path}: {len(config['spec'])} rows, {len(config['goal'])} goals, "
          f"corners {', '.join(corner['name'] for corner in config['corner'])}")
    if not config["corner"]:
        raise TableError(f"{path} names no [[corner]]")
    for row in config["spec"]:
        bench, dot, _ = row.get("figure", "").partition(".")
        if not dot:
            raise TableError(f"row {row.get('name')}: figure {row.get('figure')!r} is not BENCH.NAME")
        if bench not in LEVELS:
            raise TableError(f"row {row['name']}: bench {bench} has no level in LEVELS of analysis/datasheet_table.py")
    return config


def row_corners(row, corners):
    names = [corner["name"] for corner in corners]
    if row.get("corners"):
        return row["corners"]
    if row.get("samples"):
        typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        return typical[:1] or names[:1]
    return names


# Read a run folder
def parse_where(where, corners):
    """(corner, conditions, sample, statistic) from values.csv's where, such as 'ss_cold vdd=2.7 sample 3'."""
    statistic = ""
    found = STATISTIC.match(where)
    if found:
        where, statistic = found["where"], f"{found['statistic']} of {found['count']} samples"
    words = where.split()
    if not words or words[0] not in corners:
        raise ValueError(f"where {where!r} names no corner of the configuration")
    changes, sample, index = [], None, 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
            continue
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"where {where!r}: {word!r} is neither NAME=VALUE nor 'sample N'")
        changes.append((name, value))
        index += 1
    return words[0], tuple(changes), sample, statistic


def read_values(folder, corners):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        for line, fields in enumerate(csv.reader(handle), 1):
            if line == 1:
                if fields != VALUES_HEADER:
                    raise TableError(f"{path}: line 1 is {fields}, not the header {','.join(VALUES_HEADER)}")
                continue
            try:
                if len(fields) != len(VALUES_HEADER):
                    raise ValueError(f"{len(fields)} fields, not {len(VALUES_HEADER)}")
                name, where, text = fields[:3]
                value = float(text)
                if not math.isfinite(value):
                    raise ValueError(f"value {text!r} is not finite")
                corner, changes, sample, statistic = parse_where(where, corners)
            except ValueError as error:
                raise TableError(f"{path}: line {line}: {error}") from None
            values.setdefault(name, []).append((corner, changes, sample, statistic, value))
    print(f"{path}: {sum(map(len, values.values()))} values of {len(values)} rows")
    return values


def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    try:
        with open(path) as handle:
            report = json.load(handle)
        checks = report["checks"]
        name = report["name"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a sign-off report ({error})") from None
    print(f"{path}: {name}, verdict {report.get('verdict')}")
    return report, checks


# Format the cells
def corner_cell(found):
    """One corner's values, grouped by conditions: a value, or least to greatest over samples."""
    groups = {}
    for _, changes, sample, statistic, value in found:
        groups.setdefault((changes, statistic), []).append((sample, value))
    parts = []
    for (changes, statistic), points in groups.items():
        numbers = [value for _, value in points]
        notes = [statistic] if statistic else []
        if len(numbers) == 1:
            text = number(numbers[0])
        else:
            sampled = all(sample is not None for sample, _ in points)
            text = f"{number(min(numbers))} to {number(max(numbers))}"
            notes.insert(0, f"{len(numbers)} {'samples' if sampled else 'values'}")
        if changes:
            notes.append(at_text(changes))
        parts.append(text + (f" ({', '.join(notes)})" if notes else ""))
    return "; ".join(parts)


def corner_cells(found, scheduled, names):
    cells = []
    for name in names:
        here = [value for value in found if value[0] == name]
        if here:
            cells.append(corner_cell(here))
        elif name not in scheduled:
            cells.append(r"\-")
        else:
            cells.append("no value" if found else "")
    return cells


def spec_status(row, item, found, stretch_notes, older_run, label):
    if row.get("stretch"):
        status = stretch_notes.get(row["name"])
        if status is None and not found:
            return absent(row["name"], older_run, label, "stretch (not run)")
        word = "not run" if status is None or status.startswith("not measured") else status.split()[0]
        return f"stretch ({word})"
    if item is None:
        if not found:
            return absent(row["name"], older_run, label, "not run")
        print(f"{label}: row {row['name']} has values but no item in report.json")
        return "not run"
    return item_status(row["name"], [item], bool(found), label)


def item_status(name, items, measured, label):
    statuses = {item.get("status") for item in items}
    if unknown := statuses - {"pass", "fail", "error"}:
        raise TableError(f"{label}: {name} has the status {', '.join(map(str, unknown))} in report.json")
    if not measured:
        if statuses == {"pass"}:
            raise TableError(f"{label}: report.json passes {name}, but the run has no value for it")
        return "not run"
    if "error" in statuses:
        return "error"
    return STATUSES["fail" if "fail" in statuses else "pass"]


def absent(name, older_run, label, status):
    if not older_run:
        raise TableError(f"{label}: {name} has no value in values.csv and no item in report.json; "
                         "if the run predates it, give --older-run")
    print(f"{label}: {name} is not in this run, which predates it")
    return status


# Build the tables
def spec_lines(row, found, corner_names, corners, status):
    bench = row["figure"].split(".")[0]
    return [f"``{row['name']}``", rest_text(row.get("about", "")), limit_text(row), rest_text(row.get("unit", "")),
            *corner_cells(found, row_corners(row, corners), corner_names), LEVELS[bench], status]


def goal_lines(goal, config, report, checks, older_run, label):
    name = goal["figure"]
    formula = goal.get("value", name)
    referred = [row for row in config["spec"] if re.search(rf"\bspec\.{re.escape(row['name'])}\b", formula)]
    units = {row.get("unit", "") for row in referred}
    corners = {corner for row in referred for corner in row_corners(row, config["corner"])}
    value = report.get("figures", {}).get(name)
    items = [item for item in checks.get("goals", {}).get("items", [])
             if item.get("name") in (name, f"{name}/min", f"{name}/max")]
    if not items and value is None:
        status = absent(name, older_run, label, "not run")
    elif "min" not in goal and "max" not in goal:
        status = "no limit"
    elif not items:
        print(f"{label}: goal {name} has a value but no item in report.json")
        status = "not run"
    else:
        status = item_status(name, items, value is not None, label)
    names = [corner["name"] for corner in config["corner"]]
    cells = [r"\-"] * len(names)
    # Put a goal in a corner's column only when all its rows run at that one corner,
    # since it combines their worst figures.
    if value is not None:
        single = len(corners) == 1 and next(iter(corners)) in names
        where = names.index(next(iter(corners))) if single else 0
        cells[where] = number(value) + ("" if single else " (worst of its rows)")
    else:
        cells = ["" if not corners or corner in corners else r"\-" for corner in names]
    what = rest_text(re.sub(r"\bspec\.", "", formula))
    return [f"``{name}``", what, limit_text(goal), rest_text(units.pop() if len(units) == 1 else ""), *cells,
            GOAL_LEVEL, status]


def table(folder, root, older_run):
    label = os.path.basename(os.path.normpath(folder))
    print(f"== {folder}")
    report, checks = read_report(folder)
    config = read_config(root, report["name"])
    corners = config["corner"]
    names = [corner["name"] for corner in corners]
    values = read_values(folder, names)
    rows = {row["name"] for row in config["spec"]}
    if extra := sorted(set(values) - rows):
        print(f"{label}: values.csv has rows that the configuration lacks, left out: {', '.join(extra)}")
    spec = checks.get("spec", {})
    items = {item["name"]: item for item in spec.get("items", [])}
    stretch_notes = {found["name"]: found["status"] for note in spec.get("notes", [])
                     if (found := STRETCH_NOTE.match(note))}
    lines = []
    for row in config["spec"]:
        found = values.get(row["name"], [])
        status = spec_status(row, items.get(row["name"]), found, stretch_notes, older_run, label)
        lines.append(spec_lines(row, found, names, corners, status))
    for goal in config["goal"]:
        lines.append(goal_lines(goal, config, report, checks, older_run, label))
    counts = {}
    for line in lines:
        counts[line[-1]] = counts.get(line[-1], 0) + 1
    print(f"{label}: {len(lines)} rows, " + ", ".join(f"{count} {status}" for status, count in counts.items()))
    return report["name"], [*HEADER, *names, *TRAILER], lines


def list_table(title, header, lines):
    text = [title.capitalize(), "~" * len(title), "", ".. list-table::", "   :header-rows: 1"]
    if len(header) == len(WIDTHS):
        text.append(f"   :widths: {' '.join(map(str, WIDTHS))}")
    text.append("")
    for line in [header, *lines]:
        if len(line) != len(header):
            raise TableError(f"table {title}: a row has {len(line)} cells, not {len(header)}")
        for index, cell in enumerate(line):
            text.append(f"   {'* -' if index == 0 else '  -'}{' ' + cell if cell else ''}")
    return text + [""]


def shown(path):
    relative = os.path.relpath(path)
    return path if relative.startswith("..") else relative


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True,
                        help="the run's name in the document, such as 'CI run of commit abc1234'")
    parser.add_argument("--root", default=".", help="folder that holds signoff/NAME.toml")
    parser.add_argument("--older-run", action="store_true",
                        help="show rows and goals that the run has neither a value nor an item for as not run")
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER",
                        help="sign-off run folder, such as build/signoff/driver")
    parser.add_argument("out", help="reStructuredText file to write")
    args = parser.parse_args()

    # Read every run before writing anything
    tables = [table(folder, args.root, args.older_run) for folder in args.folders]
    folders = ", ".join(shown(folder) for folder in args.folders)
    command = shlex.join(["build/venv/bin/python", "-m", "analysis.datasheet_table", "--run", args.run,
                          *["--older-run"] * args.older_run, *map(shown, args.folders), shown(args.out)])
    text = [f".. Generated by analysis/datasheet_table.py from {args.run} ({folders}); do not edit by hand.",
            f"   Command: {command}",
            "",
            f"Figures and statuses from {rest_text(args.run)}, as signoff reported them. "
            r"A corner with mismatch gives least to greatest over its samples, a figure at other conditions "
            r"names them in brackets, and \- marks a corner at which the row is not run.",
            ""]
    for name, header, lines in tables:
        text += list_table(name, header, lines)

    # Write the file
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(text))
    print(f"wrote {args.out}: {sum(len(lines) for _, _, lines in tables)} rows in {len(tables)} tables")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
