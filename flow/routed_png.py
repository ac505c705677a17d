"""Picture of the routed selftest_seq for the datasheet, in the kit's layer colours."""

import os
import struct
import zlib

import pya

GDS = os.environ.get("GDS", "build/seq_flow/results/ihp-sg13g2/selftest_seq/base/6_final.gds")
PNG = os.environ.get("PNG", "doc/seq_flow_routed.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SOURCE = "flow/routed_png.py in KLayout, from the final GDS of flow/run.sh"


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
view.save_image(PNG, 640, 640)
add_text(PNG, "Software", SOURCE)
