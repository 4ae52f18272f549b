# Current-sink DAC layout
import os
import re
import sys
from pathlib import Path

import numpy as np

from drawing import Canvas, grid

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout" / "dac_sink.gds"
TECH_LEF = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef"
            / "sky130_fd_sc_hd__nom.tlef")

# Array: 17 x 17 units inside a ring of dummies, rows and columns numbered from the centre
HALF = 9
UNIT_WIDTH = 12.0
LSB = 1e-3 / 255
OVERDRIVE = 0.45
DNL_LIMIT = 0.05

# Straps: VSS on met1 and met2 under each row, N and the dump on met3, collectors on met4
# (a VSS ring over the dummies, N and VDD beside the array)
VSS_WIDTH = 2.4
N_STRAP = 0.4
DUMP_STRAP = 0.6
COLLECTOR = 2.0
LANE_PITCH = 0.4
LANE_WIDTH = 0.26

# Unit cell, x from the unit's left edge and y from the row's base
MIRROR = (1.0, 3.2, 7.5)           # left edge, width, length
SD = 0.39
TAP_Y = (VSS_WIDTH / 2 - 0.225, VSS_WIDTH / 2 + 0.225)
MIRROR_Y = VSS_WIDTH + 0.45
BAR_Y = (MIRROR_Y + 3.7, MIRROR_Y + 4.3)
LINE_Y = MIRROR_Y + 4.8             # cascode and steering switches
CASCODE_X = 7.5                     # the reference's cascode
GATE_PAD_Y = LINE_Y + 2.8
LANE_Y = LINE_Y + 3.3
STUB = {"VB": 3.59, "SELD": 7.25, "CD": 7.695, "VCAS": 8.39, "TAIL": 9.085, "SELN": 10.92}
VB_STRAP = (BAR_Y[1] + 0.05, BAR_Y[1] + 0.31)

# Steering line, left to right: the dump, SELD, the cascode's drain, two cascode fingers on VCAS around the
# tail, the drain again, SELN and N. Its tail strip sits over the mirror's drain.
LINE_X = 6.61
LINE_WIDTH = 1.0
LINE_GATES = [("SELD", 0.5), ("VCAS", 1.0), ("VCAS", 1.0), ("SELN", 0.5)]
LINE_STRIPS = ["VDD", "CD", "TAIL", "CD", "N"]
CD_BAR = (LINE_Y + 1.05, LINE_Y + 1.38)
VCAS_BAR = (LINE_Y + 1.6, LINE_Y + 2.0)

# Cascode bias decoupling: MIM units over the mirrors and over the lanes, capm on VSS and the met3
# plate on VCAS. The met4 strap over them stays narrow, since Magic counts met4 over capm as coupling
# to the plate. The lanes' units reach over the next row's VSS strap, 0.84 um short of its units.
CAP_X = (0.5, 11.5)
CAP_Y = (MIRROR_Y + 0.05, LINE_Y + 0.1)
CAP_LANES = LANE_Y + 3.0
CAP_STRAP = 1.5
# The dump strap runs over the lanes just above the cascodes' drain lanes, since they follow N,
# and 1.35 um below the lanes' MIM units (the kit's least spacing from capm to other met3 is 1.34 um).
N_BAND = (LINE_Y + 1.5, LINE_Y + 1.5 + N_STRAP)
DUMP_BAND = (LANE_Y + 1.05, LANE_Y + 1.05 + DUMP_STRAP)

# Logic rows: trunk pitch and the gaps around each group of devices
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.9
TAP = 0.45
RING_SIDE = 1.0
RING_TOP = 1.1
GATE_SIDE = 1.6
WELL_MARGIN = 0.4
BUS_PITCH = 0.6
BUS_WIDTH = 0.3

canvas = Canvas("dac_sink")
box, label, cuts, cut = canvas.box, canvas.label, canvas.cuts, canvas.cut


def via_pad(x, y):
    """Stacked via1 and via2 on a small met2 pad."""
    cut("via1", x, y)
    box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    cut("via2", x, y)


def poly_contact(x, y):
    """Contact a poly pad from li up to a small met1 pad."""
    cut("licon", x, y)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cut("mcon", x, y)
    box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def sheet_resistances():
    """Sheet and cut resistances from the kit's technology LEF."""
    values = {}
    layer = None
    for line in TECH_LEF.read_text().splitlines():
        words = line.split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            layer = words[1]
        elif words[:1] == ["RESISTANCE"] and layer:
            values[layer] = float(words[-2] if words[1] == "RPERSQ" else words[1])
    return {"met1": values["met1"], "met2": values["met2"], "met3": values["met3"], "met4": values["met4"],
            "via1": values["via"], "via2": values["via2"], "via3": values["via3"]}


# Placement
# Every unit at (row, column) has its twin at (-row, -column), so each bit's centroid is the centre.
# Bit 7 takes a checkerboard of rows 1 to 7 and the centre row shares the rest out.
OTHERS = {1: [6] * 8, 2: [6] * 9, 3: [6] * 8, 4: [6, 6, 2, 6, 6, 6, 2, 6, 6], 5: [5] * 8,
          6: [5, 5, 5, 5, 1, 5, 5, 5, 5], 7: [4] * 8}
CENTRE_ROW = {1: 7, 2: 3, 3: 7, 4: 3, 5: 7, 6: 7, 7: 3, 8: 3}


def place():
    roles = {}
    for row in range(-HALF, HALF + 1):
        for column in range(-HALF, HALF + 1):
            roles[(row, column)] = "dummy"
    roles[(0, 0)] = 0
    for column, bit in CENTRE_ROW.items():
        roles[(0, column)] = roles[(0, -column)] = bit
    for row, others in OTHERS.items():
        columns = [column for column in range(-8, 9) if (column + row) % 2 != 0]
        spare = [column for column in range(-8, 9) if (column + row) % 2 == 0]
        for column in columns:
            roles[(row, column)] = roles[(-row, -column)] = 7
        if len(spare) != len(others):
            sys.exit(f"error: row {row} has {len(spare)} free cells for {len(others)} units")
        for column, bit in zip(spare, others):
            roles[(row, column)] = roles[(-row, -column)] = bit
    roles[(8, 0)] = roles[(-8, 0)] = "ref"
    return roles


