# Current-sink DAC layout picture
import os
import struct
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout" / "dac_sink.gds"
PICTURE = ROOT / "doc" / "dac_sink_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
SIZE = 760
NOTE = "Made by layout/dac_sink_png.py from build/layout/dac_sink.gds."

# Draw the top cell with the kit's colours
print(f"reading {LAYOUT.relative_to(ROOT)}")
view = lay.LayoutView()
view.load_layout(str(LAYOUT))
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(PICTURE), SIZE, SIZE)


# Record the script in a text chunk after the header
def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)


png = PICTURE.read_bytes()
header_end = 8 + 8 + struct.unpack(">I", png[8:12])[0] + 4
png = png[:header_end] + chunk(b"tEXt", b"Comment\0" + NOTE.encode()) + png[header_end:]
PICTURE.write_bytes(png)
print(f"wrote {PICTURE.relative_to(ROOT)}, {len(png) // 1024} kB")
