# Layout picture of a drawn cell
import argparse
import os
import struct
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Picture side in pixels for each drawn cell
SIZES = {"hfcs_bridge": 900, "dac_sink": 760}

parser = argparse.ArgumentParser(description="Draw build/layout/CELL.gds into doc/CELL_layout.png.")
parser.add_argument("cell", choices=sorted(SIZES))
cell = parser.parse_args().cell
layout = ROOT / "build" / "layout" / f"{cell}.gds"
picture = ROOT / "doc" / f"{cell}_layout.png"
note = f"Made by layout/picture.py from {layout.relative_to(ROOT)}."
for needed in (layout, LAYER_PROPERTIES):
    if not needed.is_file():
        raise SystemExit(f"error: {needed} not found")

# Draw the top cell with the kit's colours
print(f"reading {layout.relative_to(ROOT)}")
view = lay.LayoutView()
view.load_layout(str(layout))
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(picture), SIZES[cell], SIZES[cell])


# Record the script in a text chunk after the header
def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)


png = picture.read_bytes()
header_end = 8 + 8 + struct.unpack(">I", png[8:12])[0] + 4
png = png[:header_end] + chunk(b"tEXt", b"Comment\0" + note.encode()) + png[header_end:]
picture.write_bytes(png)
print(f"wrote {picture.relative_to(ROOT)}, {len(png) // 1024} kB")
