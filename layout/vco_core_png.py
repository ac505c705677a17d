"""Picture of build/gds/vco_core.gds for the datasheet, in the kit's layer colours."""

import os

import pya

GDS = "build/gds/vco_core.gds"
PNG = os.environ.get("PNG", "doc/vco_core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 640)
