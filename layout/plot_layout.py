# Kokarev layout picture

import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/kokarev_core.gds")
PNG = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/kokarev_core_layout.png")
WIDTH = 800

# layer, datatype, colour, dither pattern (0 solid, 5 and up hatched)
LAYERS = [
    ("NWell", 31, 0, 0xd8e8ff, 0),
    ("Activ", 1, 0, 0x4caf50, 0),
    ("GatPoly", 5, 0, 0xd32f2f, 0),
    ("PolyRes", 128, 0, 0xe57373, 0),
    ("Metal1", 8, 0, 0x1e63c8, 9),
    ("Metal2", 10, 0, 0x9c27b0, 5),
    ("Metal3", 30, 0, 0xff9800, 6),
    ("Metal4", 50, 0, 0x795548, 5),
    ("MIM", 36, 0, 0x607d8b, 13),
    ("TopMetal1", 126, 0, 0xb0a000, 14),
]


def add_text(path, key, text):
    data = path.read_bytes()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = data.rindex(b"IEND") - 4
    path.write_bytes(data[:end] + chunk + data[end:])


# draw every level of the cell
print(f"reading {GDS}")
view = lay.LayoutView()
view.load_layout(str(GDS), False)
view.clear_layers()
for name, layer, datatype, colour, pattern in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.name = name
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# save it at the layout's aspect ratio, marked with its source
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(PNG), WIDTH, height, 0, 0, 0, db.DBox(), False)
add_text(PNG, "Comment", f"Drawn by layout/plot_layout.py from {GDS}, which layout/{GDS.stem}.tcl writes")
print(f"wrote {PNG}, {WIDTH} x {height} pixels, {PNG.stat().st_size // 1024} kB")