def schematic_bits():
    """Each bit's parameters as the schematic's instance line and dac_bit's defaults give them."""
    text = (ROOT / "circuits" / "dac_sink.spice").read_text()
    header = re.search(r"^\.subckt dac_bit .*$", text, re.MULTILINE).group(0)
    defaults = {name: float(value) for name, value in re.findall(r"(\w+)=([\d.]+)", header)}
    found = {}
    for line in text.splitlines():
        matched = re.match(r"XBIT(\d)\s.*\sdac_bit\s(.*)$", line)
        if matched:
            values = dict(defaults)
            values.update({name: float(value) for name, value in re.findall(r"(\w+)=([\d.]+)", matched.group(2))})
            for name in ("units", "switches", "kf", "cf"):
                values[name] = int(values[name])
            found[int(matched.group(1))] = values
    return found


def schematic_size(name):
    """Width and length of one device of the schematic's top level."""
    text = (ROOT / "circuits" / "dac_sink.spice").read_text()
    found = re.search(rf"^{name} .* w=([\d.]+) l=([\d.]+)", text, re.MULTILINE)
    if not found:
        sys.exit(f"error: the schematic has no {name} with w and l")
    return float(found.group(1)), float(found.group(2))


def schematic_capacitors():
    """Width and length of each VCAS decoupling unit in the schematic, by instance."""
    text = (ROOT / "circuits" / "dac_sink.spice").read_text()
    return {name: (float(width), float(length))
            for name, width, length in re.findall(r"^(XCAPVCAS\d) .* w=([\d.]+) l=([\d.]+)", text, re.MULTILINE)}


roles = place()
bits = schematic_bits()
counts = {bit: sum(1 for role in roles.values() if role == bit) for bit in range(8)}
for bit in range(8):
    if bit not in bits or counts[bit] != bits[bit]["units"]:
        sys.exit(f"error: bit {bit} has {counts[bit]} units, and the schematic {bits.get(bit, {}).get('units')}")
print(f"placed {sum(counts.values())} units, 2 reference units and "
      f"{sum(1 for role in roles.values() if role == 'dummy')} dummies in a {2 * HALF + 1} x {2 * HALF + 1} array")


def lanes_of(row):
    """Channel lanes of one row, bottom up, with None for an empty lane."""
    bits = sorted({role for (r, _), role in roles.items() if r == row and isinstance(role, int)})
    if any(role == "ref" for (r, _), role in roles.items() if r == row):
        return ["REFTAIL", "VCAS"]
    if not bits:
        return []

    # The cascodes' drains follow N while the bits steer into it, so their lanes come first, together and
    # below the MIM plates, where only the stubs of VCAS and the select lines cross them. Each bit's select
    # lines run side by side, since they swing the supply in opposite directions when the bit steers.
    names = [f"CD{bit}" for bit in bits] + ["SPACE", "VCAS"] + [f"TAIL{bit}" for bit in bits]
    for bit in bits:
        names += [f"SELN{bit}", f"SELD{bit}"]
    return names


LANES = max(len(lanes_of(row)) for row in range(-HALF, HALF + 1))
ROW_PITCH = grid(LANE_Y + LANES * LANE_PITCH + 0.3)


# Logic rows
def logic_device(name, kind, fingers, width, length, drain, gate, source, x0, y0):
    """One device of a logic row; return its right edge and the stubs to its trunks."""
    pitch = SD + length
    right = x0 + fingers * length + (fingers + 1) * SD
    box("diff", x0, y0, right, y0 + width)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    if kind == "n":
        box("hvntm", x0 - 0.185, y0 - 0.185, right + 0.185, y0 + width + 0.185)

    # Contact the strips: sources joined on met1 above, drains on met2 across the middle
    middle = y0 + width / 2
    sources = []
    drains = []
    for index in range(fingers + 1):
        center = x0 + index * pitch + SD / 2
        cuts("licon", center - 0.085, y0 + 0.12, center + 0.085, y0 + width - 0.12, margin=0.0)
        box("li", center - 0.165, y0 + 0.12, center + 0.165, y0 + width - 0.12)
        cuts("mcon", center - 0.085, y0 + 0.2, center + 0.085, y0 + width - 0.2, margin=0.0)
        if index % 2 == 0:
            box("met1", center - 0.145, y0 + 0.05, center + 0.145, y0 + width + 0.75)
            sources.append(center)
        else:
            box("met1", center - 0.145, y0 + 0.05, center + 0.145, y0 + width - 0.05)
            cut("via1", center, middle)
            drains.append(center)
    box("met1", sources[0] - 0.145, y0 + width + 0.44, sources[-1] + 0.145, y0 + width + 0.76)
    box("met2", drains[0] - 0.185, middle - 0.185, drains[-1] + 0.185, middle + 0.185)
    via_pad(sources[0], y0 + width + 0.6)
    cut("via2", drains[0], middle)

    # Join the gates by a contacted poly bar below, and take them out to the right
    centers = [x0 + SD + index * pitch + length / 2 for index in range(fingers)]
    for center in centers:
        box("poly", center - length / 2, y0 - 1.1, center + length / 2, y0 + width + 0.2)
        cut("licon", center, y0 - 0.8)
        cut("mcon", center, y0 - 0.8)
    box("poly", centers[0] - length / 2, y0 - 1.1, centers[-1] + length / 2, y0 - 0.5)
    box("npc", centers[0] - 0.185, y0 - 0.985, centers[-1] + 0.185, y0 - 0.615)
    box("li", centers[0] - 0.165, y0 - 0.965, centers[-1] + 0.165, y0 - 0.635)
    box("met1", centers[0] - 0.145, y0 - 0.945, right + 0.74, y0 - 0.655)
    via_pad(right + 0.55, y0 - 0.8)
    return right, [(source, sources[0], y0 + width + 0.6), (drain, drains[0], middle), (gate, right + 0.55, y0 - 0.8)]


