# ============================================================================
# render.py    PNG picture of a drawn block for the datasheet
# ============================================================================

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(gds, png, width=1200, height=400):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: render.py GDS PNG [WIDTH HEIGHT]")
    size = [int(value) for value in sys.argv[3:5]] or [1200, 400]
    render(sys.argv[1], sys.argv[2], *size)
