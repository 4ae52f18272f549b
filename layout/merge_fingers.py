# Finger merge for the extracted bridge
"""Merge the parallel fingers and capacitor units of Magic's extracted bridge.

Magic writes each transistor finger and each MIM unit as its own instance, which made the whole-driver
decks about twice as slow. Fingers with the same model, size and nets become one kit instance with
m = mult = N and the mean junction area and perimeter of a finger, and a unit whose two plates are the
same net, or a transistor with all four terminals on one net (a dummy), is dropped. Wiring capacitors
are kept as they are. Given the schematic, each merged instance takes the name and the drain side of
the schematic device it stands for, so that a bench can probe a switch's channel current on the
extracted bridge as on the schematic. Subcircuits of the schematic's own file are flattened as Magic
flattens them, their devices named INSTANCE_DEVICE and their inner nets INSTANCE_NET.
"""

import argparse
import ast
import re
import sys
from collections import OrderedDict

MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def parameters(words):
    values = OrderedDict()
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{word!r} is not a name=value parameter")
        values[name.lower()] = value
    return values


def number(text):
    """A SPICE number, with its scale suffix if it has one (Magic writes ps=1.2348k)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise NetlistError(f"{text!r} is not a plain number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def subcircuits(lines):
    """Ports, default parameters and element lines of each subcircuit in a hand-written file."""
    found = OrderedDict()
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = parameters([word for word in words[2:] if "=" in word])
            current = found.setdefault(words[1].lower(), {"ports": ports, "defaults": defaults, "lines": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return found


def resolve(value, scope):
    """A parameter value: a number, or {expression} of numbers and the enclosing instance's parameters."""
    if not (value.startswith("{") and value.endswith("}")):
        return value
    try:
        tree = ast.parse(value[1:-1].strip().lower(), mode="eval")
    except SyntaxError:
        raise NetlistError(f"{value!r} is not an expression") from None
    return f"{evaluate(tree.body, scope):.12g}"


def evaluate(node, scope):
    """Arithmetic of a parameter expression: numbers, names, + - * / and parentheses."""
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in scope:
            raise NetlistError(f"parameter {node.id!r} is not set")
        return number(scope[node.id])
    if isinstance(node, ast.BinOp) and type(node.op) in operators:
        return operators[type(node.op)](evaluate(node.left, scope), evaluate(node.right, scope))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -evaluate(node.operand, scope)
    raise NetlistError("a parameter expression may hold only numbers, names and + - * /")


def schematic_devices(lines, top=None):
    """Name, model, nets, width and length of each kit device of a hand-written subcircuit, flattened."""
    circuits = subcircuits(lines)
    if not circuits:
        return []
    top = top.lower() if top and top.lower() in circuits else next(reversed(circuits))
    devices = []

    def expand(name, prefix, nets, scope):
        circuit = circuits[name]
        for words in circuit["lines"]:
            if not words[0].lower().startswith("x"):
                continue
            local = [nets.get(word.lower(), prefix + word) for word in words[1:]]
            model_index = next((i for i, word in enumerate(words) if word in MOS + (CAPACITOR,)), None)
            if model_index is not None:
                values = {key: resolve(value, scope) for key, value in parameters(words[model_index + 1:]).items()}
                devices.append({"name": prefix + words[0], "model": words[model_index],
                                "nets": local[:model_index - 1], "w": number(values["w"]), "l": number(values["l"]),
                                "m": int(number(values.get("m", "1")))})
                continue
            plain = [word for word in words[1:] if "=" not in word]
            child = plain[-1].lower() if plain else ""
            if child not in circuits:
                continue
            inner = dict(circuits[child]["defaults"])
            inner.update({key: resolve(value, scope) for key, value in parameters([w for w in words[1:] if "=" in w]).items()})
            ports = circuits[child]["ports"]
            if len(ports) != len(plain) - 1:
                raise NetlistError(f"{words[0]} gives {len(plain) - 1} nets to {child} of {len(ports)} ports")
            mapped = {port.lower(): local[index] for index, port in enumerate(ports)}
            expand(child, prefix + words[0] + "_", mapped, inner)

    ports = circuits[top]["ports"]
    expand(top, "", {port.lower(): port for port in ports}, dict(circuits[top]["defaults"]))
    return devices