def tap_ring(x0, y0, x1, y1, kind):
    """Tap ring around an inner box; return the body pad's centre."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [
        (x0 - TAP, y0 - TAP, x1 + TAP, y0), (x0 - TAP, y1, x1 + TAP, y1 + TAP),
        (x0 - TAP, y0, x0, y1), (x1, y0, x1 + TAP, y1),
    ]
    for side in sides:
        box("tap", *side)
        box("li", *side)
        box("met1", *side)
        cuts("licon", *side, margin=0.14)
        cuts("mcon", *side, margin=0.14)
    box(implant, x0 - TAP - 0.125, y0 - TAP - 0.125, x1 + TAP + 0.125, y0 + 0.125)
    box(implant, x0 - TAP - 0.125, y1 - 0.125, x1 + TAP + 0.125, y1 + TAP + 0.125)
    box(implant, x0 - TAP - 0.125, y0 - 0.125, x0 + 0.125, y1 + 0.125)
    box(implant, x1 - 0.125, y0 - 0.125, x1 + TAP + 0.125, y1 + 0.125)
    pad = (x0 - TAP + 0.4, y1 + TAP / 2)
    via_pad(*pad)
    return pad


def logic_group(devices, x0, y0, kind):
    """Devices of one body side by side in a tap ring; return stubs and the outer right edge."""
    stubs = []
    left = x0 + TAP + RING_SIDE + (WELL_MARGIN if kind == "p" else 0)
    x = left
    height = max(device[3] for device in devices)
    for name, _, fingers, width, length, drain, gate, source, body in devices:
        right, terminals = logic_device(name, kind, fingers, width, length, drain, gate, source, x, y0)
        stubs += terminals
        x = right + 1.95
    inner = (left - RING_SIDE, y0 - GATE_SIDE, x - 1.95 + 1.2, y0 + height + RING_TOP)
    pad = tap_ring(*inner, "p" if kind == "n" else "n")
    body = devices[0][8]
    stubs.append((body, pad[0], pad[1]))
    outer = inner[2] + TAP
    if kind == "p":
        box("nwell", inner[0] - TAP - WELL_MARGIN, inner[1] - TAP - WELL_MARGIN,
            inner[2] + TAP + WELL_MARGIN, inner[3] + TAP + WELL_MARGIN)
        outer += WELL_MARGIN
    return stubs, outer, inner[3] + TAP


def logic_row(devices, x0, y0):
    """A row of nfets then any pfets with trunks above; return stubs, trunk heights and the row's top."""
    nfets = [device for device in devices if device[1] == "n"]
    pfets = [device for device in devices if device[1] == "p"]
    stubs, right, top_p = logic_group(nfets, x0, y0, "n")
    top_n = top_p
    if pfets:
        more, right, top_p = logic_group(pfets, right + 2.5, y0, "p")
        stubs += more
    channel = max(top_n, top_p) + WELL_MARGIN + 1.0
    nets = []
    for net, _, _ in stubs:
        if net not in nets:
            nets.append(net)
    trunk_y = {net: channel + index * TRUNK_PITCH for index, net in enumerate(nets)}
    for net, x, y in stubs:
        box("met3", x - 0.17, y - 0.17, x + 0.17, trunk_y[net] + TRUNK_WIDTH)
        cut("via2", x, trunk_y[net] + TRUNK_WIDTH / 2)
    spans = {net: [min(x for n, x, _ in stubs if n == net), max(x for n, x, _ in stubs if n == net)] for net in nets}
    return trunk_y, spans, right, channel + len(nets) * TRUNK_PITCH


def bit_devices(bit, side):
    """One side (N or the dump, D) of a bit's steering as in dac_bit, the dump side with the bit's enable
    and its kick cancellation."""
    select = "SN" if side == "N" else "SD"
    sel_b, mid, sel = f"SEL{side}B{bit}", f"MID{side}{bit}", f"SEL{side}{bit}"
    code = f"B{bit}"
    bit_size = bits[bit]
    switches = bit_size["switches"]
    devices = [
        (f"XNAND{side}1", "n", switches, 1, 0.5, sel_b, code, mid, "VSS"),
        (f"XNAND{side}2", "n", switches, 1, 0.5, mid, select, "VSS", "VSS"),
        (f"XINV{side}1", "n", switches, 1, 0.5, sel, sel_b, "VSS", "VSS"),
        (f"XNAND{side}3", "p", switches, 1, 0.5, sel_b, code, "VDD", "VDD"),
        (f"XNAND{side}4", "p", switches, 1, 0.5, sel_b, select, "VDD", "VDD"),
        (f"XINV{side}2", "p", switches, 2, 0.5, sel, sel_b, "VDD", "VDD"),
    ]
    if side == "D":
        enable_b, enable_mid = f"ENB{bit}", f"MIDE{bit}"
        devices += [
            ("XNANDE1", "n", switches, 1, 0.5, enable_b, code, enable_mid, "VSS"),
            ("XNANDE2", "n", switches, 1, 0.5, enable_mid, "DEN", "VSS", "VSS"),
            ("XKICK", "n", bit_size["kf"], bit_size["kw"], bit_size["lk"], enable_b, "VB", enable_b, "VSS"),
            ("XCANCEL", "n", bit_size["cf"], bit_size["cw"], bit_size["lc"], enable_b, "VCAS", enable_b, "VSS"),
            ("XNANDE3", "p", switches, 1, 0.5, enable_b, code, "VDD", "VDD"),
            ("XNANDE4", "p", switches, 1, 0.5, enable_b, "DEN", "VDD", "VDD"),
        ]
    return devices


