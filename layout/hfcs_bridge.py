# HFCS bridge layout
from pathlib import Path

from drawing import Canvas, grid

# Devices: type, fingers, finger width, length, drain, gate, source, body
DEVICES = {
    "HS_STIM": ("p", 18, 10.0, 0.5, "E_STIM", "HSS_B", "VDD", "VDD"),
    "HS_RET": ("p", 18, 10.0, 0.5, "E_RET", "HSR_B", "VDD", "VDD"),
    "LS_STIM_N": ("n", 26, 10.0, 0.5, "E_STIM", "LSS", "X", "VSS"),
    "LS_STIM_P": ("p", 26, 10.0, 0.5, "E_STIM", "LSS_B", "X", "E_STIM"),
    "LS_RET_N": ("n", 26, 10.0, 0.5, "E_RET", "LSR", "X", "VSS"),
    "LS_RET_P": ("p", 26, 10.0, 0.5, "E_RET", "LSR_B", "X", "E_RET"),
    "SL_N": ("n", 1, 5.0, 0.5, "E_STIM", "SLG", "E_RET", "VSS"),
    "SL_P": ("p", 2, 10.0, 0.5, "E_STIM", "SLG_B", "E_RET", "VDD"),
    "RP": ("p", 8, 10.0, 0.5, "RREP_TOP", "RP_B", "VDD", "VDD"),
    "S1_N": ("n", 12, 10.0, 0.5, "P1", "S1", "N", "VSS"),
    "S1_P": ("p", 36, 10.0, 0.5, "P1", "S1_B", "N", "X"),
    "S2_N": ("n", 12, 10.0, 0.5, "P2", "S2", "N", "VSS"),
    "S2_P": ("p", 36, 10.0, 0.5, "P2", "S2_B", "N", "X"),
    "S3_N": ("n", 10, 10.0, 0.5, "X", "S3", "P1", "P1"),
    "S3_P": ("p", 16, 10.0, 0.5, "X", "S3_B", "P1", "X"),
    "S4_N": ("n", 10, 10.0, 0.5, "X", "S4", "P2", "P2"),
    "S4_P": ("p", 16, 10.0, 0.5, "X", "S4_B", "P2", "X"),
}

# Replica resistor, high-resistance poly from RREP_TOP to X
RREP_WIDTH = 2.85
RREP_LENGTH = 7.9
RREP_ENDS = ("RREP_TOP", "X")

# Capacitor shorts and the replica switch, whose peaks reach 1.3 to 1.5 mA a strip
WIDE_STRIPS = ("S3_N", "S3_P", "S4_N", "S4_P", "RP")

# Deep n-well of the isolated p-wells
DNWELL_NET = "VDD"

# Blocking capacitors: capm on P1 (C1) or P2 (C2), met3 plate on X.
# The row order puts the centroids of C1 and C2 0.2 rows apart, and a ring of dummies surrounds both.
MIM_SIDE = 30.0
MIM_GAP = 1.5
MIM_COLUMNS = 11
MIM_ROWS = "ABBAABBAAB"
MIM_TOP = {"A": "P1", "B": "P2"}
MIM_PLATE = "X"

# Device row, left to right. Neighbours on the same body share one well or ring,
# and NMOS off VSS get a p-well each in one deep n-well.
ROW = [
    "S3_P", "S1_P", "S3_N", "S1_N", "S2_N", "S4_N", "S2_P", "S4_P",
    "LS_STIM_P", "LS_STIM_N", "SL_N", "LS_RET_N", "LS_RET_P",
    "HS_STIM", "SL_P", "HS_RET", "RP",
]
DROPS = {"P1": "S1_N", "P2": "S2_N"}
PORTS = ["VDD", "VSS", "E_STIM", "E_RET", "X", "N", "P1", "P2"]

# Trunks from the bottom of the channel up, with their metal and width.
# Widths hold each net's peak current at ff_hot within the LEF's average limit at 90 C
# (design notes, "Current paths in the bridge"). P1 and P2 run side by side on met4 above the rest.
TRUNKS = {
    "VSS": ("met2", 2.0), "VDD": ("met2", 4.0), "E_STIM": ("met2", 5.0), "E_RET": ("met2", 5.0),
    "RREP_TOP": ("met2", 4.0), "N": ("met2", 5.0), "P1": ("met4", 5.0), "P2": ("met4", 5.0),
}
SHARED_ROW = ("P1", "P2")

