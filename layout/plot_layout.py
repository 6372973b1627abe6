#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   PNG of a drawn cell with the kit layer colours
# ============================================================================
"""Usage: plot_layout.py CELL.gds PLOT.png [WIDTH_PX]

Runs under $PYTHON_EXE, which carries the klayout module.
"""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def tag(png, text):
    """Add a tEXt chunk after IHDR that names the generator."""
    data = png.read_bytes()
    body = b"Software\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 4 + 4 + 13 + 4
    png.write_bytes(data[:end_of_header] + chunk + data[end_of_header:])


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 700
    if not gds.is_file():
        print(f"plot_layout: {gds} not found", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    tag(png, f"layout/plot_layout.py from {gds.name}")
    print(f"{png}: {width} x {height} px from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