DECODE = [
    ("XSTINV1", "n", 1, 1, 0.5, "STEERB", "STEER", "VSS", "VSS"),
    ("XSNNAND1", "n", 1, 2, 0.5, "SNB", "DEN", "SNMID", "VSS"),
    ("XSNNAND2", "n", 1, 2, 0.5, "SNMID", "STEER", "VSS", "VSS"),
    ("XSNINV1", "n", 1, 2, 0.5, "SN", "SNB", "VSS", "VSS"),
    ("XSDNAND1", "n", 1, 2, 0.5, "SDB", "DEN", "SDMID", "VSS"),
    ("XSDNAND2", "n", 1, 2, 0.5, "SDMID", "STEERB", "VSS", "VSS"),
    ("XSDINV1", "n", 1, 2, 0.5, "SD", "SDB", "VSS", "VSS"),
    ("XSTINV2", "p", 1, 2, 0.5, "STEERB", "STEER", "VDD", "VDD"),
    ("XSNNAND3", "p", 1, 2, 0.5, "SNB", "DEN", "VDD", "VDD"),
    ("XSNNAND4", "p", 1, 2, 0.5, "SNB", "STEER", "VDD", "VDD"),
    ("XSNINV2", "p", 1, 4, 0.5, "SN", "SNB", "VDD", "VDD"),
    ("XSDNAND3", "p", 1, 2, 0.5, "SDB", "DEN", "VDD", "VDD"),
    ("XSDNAND4", "p", 1, 2, 0.5, "SDB", "STEERB", "VDD", "VDD"),
    ("XSDINV2", "p", 1, 4, 0.5, "SD", "SDB", "VDD", "VDD"),
]

# The steering kick cancellation has a row of its own, so that SN alone of the decode's nets meets VB and VCAS.
# Its sizes are the schematic's, which sets them on the extracted sink.
STEER_CANCEL = [(name, "n", 1, *schematic_size(name), "SN", gate, "SN", "VSS")
                for name, gate in (("XSTEERK", "VB"), ("XSTEERC", "VCAS"))]
PORTS = ["VDD", "VSS", "N", "VB", "VCAS"] + [f"B{bit}" for bit in range(8)] + ["DEN", "STEER"]

# Draw the steering logic along the left side, bit 7 at the bottom
print("drawing the steering logic")
rows = [DECODE, STEER_CANCEL] + [bit_devices(bit, side) for bit in range(7, -1, -1) for side in "ND"]
logic = []
y = 4.0
for devices in rows:
    y += GATE_SIDE + TAP + 1.0
    trunk_y, spans, right, ceiling = logic_row(devices, 0.0, y)
    logic.append((trunk_y, spans, right))
    y = ceiling + 1.0
logic_top = y
logic_right = max(right for _, _, right in logic) + 1.0

# Bus between the logic and the array
BUS = ["DEN", "SN", "SD"] + [f"B{bit}" for bit in range(8)] + ["VDD", "VSS"]
for bit in range(8):
    BUS += [f"SELN{bit}", f"SELD{bit}", f"TAIL{bit}"]

# The cascodes' drain lines run together between two empty tracks, as in the array's lanes.
BUS += ["SPACE"] + [f"CD{bit}" for bit in range(8)] + ["SPACE"]

# VCAS is the last line, so that its plates can leave the bus on met3 without crossing a jumper.
BUS += ["VB", "REFTAIL", "VCAS"]
bus_x = {net: logic_right + 1.0 + index * BUS_PITCH for index, net in enumerate(BUS) if net != "SPACE"}
bus_right = logic_right + 1.0 + len(BUS) * BUS_PITCH
DUMP_COLLECTOR = bus_right + 1.5
N_COLLECTOR = DUMP_COLLECTOR + COLLECTOR + 4.0
ARRAY_X0 = grid(N_COLLECTOR + COLLECTOR + 1.5)
ARRAY_Y0 = 0.0
bus_reach = {net: [] for net in bus_x}


def unit_x(column):
    return ARRAY_X0 + (column + HALF) * UNIT_WIDTH


def row_y(row):
    return ARRAY_Y0 + (row + HALF) * ROW_PITCH


# Join the logic trunks to the bus, and label the decode inputs on their trunks
for trunk_y, spans, right in logic:
    for net, y_trunk in trunk_y.items():
        x0, x1 = spans[net]
        if net in bus_x:
            x1 = bus_x[net]
            box("met2", x0 - 0.3, y_trunk, logic_right, y_trunk + TRUNK_WIDTH)
            box("met3", logic_right - 0.5, y_trunk - 0.03, x1 + 0.17, y_trunk + TRUNK_WIDTH + 0.03)
            cut("via2", logic_right - 0.3, y_trunk + TRUNK_WIDTH / 2)
            if net != "VCAS":
                cut("via2", x1, y_trunk + TRUNK_WIDTH / 2)
            bus_reach[net].append(y_trunk + TRUNK_WIDTH / 2)
        else:
            box("met2", x0 - 0.3, y_trunk, x1 + 0.3, y_trunk + TRUNK_WIDTH)
        if net in ("DEN", "STEER"):
            label("met2", net, x0, y_trunk + TRUNK_WIDTH / 2)


# Unit cells
def mirror(x0, y0):
    """The mirror device; return the centres of its source and drain strips."""
    left, width, length = MIRROR
    x0 += left
    right = x0 + length + 2 * SD
    box("diff", x0, y0 + MIRROR_Y, right, y0 + MIRROR_Y + width)
    box("poly", x0 + SD, y0 + MIRROR_Y - 0.2, x0 + SD + length, y0 + BAR_Y[1])
    centers = (x0 + SD / 2, right - SD / 2)
    for center in centers:
        cuts("licon", center - 0.085, y0 + MIRROR_Y + 0.12, center + 0.085, y0 + MIRROR_Y + width - 0.12, margin=0.0)
        box("li", center - 0.165, y0 + MIRROR_Y + 0.12, center + 0.165, y0 + MIRROR_Y + width - 0.12)
        cuts("mcon", center - 0.085, y0 + MIRROR_Y + 0.2, center + 0.085, y0 + MIRROR_Y + width - 0.2, margin=0.0)
    box("met1", centers[0] - 0.145, y0 + VSS_WIDTH - 0.1, centers[0] + 0.145, y0 + MIRROR_Y + width - 0.05)
    return centers


