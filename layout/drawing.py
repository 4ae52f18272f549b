# Layout drawing primitives
import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "hvi": (75, 20),
    "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "polyres": (66, 13), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}

# Cuts: size, spacing, enclosure by the metal below and above
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.085),
    "via3": (0.2, 0.2, 0.09, 0.09),
    "via4": (0.8, 0.8, 0.19, 0.31),
}


def grid(value):
    return round(value * 200) / 200


class Canvas:
    """One top cell in its own layout, drawn on the 5 nm grid."""

    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)
        self.layer_index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        self.cell.shapes(self.layer_index[layer]).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        position = db.DTrans(db.DVector(grid(x), grid(y)))
        self.cell.shapes(self.layer_index[layer + ".label"]).insert(db.DText(text, position))

    def cuts(self, layer, x0, y0, x1, y1, margin=None, pitch=None, avoid=()):
        """Fill a rectangle with a centred array of cuts, leaving out those that touch an avoided box."""
        size, space, below, above = CUTS[layer]
        margin = max(below, above) if margin is None else margin
        pitch = pitch or size + space
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
        left = grid((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = grid((y0 + y1 - (rows - 1) * pitch - size) / 2)
        count = 0
        for column in range(columns):
            for row in range(rows):
                x = grid(left + column * pitch)
                y = grid(bottom + row * pitch)
                if any(x < a1 and x + size > a0 and y < b1 and y + size > b0 for a0, b0, a1, b1 in avoid):
                    continue
                self.box(layer, x, y, x + size, y + size)
                count += 1
        return count

    def cut(self, layer, x, y):
        """One cut centred on a grid point."""
        half = CUTS[layer][0] / 2
        x, y = grid(x), grid(y)
        self.box(layer, x - half, y - half, x + half, y + half)