SD = 0.39          # source or drain between gates
STRIP = 0.29       # met1 over a source or drain
WIDE_STRIP = 0.6
TAP = 0.45         # guard ring tap width
RING_GAP = 0.6     # diffusion to guard ring
GATE_SIDE = 1.6    # diffusion to guard ring on the gate bar side
HOLE_GAP = 0.6     # p-well ring to n-well hole edge
DNW_INSIDE = 1.5   # n-well overlap inside the deep n-well
DNW_OUTSIDE = 0.4  # n-well overlap outside the deep n-well
WELL_MARGIN = 0.4  # n-well around its tap ring
TRUNK_GAP = 1.0
STUB = 3.0         # met3 stub from a device to its trunk
STUB_GAP = 0.8
BUS = 6.4          # met5 bus of a top plate, four via4 columns
BOTTOM = -6.0      # gate pins

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout" / "hfcs_bridge.gds"

canvas = Canvas("hfcs_bridge")
box, label, cuts, cut = canvas.box, canvas.label, canvas.cuts, canvas.cut


def mos(name, x0):
    """Draw one multi-finger device from its left diffusion edge; return its terminals."""
    kind, fingers, width, length, drain, gate, source, body = DEVICES[name]
    pitch = SD + length
    right = x0 + fingers * length + (fingers + 1) * SD
    implant = "nsdm" if kind == "n" else "psdm"
    box("diff", x0, 0, right, width)
    box(implant, x0 - 0.125, -0.125, right + 0.125, width + 0.125)
    if kind == "n":
        box("hvntm", x0 - 0.185, -0.185, right + 0.185, width + 0.185)

    # Contact the strips, sources on even ones and drains on odd ones.
    # Each strip's via1 sit in its own half, so about half of its current runs along the met1.
    # Devices with over 1 mA a strip at their peak get strips reaching over the gates.
    strip = WIDE_STRIP if name in WIDE_STRIPS else STRIP
    middle = width / 2
    for index in range(fingers + 1):
        center = x0 + index * pitch + SD / 2
        cuts("licon", center - 0.085, 0.12, center + 0.085, width - 0.12, margin=0.0)
        box("li", center - 0.165, 0.12, center + 0.165, width - 0.12)
        cuts("mcon", center - 0.085, 0.2, center + 0.085, width - 0.2, margin=0.0)
        box("met1", center - strip / 2, 0.05, center + strip / 2, width - 0.05)
        if index % 2 == 0:
            cuts("via1", center - 0.075, middle + 0.3, center + 0.075, width - 0.3, margin=0.0)
        else:
            cuts("via1", center - 0.075, 0.3, center + 0.075, middle - 0.3, margin=0.0)
    upper = box("met2", x0, middle + 0.2, right, width - 0.2)
    lower = box("met2", x0, 0.2, right, middle - 0.2)

    # Join the gates by a contacted poly bar below the diffusion
    centers = [x0 + SD + index * pitch + length / 2 for index in range(fingers)]
    for center in centers:
        box("poly", center - length / 2, -1.1, center + length / 2, width + 0.2)
        cut("licon", center, -0.8)
        cut("mcon", center, -0.8)
    box("poly", centers[0] - length / 2, -1.1, centers[-1] + length / 2, -0.5)
    box("npc", centers[0] - 0.185, -0.985, centers[-1] + 0.185, -0.615)
    box("li", centers[0] - 0.165, -0.965, centers[-1] + 0.165, -0.635)
    pin = centers[len(centers) // 2]
    box("met1", min(centers[0] - 0.145, pin - 0.3), -0.945, max(centers[-1] + 0.145, pin + 0.3), -0.655)
    cut("via1", pin, -0.8)
    box("met2", pin - 0.2, BOTTOM, pin + 0.2, -0.64)
    label("met2", gate, pin, BOTTOM + 0.2)

    # Leave one met3 stub for each bus on either side of the middle, so that neither strap
    # carries much more than half of the device current to its stub
    gap = STUB_GAP if right - x0 >= 2 * STUB + STUB_GAP else 0.4
    stub = grid(min(STUB, (right - x0 - gap) / 2))
    offset = (stub + gap) / 2
    middle_x = (x0 + right) / 2
    return right, [
        (source, grid(middle_x - offset), stub, upper, name),
        (drain, grid(middle_x + offset), stub, lower, name),
    ]


def ring(x0, y0, x1, y1, kind):
    """Tap ring around an inner box: p+ in a p-well or substrate, n+ in an n-well."""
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
    # Take the body up from the top-left corner
    pad = (x0 - TAP, y1, x0 - TAP + 0.8, y1 + TAP)
    cuts("via1", *pad, margin=0.1)
    box("met2", *pad)
    return pad


def devices(names, x0):
    """Place a group of devices side by side; return the stubs and the inner box."""
    stubs = []
    x = x0
    for name in names:
        right, terminals = mos(name, x)
        stubs += terminals
        x = right + 1.5
    height = max(DEVICES[name][2] for name in names)
    return stubs, (x0 - 1.0, -GATE_SIDE, x - 1.5 + 1.0, height + RING_GAP)


def body_stub(net, pad, owner):
    x0, y0, x1, y1 = pad
    return (net, (x0 + x1) / 2, x1 - x0, pad, owner)


def well(name):
    kind, body = DEVICES[name][0], DEVICES[name][7]
    if kind == "p":
        return ("nwell", body)
    return ("substrate",) if body == "VSS" else ("deep",)


def group(names, x0):
    """Draw one row group with its well and taps; return its stubs, right edge and top."""
    stubs = []
    kind = well(names[0])[0]
    if kind == "nwell":
        body = well(names[0])[1]
        left = x0 + WELL_MARGIN + TAP + 1.0
        terminals, inner = devices(names, left)
        pad = ring(*inner, "n")
        box("nwell", inner[0] - TAP - WELL_MARGIN, inner[1] - TAP - WELL_MARGIN,
            inner[2] + TAP + WELL_MARGIN, inner[3] + TAP + WELL_MARGIN)
        return terminals + [body_stub(body, pad, names[0])], inner[2] + TAP + WELL_MARGIN, inner[3] + TAP + WELL_MARGIN
    if kind == "substrate":
        left = x0 + TAP + 1.0
        terminals, inner = devices(names, left)
        pad = ring(*inner, "p")
        return terminals + [body_stub("VSS", pad, names[0])], inner[2] + TAP, inner[3] + TAP

    # Cut one n-well hole for each isolated p-well in a shared deep n-well
    holes = []
    x = x0 + DNW_OUTSIDE + DNW_INSIDE + HOLE_GAP + TAP + 1.0
    for name in names:
        terminals, inner = devices([name], x)
        pad = ring(*inner, "p")
        stubs += terminals + [body_stub(DEVICES[name][7], pad, name)]
        hole = (inner[0] - TAP - HOLE_GAP, inner[1] - TAP - HOLE_GAP,
                inner[2] + TAP + HOLE_GAP, inner[3] + TAP + HOLE_GAP)
        holes.append(hole)
        x = hole[2] + 2.0 + HOLE_GAP + TAP + 1.0
    bottom = min(hole[1] for hole in holes)
    ceiling = max(hole[3] for hole in holes)
    deep = (holes[0][0] - DNW_INSIDE, bottom - DNW_INSIDE, holes[-1][2] + DNW_INSIDE, ceiling + DNW_INSIDE)
    box("dnwell", *deep)
    outline = (deep[0] - DNW_OUTSIDE, deep[1] - DNW_OUTSIDE, deep[2] + DNW_OUTSIDE, deep[3] + DNW_OUTSIDE)
    box("nwell", outline[0], outline[1], outline[2], bottom)
    box("nwell", outline[0], ceiling, outline[2], outline[3])
    edges = [outline[0]] + [edge for hole in holes for edge in (hole[0], hole[2])] + [outline[2]]
    for left, right in zip(edges[0::2], edges[1::2]):
        box("nwell", left, bottom, right, ceiling)

    # Tap the n-well along its top band
    tap = (outline[0] + 0.5, ceiling + 0.725, outline[2] - 0.5, ceiling + 1.175)
    box("tap", *tap)
    box("li", *tap)
    box("met1", *tap)
    cuts("licon", *tap, margin=0.14)
    cuts("mcon", *tap, margin=0.14)
    box("nsdm", tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
    pad = (tap[0], tap[1], tap[0] + 0.8, tap[3])
    cuts("via1", *pad, margin=0.1)
    box("met2", *pad)
    stubs.append(body_stub(DNWELL_NET, pad, names[0]))
    return stubs, outline[2], outline[3]


def resistor(x0, y_center):
    """Horizontal res_high_po with slotted contacts at both ends; return its stubs."""
    head = 2.3
    y0, y1 = y_center - RREP_WIDTH / 2, y_center + RREP_WIDTH / 2
    body0, body1 = x0 + head, x0 + head + RREP_LENGTH
    x1 = body1 + head
    box("poly", x0, y0, x1, y1)
    box("polyres", body0, y0, body1, y1)
    box("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    box("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    stubs = []
    slots = int((RREP_WIDTH - 0.17 + 0.2) / 0.39 + 1e-6)
    spacing = (RREP_WIDTH - 0.17 - slots * 0.19) / max(1, slots - 1)
    heads = ((x0, body0 + 0.08), (body1 - 0.08, x1))
    for net, start, (left, right) in zip(RREP_ENDS, (body0 - 2.1, body1 + 0.1), heads):
        for slot in range(slots):
            y = y0 + 0.085 + slot * (0.19 + spacing)
            box("licon", start, y, start + 2.0, y + 0.19)
        contact = (start - 0.08, y0, start + 2.08, y1)

        # Cover the whole head with li1, because Magic's LEF gives the contact that extent
        # and the lef check wants every pin shape on drawn metal of its net
        box("li", left, y0, right, y1)
        cuts("mcon", *contact, margin=0.06)
        box("met1", *contact)
        cuts("via1", *contact, margin=0.1)
        box("met2", *contact)
        stubs.append((net, (contact[0] + contact[2]) / 2, 2.0, contact, "RREP"))
    return stubs, x1


# Place the device row
print("placing the device row")
stubs = []
x = 0.0
ceiling = 0.0
previous_deep = False
runs = []
for name in ROW:
    if runs and well(runs[-1][-1]) == well(name):
        runs[-1].append(name)
    else:
        runs.append([name])
for names in runs:
    deep = well(names[0]) == ("deep",)
    if x > 0:
        x += 5.0 if deep or previous_deep else 2.5
    group_stubs, x, height = group(names, x)
    stubs += group_stubs
    ceiling = max(ceiling, height)
    previous_deep = deep
row_right = x
box("hvi", -1.0, BOTTOM + 0.5, row_right + 1.0, ceiling + 1.0)
resistor_stubs, row_right = resistor(row_right + 4.0, 5.0)
stubs += resistor_stubs

# Stack the trunks up the channel, P1 and P2 sharing the top row
print("wiring the trunks")
drops = {net: center for net, center, width, pad, owner in stubs if (net, owner) in DROPS.items()}
trunk_y = {}
y = ceiling + 2.0
for net, (metal, width) in TRUNKS.items():
    if net in SHARED_ROW[1:]:
        trunk_y[net] = trunk_y[SHARED_ROW[0]]
        continue
    trunk_y[net] = y
    y += width + TRUNK_GAP
band = y


def span(net):
    edges = [(center - width / 2, center + width / 2)
             for stub_net, center, width, pad, owner in stubs if stub_net == net]
    if net in drops:
        edges.append((drops[net] - BUS / 2, drops[net] + BUS / 2))
    return min(edge[0] for edge in edges) - 0.5, max(edge[1] for edge in edges) + 0.5


spans = {net: span(net) for net in TRUNKS}
if spans[SHARED_ROW[0]][1] + 0.4 > spans[SHARED_ROW[1]][0]:
    raise SystemExit(f"error: the {' and '.join(SHARED_ROW)} trunks overlap in their shared row")
for net, (metal, width) in TRUNKS.items():
    x0, x1 = spans[net]
    y = trunk_y[net]
    box(metal, x0, y, x1, y + width)
    if net in PORTS:
        label(metal, net, x0 + 0.5, y + width / 2)

# Join each stub to its trunk, or X to a met3 band that joins the capacitor plate
for net, center, width, pad, owner in stubs:
    x0, x1 = center - width / 2, center + width / 2
    if net == MIM_PLATE:
        box("met3", x0, pad[1], x1, band + 1.0)
    else:
        metal, trunk_width = TRUNKS[net]
        y = trunk_y[net]
        box("met3", x0, pad[1], x1, y + trunk_width)
        cuts("via2" if metal == "met2" else "via3", x0, y, x1, y + trunk_width)
    cuts("via2", x0, pad[1], x1, pad[3])

# Draw the capacitor array with a ring of dummy units shorted to the plate
print("drawing the capacitor array")
pitch = MIM_SIDE + MIM_GAP
columns = MIM_COLUMNS + 2
rows = len(MIM_ROWS) + 2
array_width = columns * pitch - MIM_GAP
array_left = grid((row_right - array_width) / 2)
margin = 3.0
plate_bottom = band + 3.0
array_bottom = plate_bottom + margin
left = min(-2.0, array_left - margin)
right = max(row_right + 2.0, array_left + array_width + margin)
box("met3", left, band, right, plate_bottom)
box("met3", array_left - margin, plate_bottom,
    array_left + array_width + margin, array_bottom + rows * pitch - MIM_GAP + margin)
label("met3", MIM_PLATE, left + 1.0, band + 1.5)

# Keep met4 narrow over the top plates: Magic counts met4 over capm as coupling to the
# met3 plate, though the top plate screens it, and would add about 3 pF to each capacitor.
reach = MIM_SIDE / 2 - 2.0
half = 2.0

# Keep the plate contacts out from under the met5 buses, because Magic's rules flag
# a capm contact that a via4 overlaps
buses = [(drops[net] - BUS / 2 - 0.3, -1e6, drops[net] + BUS / 2 + 0.3, 1e6) for net in MIM_TOP.values()]
for row in range(rows):
    for column in range(columns):
        x0 = array_left + column * pitch
        y0 = array_bottom + row * pitch
        box("capm", x0, y0, x0 + MIM_SIDE, y0 + MIM_SIDE)
        xc, yc = x0 + MIM_SIDE / 2, y0 + MIM_SIDE / 2
        cuts("via3", xc - reach, yc - half, xc + reach, yc + half, margin=0.3, pitch=2.0, avoid=buses)
        if 0 < row < rows - 1 and 0 < column < columns - 1:
            continue
        # Short a dummy's top plate to the plate below, out past the array edge
        box("met4", xc - reach, yc - half, xc + reach, yc + half)
        if row == 0 or row == rows - 1:
            outward = -1 if row == 0 else 1
            edge = y0 if row == 0 else y0 + MIM_SIDE
            box("met4", xc - 2.0, yc, xc + 2.0, edge + outward * 2.2)
            cuts("via3", xc - 2.0, edge + outward * 0.6, xc + 2.0, edge + outward * 2.2)
        else:
            outward = -1 if column == 0 else 1
            edge = x0 if column == 0 else x0 + MIM_SIDE
            box("met4", xc, yc - 2.0, edge + outward * 2.2, yc + 2.0)
            cuts("via3", edge + outward * 0.6, yc - 2.0, edge + outward * 2.2, yc + 2.0)

# Join the top plates by one met4 strip a row and a met5 bus down to each trunk
strip_left = array_left + pitch + MIM_SIDE / 2 - reach
strip_right = array_left + MIM_COLUMNS * pitch + MIM_SIDE / 2 + reach
for letter, net in MIM_TOP.items():
    xc = drops[net]
    y = trunk_y[net]
    width = TRUNKS[net][1]
    drop = cuts("via4", xc - BUS / 2, y, xc + BUS / 2, y + width)
    rows_used = [index for index, name in enumerate(MIM_ROWS) if name == letter]
    for index in rows_used:
        yc = array_bottom + (index + 1) * pitch + MIM_SIDE / 2
        box("met4", strip_left, yc - half, strip_right, yc + half)
        strap = cuts("via4", xc - BUS / 2, yc - half, xc + BUS / 2, yc + half)
    top_row = array_bottom + (max(rows_used) + 1) * pitch + MIM_SIDE / 2
    box("met5", xc - BUS / 2, y, xc + BUS / 2, top_row + 2.5)
    print(f"{net}: {drop} via4 at the trunk, {strap} on each of {len(rows_used)} met4 strips")

# Write the cell
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
canvas.layout.write(str(OUTPUT))
bbox = canvas.cell.dbbox()
print(f"hfcs_bridge: {bbox.width():.2f} x {bbox.height():.2f} um, written to {OUTPUT.relative_to(ROOT)}")