def line_device(x0, y0, gates, width=2.0, mcon=True):
    """A device in the cascode line with fingers of the given lengths; return its strip centres."""
    right = x0 + sum(gates) + (len(gates) + 1) * SD
    box("diff", x0, y0 + LINE_Y, right, y0 + LINE_Y + width)
    centers = []
    x = x0
    for index, length in enumerate(gates + [None]):
        center = x + SD / 2
        centers.append(center)
        cuts("licon", center - 0.085, y0 + LINE_Y + 0.12, center + 0.085, y0 + LINE_Y + width - 0.12, margin=0.0)
        box("li", center - 0.165, y0 + LINE_Y + 0.12, center + 0.165, y0 + LINE_Y + width - 0.12)
        if mcon is True or index in (mcon or ()):
            cuts("mcon", center - 0.085, y0 + LINE_Y + 0.2, center + 0.085, y0 + LINE_Y + width - 0.2, margin=0.0)
        if length:
            x += SD + length
    return centers


def unit(role, x0, y0):
    """One array cell; return its lane stubs as (net, x, y of the via1 that starts it)."""
    source, drain = mirror(x0, y0)
    left, width, length = MIRROR
    gate_left, gate_right = x0 + left + SD, x0 + left + SD + length
    if role == "dummy":
        # Tie every terminal to VSS through met1 down to the strap
        box("poly", gate_left, y0 + BAR_Y[0], gate_right, y0 + BAR_Y[1])
        poly_contact(x0 + STUB["VB"], y0 + BAR_Y[0] + 0.3)
        box("met1", x0 + STUB["VB"] - 0.145, y0 + VSS_WIDTH - 0.1, x0 + STUB["VB"] + 0.145, y0 + BAR_Y[0] + 0.46)
        box("met1", drain - 0.145, y0 + VSS_WIDTH - 0.1, drain + 0.145, y0 + MIRROR_Y + width - 0.05)
        return []
    box("met1", drain - 0.145, y0 + MIRROR_Y + 0.05, drain + 0.145, y0 + MIRROR_Y + width - 0.05)
    cut("via1", drain, y0 + MIRROR_Y + width / 2)
    gate_y = y0 + BAR_Y[0] + 0.3
    box("poly", gate_left, y0 + BAR_Y[0], gate_right, y0 + BAR_Y[1])
    poly_contact(x0 + STUB["VB"], gate_y)
    box("met1", x0 + STUB["VB"] - 0.145, gate_y - 0.16, x0 + STUB["VB"] + 0.145, y0 + VB_STRAP[1])
    stubs = [("TAIL", drain, y0 + MIRROR_Y + width / 2)]
    if role == "ref":
        box("met2", drain - 0.13, y0 + MIRROR_Y + width / 2 - 0.16, drain + 0.13, y0 + LINE_Y + 1.2)
        strips = line_device(x0 + CASCODE_X, y0, [1.0])
        box("met1", strips[0] - 0.145, y0 + VB_STRAP[0], strips[0] + 0.145, y0 + LINE_Y + 1.95)
        box("met1", strips[1] - 0.145, y0 + LINE_Y + 0.05, strips[1] + 0.145, y0 + LINE_Y + 1.95)
        cut("via1", strips[1], y0 + LINE_Y + 1.0)
        box("poly", x0 + CASCODE_X + SD, y0 + LINE_Y - 0.2, x0 + CASCODE_X + SD + 1.0, y0 + GATE_PAD_Y + 0.3)
        poly_contact(x0 + STUB["VCAS"], y0 + GATE_PAD_Y)
        cut("via1", x0 + STUB["VCAS"], y0 + GATE_PAD_Y)
        stubs.append(("VCAS", x0 + STUB["VCAS"], y0 + GATE_PAD_Y))
        return stubs

    # Steering line on one 1 um diffusion
    gates = [length for _, length in LINE_GATES]
    contacted = [index for index, net in enumerate(LINE_STRIPS) if net != "CD"]
    strips = line_device(x0 + LINE_X, y0, gates, width=LINE_WIDTH, mcon=contacted)
    middle = y0 + LINE_Y + LINE_WIDTH / 2
    for index in contacted:
        box("met1", strips[index] - 0.145, y0 + LINE_Y + 0.05, strips[index] + 0.145, y0 + LINE_Y + LINE_WIDTH - 0.05)
        cut("via1", strips[index], middle)
    box("met2", drain - 0.13, y0 + MIRROR_Y + width / 2 - 0.16, drain + 0.13, middle + 0.16)

    # Join the cascode's two drain strips on li above the diffusion, and take them up from the left one
    drains = [strips[index] for index, net in enumerate(LINE_STRIPS) if net == "CD"]
    for strip in drains:
        box("li", strip - 0.165, y0 + LINE_Y + 0.12, strip + 0.165, y0 + CD_BAR[1])
    box("li", drains[0] - 0.165, y0 + CD_BAR[0], drains[-1] + 0.165, y0 + CD_BAR[1])
    cd_y = y0 + (CD_BAR[0] + CD_BAR[1]) / 2
    cut("mcon", x0 + STUB["CD"], cd_y)
    box("met1", x0 + STUB["CD"] - 0.145, cd_y - 0.16, x0 + STUB["CD"] + 0.145, cd_y + 0.16)
    cut("via1", x0 + STUB["CD"], cd_y)
    stubs.append(("CD", x0 + STUB["CD"], cd_y))

    # Gates up to their pads, the two cascode fingers joined by a poly bar
    x = x0 + LINE_X + SD
    fingers = []
    for net, length in LINE_GATES:
        fingers.append((net, x, x + length))
        x += length + SD
    cascode = [(left_edge, right_edge) for net, left_edge, right_edge in fingers if net == "VCAS"]
    for net, left_edge, right_edge in fingers:
        top_edge = GATE_PAD_Y + 0.3
        if net == "VCAS" and (left_edge, right_edge) != cascode[0]:
            top_edge = VCAS_BAR[1]
        box("poly", left_edge, y0 + LINE_Y - 0.2, right_edge, y0 + top_edge)
    box("poly", cascode[0][0], y0 + VCAS_BAR[0], cascode[-1][1], y0 + VCAS_BAR[1])
    for net in ("SELD", "VCAS", "SELN"):
        poly_contact(x0 + STUB[net], y0 + GATE_PAD_Y)
        cut("via1", x0 + STUB[net], y0 + GATE_PAD_Y)
        stubs.append((net, x0 + STUB[net], y0 + GATE_PAD_Y))

    # N and the dump up to their straps
    for net, band in (("N", N_BAND), ("VDD", DUMP_BAND)):
        x_strip = strips[LINE_STRIPS.index(net)]
        y_via = y0 + (band[0] + band[1]) / 2
        box("met2", x_strip - 0.16, middle - 0.185, x_strip + 0.16, y_via + 0.185)
        cut("via2", x_strip, y_via)
    return stubs


