# Picture of the drawn coarse stage for the datasheet, from build/gds/coarse_stage.gds.

import os
import sys

import klayout.lay as lay

GDS = "build/gds/coarse_stage.gds"
PNG = "doc/coarse_stage_layout.png"
LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawing layers worth showing at this scale; text, pins and markers stay hidden
SHOWN = {(1, 0), (5, 0), (31, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
         (36, 0), (128, 0)}


def main(width=1400):
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(PNG, width, height)


if __name__ == "__main__":
    main(*[int(a) for a in sys.argv[1:]])
