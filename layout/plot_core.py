#!/usr/bin/env python3
# gopburst drawn core picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["gb_bias", "gb_input_switch", "gb_cal_loop", "gb_rect_pair", "gb_mirror_res", "gb_mirror_opamp", "gb_ota",
         "gb_integrator"]
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_core.py GDS_FOLDER OUT.png")
    folder, target = argv[1], argv[2]

    # Place the drawn cells side by side in one top cell
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gb_core")
    x = 0.0
    for name in CELLS:
        path = os.path.join(folder, name + ".gds")
        print(f"plot_core: reading {path}")
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 5.0

    # Keep only the drawing layers, coloured by the kit's layer properties
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in SHOWN:
            layout.clear_layer(index)
    view = lay.LayoutView()
    view.load_layout_into = None
    cellview = view.create_layout(False)
    view.cellview(cellview).layout().assign(layout)
    view.cellview(cellview).cell_name = "gb_core"
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1600, 600)
    print(f"plot_core: wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