print("drawing the unit array")
vss_stacks = {}
for row in range(-HALF, HALF + 1):
    y0 = row_y(row)
    left, right = unit_x(-HALF), unit_x(HALF + 1)

    # Tap strip and the VSS strap under the row
    box("tap", left + 0.3, y0 + TAP_Y[0], right - 0.3, y0 + TAP_Y[1])
    box("psdm", left + 0.175, y0 + TAP_Y[0] - 0.125, right - 0.175, y0 + TAP_Y[1] + 0.125)
    box("li", left + 0.3, y0 + TAP_Y[0], right - 0.3, y0 + TAP_Y[1])
    cuts("licon", left + 0.3, y0 + TAP_Y[0], right - 0.3, y0 + TAP_Y[1], margin=0.14)
    cuts("mcon", left + 0.3, y0 + TAP_Y[0], right - 0.3, y0 + TAP_Y[1], margin=0.14)
    box("met1", left + 0.2, y0, right - 0.2, y0 + VSS_WIDTH)
    box("met2", left + 0.2, y0, right - 0.2, y0 + VSS_WIDTH)
    for column in range(-HALF, HALF + 1):
        x = unit_x(column)
        cuts("via1", x + 0.3, y0 + 0.1, x + UNIT_WIDTH - 0.3, y0 + VSS_WIDTH - 0.1)

    # Take the strap up to the met4 ring at both ends, the met3 well clear of the MIM plates
    for column in (-HALF, HALF):
        x0, x1 = unit_x(column) + 0.5, unit_x(column) + UNIT_WIDTH - 2.5
        if column > 0:
            x0, x1 = x0 + 2.0, x1 + 2.0
        box("met3", x0, y0 + 0.1, x1, y0 + VSS_WIDTH - 0.1)
        count2 = cuts("via2", x0, y0 + 0.1, x1, y0 + VSS_WIDTH - 0.1)
        count3 = cuts("via3", x0, y0 + 0.1, x1, y0 + VSS_WIDTH - 0.1)
        vss_stacks[(row, column)] = (count2, count3)

    stubs = []
    for column in range(-HALF, HALF + 1):
        role = roles[(row, column)]
        for net, x, y_start in unit(role, unit_x(column), y0):
            if net in ("VB", "VCAS"):
                stubs.append((net, x, y_start))
            else:
                stubs.append(("REFTAIL" if role == "ref" else f"{net}{role}", x, y_start))
    box("nsdm", left + 0.5, y0 + MIRROR_Y - 0.125, right - 0.5, y0 + LINE_Y + 2.125)
    box("hvntm", left + 0.5, y0 + MIRROR_Y - 0.185, right - 0.5, y0 + LINE_Y + 2.185)
    if not stubs:
        continue

    # Lanes above the cascodes, each carried left to its bus line
    lane_y = {net: y0 + LANE_Y + index * LANE_PITCH for index, net in enumerate(lanes_of(row)) if net != "SPACE"}
    for net, x, y_start in stubs:
        y_lane = lane_y[net] + LANE_WIDTH / 2
        box("met2", x - 0.13, y_start - 0.16, x + 0.13, y_lane + 0.16)
        cut("via1", x, y_lane)
    for net, y_lane in lane_y.items():
        reach = max(x for n, x, _ in stubs if n == net)
        box("met1", bus_x[net] - 0.2, y_lane, reach + 0.2, y_lane + LANE_WIDTH)
        if net == "VCAS":
            via_pad(bus_x[net], y_lane + LANE_WIDTH / 2)
        else:
            cut("via1", bus_x[net], y_lane + LANE_WIDTH / 2)
        bus_reach[net].append(y_lane + LANE_WIDTH / 2)

    # VB on its own met1 strap above the mirrors' gates, clear of every drain lane
    # (the reference's cascode takes its drain down to it, right of the mirror's gate pad)
    reach = max(unit_x(column) + (CASCODE_X + SD / 2 if roles[(row, column)] == "ref" else STUB["VB"])
                for column in range(-HALF, HALF + 1) if roles[(row, column)] != "dummy")
    box("met1", bus_x["VB"] - 0.2, y0 + VB_STRAP[0], reach + 0.145, y0 + VB_STRAP[1])
    cut("via1", bus_x["VB"], y0 + (VB_STRAP[0] + VB_STRAP[1]) / 2)
    bus_reach["VB"].append(y0 + (VB_STRAP[0] + VB_STRAP[1]) / 2)

    # N and the dump on met3 straps, out to their collectors
    if any(net.startswith("SELN") for net, _, _ in stubs):
        box("met3", N_COLLECTOR + 0.5, y0 + N_BAND[0], unit_x(8) + UNIT_WIDTH, y0 + N_BAND[1])
        box("met3", DUMP_COLLECTOR + 0.5, y0 + DUMP_BAND[0], unit_x(8) + UNIT_WIDTH, y0 + DUMP_BAND[1])
        cuts("via3", N_COLLECTOR + 0.5, y0 + N_BAND[0], N_COLLECTOR + COLLECTOR - 0.5, y0 + N_BAND[1])
        cuts("via3", DUMP_COLLECTOR + 0.5, y0 + DUMP_BAND[0], DUMP_COLLECTOR + COLLECTOR - 0.5, y0 + DUMP_BAND[1])

