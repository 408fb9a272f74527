import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers only (wells, diffusion, poly, resistor marks, metals, MIM)
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (28, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (126, 0), (36, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    layout = view.active_cellview().layout()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = 800
    width = max(200, round(height * box.width() / box.height()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
