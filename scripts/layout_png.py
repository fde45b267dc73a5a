"""Render the drawn cdac_array GDS to a small PNG for the README."""

import os
import struct
import sys
import zlib

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
NOTE = b"Comment\0Made by scripts/layout_png.py from the GDS that layout/cdac_array.tcl draws"


def add_note(path):
    # KLayout writes no text chunk, so one is put after the header
    with open(path, "rb") as handle:
        data = handle.read()
    chunk = struct.pack(">I", len(NOTE)) + b"tEXt" + NOTE + struct.pack(">I", zlib.crc32(b"tEXt" + NOTE))
    header_end = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main(gds, png, width=900, height=720):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    add_note(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
