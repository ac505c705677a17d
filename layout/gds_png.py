"""Picture of a GDS for the datasheet, in the kit's layer colours.

    GDS=FILE PNG=FILE WIDTH=N HEIGHT=N SOURCE=TEXT klayout -zz -r layout/gds_png.py
"""

import os
import struct
import zlib

import pya

GDS = os.environ["GDS"]
PNG = os.environ["PNG"]
WIDTH = int(os.environ["WIDTH"])
HEIGHT = int(os.environ["HEIGHT"])
SOURCE = os.environ["SOURCE"]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def add_text(path, key, text):
    """Insert a tEXt chunk right after the PNG header chunk."""
    data = open(path, "rb").read()
    end = 8 + 4 + 4 + 13 + 4
    body = b"tEXt" + key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    with open(path, "wb") as file:
        file.write(data[:end] + chunk + data[end:])


view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
add_text(PNG, "Software", SOURCE)
