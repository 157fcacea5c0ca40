#------------------------------------------------------------------------------
# layout_png.py: picture of a GDS layout in the kit's colours
#------------------------------------------------------------------------------
# python3 tools/layout_png.py CELL.gds LAYERS.lyp OUT.png [WIDTH]
# Draws the top cell flattened, with the layer colours and patterns of the
# kit's KLayout layer file; markers and implants that cover whole rows are
# hidden so that devices and wiring stay readable.
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {  # (layer, datatype): drawn over most of the cell, hides the rest
    (64, 20),  # nwell
    (93, 44),  # nsdm
    (94, 20),  # psdm
    (81, 4),  # areaid
    (125, 44),  # lvtn
    (78, 44),  # hvtp
    (235, 4),  # prBoundary
}


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: layout_png.py CELL.gds LAYERS.lyp OUT.png [WIDTH]")
    gds, lyp, out = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 600
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    layout = view.cellview(0).layout()
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        hide = info is None or (info.layer, info.datatype) in HIDDEN
        props.visible = not hide
        shown += not hide
        view.set_layer_properties(it, props)
        it.next()
    if shown == 0:
        sys.exit(f"layout_png: no layer of {gds} is drawn")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(out, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv)