def schematic_match(devices, model, nets, width, length, count):
    """The one schematic device that a merged group stands for."""
    found = []
    for device in devices:
        if device["model"] != model or device["w"] != number(width) or device["l"] != number(length):
            continue
        # Compare nets without case, as SPICE does: Magic writes some in lower case
        ours = [net.lower() for net in nets]
        theirs = [net.lower() for net in device["nets"]]
        if model == CAPACITOR:
            same = theirs == ours
        else:
            drain, gate, source, body = theirs
            same = (gate, body) == (ours[1], ours[3]) and {drain, source} == {ours[0], ours[2]}
        if same and device["m"] == count:
            found.append(device)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} schematic devices match {model} on {' '.join(nets)} with m={count}")
    return found[0]


def merge(lines, schematic=None, smallest=0.0):
    """The merged netlist's lines, and how many instances went in and came out.

    Wiring capacitors under smallest (in F) are dropped.
    """
    header, groups, others, footer = [], OrderedDict(), [], []
    inside = False
    top = None
    read = 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            (others if inside else header).append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError("a second .subckt inside the first")
            inside = True
            top = words[1] if len(words) > 1 else None
            header.append(line)
            continue
        if keyword == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = False
            footer.append(line)
            continue
        if not inside:
            raise NetlistError(f"a line outside the subcircuit: {line.strip()}")
        if keyword.startswith("x"):
            model_index = next((i for i, word in enumerate(words) if word in MOS + (CAPACITOR,)), None)
            if model_index is None:
                if any(word.startswith(RESISTOR) for word in words[1:]):
                    read += 1
                    others.append(line)
                    continue
                raise NetlistError(f"unknown device: {line.strip()}")
            read += 1
            model = words[model_index]
            nets = words[1:model_index]
            values = parameters(words[model_index + 1:])
            if model == CAPACITOR:
                if len(nets) != 2:
                    raise NetlistError(f"a capacitor with {len(nets)} nets: {line.strip()}")
                if nets[0] == nets[1]:
                    continue
                key = (model, tuple(nets), values["w"], values["l"])
                groups.setdefault(key, []).append({})
                continue
            if len(nets) != 4:
                raise NetlistError(f"a transistor with {len(nets)} nets: {line.strip()}")
            drain, gate, source, body = nets
            if drain == gate == source == body:
                continue
            junction = {name: number(values[name]) for name in JUNCTIONS}

            # Put the lower-named diffusion first, swapping its junctions with it, since the device is symmetric.
            if source < drain:
                drain, source = source, drain
                junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
            key = (model, (drain, gate, source, body), values["w"], values["l"])
            groups.setdefault(key, []).append(junction)
            continue
        if keyword.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"a capacitor without a value: {line.strip()}")
            if number(words[3]) >= smallest:
                others.append(line)
            continue
        raise NetlistError(f"unknown element: {line.strip()}")
    if inside or not footer:
        raise NetlistError("the subcircuit is not closed")

    body = []
    devices = schematic_devices(schematic, top) if schematic is not None else None
    for index, ((model, nets, width, length), fingers) in enumerate(groups.items()):
        count = len(fingers)
        name = f"X{index}"
        if model != CAPACITOR:
            junction = {key: sum(f[key] for f in fingers) / count for key in JUNCTIONS}
        if devices is not None:
            device = schematic_match(devices, model, nets, width, length, count)
            name = device["name"]

            # Turn the device to the schematic's drain, with its junctions
            if model != CAPACITOR and device["nets"][0].lower() != nets[0].lower():
                nets = (nets[2], nets[1], nets[0], nets[3])
                junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        text = f"{name} {' '.join(nets)} {model} w={width} l={length}"
        if model != CAPACITOR:
            text += "".join(f" {key}={junction[key]:.6g}" for key in JUNCTIONS)
        body.append(f"{text} m={count} mult={count}\n")
    kept = sum(1 for line in others if line.split()[0].lower().startswith("x"))
    return header + body + others + footer, read, len(groups) + kept


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    parser.add_argument("--schematic", help="hand-written netlist whose device names the merged instances take")
    parser.add_argument("--smallest", type=float, default=0.0, help="drop wiring capacitors under this value, in F")
    args = parser.parse_args()
    print(f"merging the fingers of {args.source}")
    try:
        schematic = None
        if args.schematic:
            with open(args.schematic) as handle:
                schematic = handle.readlines()
        with open(args.source) as handle:
            source = handle.readlines()
        lines, read, written = merge(source, schematic, args.smallest)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    with open(args.target, "w") as handle:
        handle.write(f"* merged from {args.source} by layout/merge_fingers.py\n")
        handle.writelines(lines)
    kept = sum(1 for line in lines if line[:1].lower() == "c")
    total = sum(1 for line in source if line[:1].lower() == "c")
    print(f"{read} instances became {written}, {kept} of {total} wiring capacitors kept, written to {args.target}")


if __name__ == "__main__":
    main()
