# Generates doc/core.png from build/gds/core.gds.
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {"Activ.drawing", "GatPoly.drawing", "NWell.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
         "Metal5.drawing", "TopMetal1.drawing", "MIM.drawing", "PolyRes.drawing"}


def main(source="build/gds/core.gds", target="doc/core.png", width="2800"):
    width = int(width)
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # LAYERS
    # Only the layers that tell the floorplan apart are drawn, which keeps the file small.
    for layer in view.each_layer():
        layer.visible = layer.name in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(target, width, height, 0, 1, 0, box, False)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")


main(*sys.argv[1:])
