"""Layout pictures for the documentation."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
    height = int(width * box.height() / box.width()) + 1

    # hide the implant, well-tap and text layers, which hide the wiring
    for layer in view.each_layer():
        if layer.source_layer in (7, 14, 40, 189) or layer.source_datatype in (2, 25):
            layer.visible = False
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height} pixels)")


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