# VCAS decoupling over the inner 17 x 17 units, its plates joined on met3 to the VCAS line
print("drawing the VCAS decoupling")
cap_rows = {"mirrors": (CAP_Y[0], CAP_Y[1]), "lanes": (CAP_LANES, ROW_PITCH + CAP_Y[0] - 0.9)}
cap_units = {name: 0 for name in cap_rows}
for row in range(-HALF + 1, HALF):
    y0 = row_y(row)
    for name, (low, high) in cap_rows.items():
        plate = (y0 + low - 0.14, y0 + high + 0.14)

        # Narrow each plate's lead under the N and dump collectors. The lanes' plates stay off the
        # end columns, where the next row's VSS stacks are, and join the next row's plate.
        box("met3", bus_x["VCAS"] - 0.3, plate[0], unit_x(-HALF) - 0.5, plate[0] + 0.6)
        if name == "mirrors":
            box("met3", unit_x(-HALF) - 0.5, plate[0], unit_x(HALF - 1) + UNIT_WIDTH, plate[1])
        else:
            box("met3", unit_x(-HALF) - 0.5, plate[0], unit_x(-HALF + 1), plate[0] + 0.6)
            ceiling_y = plate[1] if row == HALF - 1 else y0 + ROW_PITCH + CAP_Y[0]
            box("met3", unit_x(-HALF + 1), plate[0], unit_x(HALF - 1) + UNIT_WIDTH, ceiling_y)
        bus_reach["VCAS"] += [plate[0] + 0.3]
        # Keep the met4 strap 0.45 um below the next row, whose top row is the VSS ring's band
        middle = y0 + min((low + high) / 2, ROW_PITCH - 0.45 - CAP_STRAP / 2)
        box("met4", unit_x(-HALF) + 0.5, middle - CAP_STRAP / 2, unit_x(HALF) + UNIT_WIDTH - 0.5, middle + CAP_STRAP / 2)
        for column in range(-HALF + 1, HALF):
            x0 = unit_x(column)
            box("capm", x0 + CAP_X[0], y0 + low, x0 + CAP_X[1], y0 + high)
            cuts("via3", x0 + CAP_X[0] + 0.3, middle - CAP_STRAP / 2, x0 + CAP_X[1] - 0.3, middle + CAP_STRAP / 2)
            cap_units[name] += 1
drawn = {}
for (name, (low, high)), instance in zip(cap_rows.items(), ("XCAPVCAS1", "XCAPVCAS2")):
    print(f"  {cap_units[name]} MIM units of {CAP_X[1] - CAP_X[0]:.2f} x {high - low:.2f} um over the {name}")
    drawn[instance] = (round(CAP_X[1] - CAP_X[0], 3), round(high - low, 3))
if drawn != schematic_capacitors():
    sys.exit(f"error: the VCAS units are drawn as {drawn}, and the schematic has {schematic_capacitors()}")

# Bus lines on met2, and VCAS on met3, where the jumpers and the MIM plates meet it
print("drawing the bus and the collectors")
for net in bus_x:
    if not bus_reach[net]:
        sys.exit(f"error: bus line {net} joins nothing")
    low, high = min(bus_reach[net]), max(bus_reach[net])
    metal = "met3" if net == "VCAS" else "met2"
    half = 0.3 if net == "VCAS" else BUS_WIDTH / 2
    box(metal, bus_x[net] - half, low - 0.3, bus_x[net] + half, high + 0.3)
    if net in PORTS:
        label(metal, net, bus_x[net], (low + high) / 2)

# VSS ring on met4 over the dummies, and the N and dump collectors
ring_left, ring_right = unit_x(-HALF) + 0.5, unit_x(HALF) + UNIT_WIDTH - 0.5
bottom_band = (row_y(-HALF), row_y(-HALF) + ROW_PITCH - 0.5)
top_band = (row_y(HALF), row_y(HALF) + ROW_PITCH - 0.5)
box("met4", ring_left, bottom_band[0], ring_left + UNIT_WIDTH - 1.0, top_band[1])
box("met4", ring_right - UNIT_WIDTH + 1.0, bottom_band[0], ring_right, top_band[1])
box("met4", ring_left, bottom_band[0], ring_right, bottom_band[1])
box("met4", ring_left, top_band[0], ring_right, top_band[1])
label("met4", "VSS", (ring_left + ring_right) / 2, (bottom_band[0] + bottom_band[1]) / 2)
active_rows = [row for row in range(-HALF, HALF + 1) if any(roles[(row, c)] == 7 for c in range(-8, 9))]
collector_low = row_y(min(active_rows)) + min(N_BAND[0], DUMP_BAND[0]) - 0.5
collector_high = row_y(max(active_rows)) + max(N_BAND[1], DUMP_BAND[1]) + 0.5
box("met4", N_COLLECTOR, collector_low, N_COLLECTOR + COLLECTOR, collector_high)
box("met4", DUMP_COLLECTOR, collector_low, DUMP_COLLECTOR + COLLECTOR, max(row_y(HALF) + VSS_WIDTH + 0.5, logic_top + 1.0) + 1.3)
label("met4", "N", N_COLLECTOR + COLLECTOR / 2, (collector_low + collector_high) / 2)
label("met4", "VDD", DUMP_COLLECTOR + COLLECTOR / 2, (collector_low + collector_high) / 2)

# Join the logic's supplies to the collector and the ring, above the top active row
y_vdd = max(row_y(HALF) + VSS_WIDTH + 0.5, logic_top + 1.0)
box("met3", bus_x["VDD"] - 0.2, y_vdd, DUMP_COLLECTOR + COLLECTOR - 0.3, y_vdd + 1.0)
cut("via2", bus_x["VDD"], y_vdd + 0.5)
cuts("via3", DUMP_COLLECTOR + 0.3, y_vdd, DUMP_COLLECTOR + COLLECTOR - 0.3, y_vdd + 1.0)
y_vss = bottom_band[0] + VSS_WIDTH + 0.5
box("met3", bus_x["VSS"] - 0.2, y_vss, ring_left + 4.0, y_vss + 1.0)
cut("via2", bus_x["VSS"], y_vss + 0.5)
cuts("via3", ring_left + 0.3, y_vss, ring_left + 4.0, y_vss + 1.0)
for net, y_join in (("VDD", y_vdd + 0.5), ("VSS", y_vss + 0.5)):
    low, high = min(bus_reach[net] + [y_join]), max(bus_reach[net] + [y_join])
    box("met2", bus_x[net] - BUS_WIDTH / 2, low - 0.3, bus_x[net] + BUS_WIDTH / 2, high + 0.3)

