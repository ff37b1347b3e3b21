# ==============================================================================
# plot.py  generates PNG pictures of drawn cells
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM    = 10.0
WIDTH_PX  = 1400
HEIGHT_PX = 1000
MARGIN    = 1.1


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: plot.py OUT.png CELL.gds ...")
    out, sources = argv[1], argv[2:]

    # the cells side by side, in the order given
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("layout_picture")
    x = 0.0
    for path in sources:
        if not os.path.isfile(path):
            sys.exit(f"missing layout {path}")
        block = db.Layout()
        block.read(path)
        source = block.top_cell()
        cell = core.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        shift = db.DCplxTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.show_layout(core, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    # a row of cells is as wide as the page, a tall macro as high as HEIGHT_PX
    box = top.dbbox()
    height = int(WIDTH_PX * box.height() / box.width() * MARGIN)
    width = WIDTH_PX
    if height > HEIGHT_PX:
        width = int(HEIGHT_PX * box.width() / box.height() * MARGIN)
        height = HEIGHT_PX
    view.save_image(out, width, max(height, 300))


if __name__ == "__main__":
    main(sys.argv)