# Thick-oxide marker over everything
bbox = canvas.cell.dbbox()
box("hvi", bbox.left - 0.5, bbox.bottom - 0.5, bbox.right + 0.5, bbox.top + 0.5)


# Centroids
print("centroid of each bit, from the array's centre")
centre_x = unit_x(0) + UNIT_WIDTH / 2
centre_y = row_y(0) + ROW_PITCH / 2
worst = 0.0
for bit in list(range(8)) + ["ref"]:
    cells = [(unit_x(c) + UNIT_WIDTH / 2, row_y(r) + ROW_PITCH / 2) for (r, c), role in roles.items() if role == bit]
    dx = sum(x for x, _ in cells) / len(cells) - centre_x
    dy = sum(y for _, y in cells) / len(cells) - centre_y
    offset = max(abs(dx) / UNIT_WIDTH, abs(dy) / ROW_PITCH)
    worst = max(worst, offset)
    name = f"bit {bit}" if bit != "ref" else "reference"
    print(f"  {name:9s} {len(cells):3d} units  dx = {dx:+.3f} um  dy = {dy:+.3f} um  ({offset:.3f} pitch)")
if worst > 0.5:
    sys.exit(f"error: a centroid lies {worst:.3f} pitch from the centre, over half a pitch")


# Strap drops
# The drops come from a resistor network of the VSS straps, their via stacks and the met4 ring, fed at the
# VSS label. The tail link (mirror drain to cascode source) is the same in every unit.
print("strap drops from the kit's sheet resistances")
sheet = sheet_resistances()
strap = 1 / (1 / sheet["met1"] + 1 / sheet["met2"])
nodes = {}


def node(key):
    return nodes.setdefault(key, len(nodes))


edges = []
for row in range(-HALF, HALF + 1):
    for column in range(-HALF, HALF):
        edges.append((node(("strap", row, column)), node(("strap", row, column + 1)), strap * UNIT_WIDTH / (VSS_WIDTH - 0.4)))
    for column, side in ((-HALF, "left"), (HALF, "right")):
        count2, count3 = vss_stacks[(row, column)]
        edges.append((node(("strap", row, column)), node((side, row)), sheet["via2"] / count2 + sheet["via3"] / count3))
    if row < HALF:
        for side in ("left", "right"):
            edges.append((node((side, row)), node((side, row + 1)), sheet["met4"] * ROW_PITCH / (UNIT_WIDTH - 1.0)))
band_height = ROW_PITCH - 0.5
half_band = (ring_right - ring_left) / 2
for row, side in ((-HALF, "left"), (-HALF, "right"), (HALF, "left"), (HALF, "right")):
    edges.append((node((side, row)), node(("band", row)), sheet["met4"] * half_band / band_height))
ground = node(("band", -HALF))
size = len(nodes)
conductance = np.zeros((size, size))
for a, b, resistance in edges:
    conductance[a, a] += 1 / resistance
    conductance[b, b] += 1 / resistance
    conductance[a, b] -= 1 / resistance
    conductance[b, a] -= 1 / resistance
keep = [index for index in range(size) if index != ground]


def drops(code):
    """Source voltage of every unit that conducts at a code."""
    current = np.zeros(size)
    conducting = [(r, c) for (r, c), role in roles.items()
                  if role == "ref" or (isinstance(role, int) and code >> role & 1)]
    for r, c in conducting:
        current[node(("strap", r, c))] += LSB
    voltage = np.zeros(size)
    voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    return {(r, c): voltage[node(("strap", r, c))] for r, c in conducting}


# Tail link: met2 from the mirror's drain via to the cascode's tail via, one via1 at each end
tail_link = LSB * (sheet["met2"] * (LINE_Y + LINE_WIDTH / 2 - MIRROR_Y - MIRROR[1] / 2) / 0.26 + 2 * sheet["via1"])
at = {127: drops(127), 128: drops(128), 255: drops(255)}
print("  ground drop at the carry code of each unit (uV, bit 7 at 128, the rest at 127), row by row")
for row in range(HALF - 1, -HALF, -1):
    entries = []
    for column in range(-8, 9):
        role = roles[(row, column)]
        if role == "dummy":
            entries.append("    .    ")
            continue
        code = 128 if role == 7 else 127
        entries.append(f"{'r' if role == 'ref' else role}{at[code][(row, column)] * 1e6:7.1f} ")
    print(f"  row {row:+d} " + "".join(entries))
print(f"  tail link drop in every unit: {tail_link * 1e6:.1f} uV")
for code in (127, 128, 255):
    values = [value for key, value in at[code].items() if roles[key] != "ref"]
    print(f"  code {code}: ground drop {min(values) * 1e6:.1f} to {max(values) * 1e6:.1f} uV")


def shift(code, bits):
    reference = np.mean([value for key, value in at[code].items() if roles[key] == "ref"])
    return sum(at[code][key] - reference + tail_link for key in at[code] if roles[key] in bits)


difference = shift(128, [7]) - shift(127, list(range(7)))
carry = -2 / OVERDRIVE * difference
print(f"  bit 7 against bits 0 to 6, summed source shift: {difference * 1e6:+.2f} uV over all units")
print(f"  carry DNL (127 to 128) from the strap drops: {carry:+.4f} LSB at {OVERDRIVE} V overdrive")
if abs(carry) > DNL_LIMIT:
    sys.exit(f"error: the strap drops give {carry:+.4f} LSB at the carry, over {DNL_LIMIT} LSB")

# Write the cell
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
canvas.layout.write(str(OUTPUT))
bbox = canvas.cell.dbbox()
print(f"dac_sink: {bbox.width():.2f} x {bbox.height():.2f} um, written to {OUTPUT.relative_to(ROOT)}")
