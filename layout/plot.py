# ============================================================================
# plot.py  --  PNG of a GDS cell for the documents
# ============================================================================
"""Renders a GDS cell with KLayout's LayoutView, headless.

    python layout/plot.py build/gds/core.gds doc/core_layout.png [cell] [width_px]

The kit's layer properties give KLayout's colours where $PDK_ROOT has them.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)}
SCALE_UM = 50
# Room below the cell for the scale bar, as a share of the cell's height
BAR_ROOM = 0.06


def scale_bar(view, box):
    """A ruler of SCALE_UM below the cell's lower left corner, labelled in um."""
    ruler = lay.Annotation()
    y = box.bottom - box.height() * BAR_ROOM / 2
    ruler.p1 = db.DPoint(box.left, y)
    ruler.p2 = db.DPoint(box.left + SCALE_UM, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.fmt = "%d um" % SCALE_UM
    ruler.main_position = lay.Annotation.PositionCenter
    view.insert_annotation(ruler)


def main(gds, png, cell=None, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.add_missing_layers()
    layout = view.cellview(0).layout()
    if cell:
        view.select_cell(layout.cell(cell).cell_index(), 0)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = bool(info) and (info.layer, info.datatype) in SHOWN
        props.transparent = False
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    top = layout.cell(cell) if cell else layout.top_cell()
    box = top.dbbox()
    # The view must show the bar's room below the cell
    shown = db.DBox(box.left, box.bottom - box.height() * BAR_ROOM, box.right, box.top)
    height = int(width * shown.height() / shown.width())
    view.resize(width, height)
    view.set_config("ruler-color", "#000000")
    scale_bar(view, box)
    view.zoom_box(shown.enlarged(box.width() * 0.01, box.height() * 0.01))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    print("wrote %s (%d x %d px)" % (png, width, height))


if __name__ == "__main__":
    args = sys.argv[1:]
    if len(args) < 2:
        sys.exit(__doc__)
    main(args[0], args[1], args[2] if len(args) > 2 else None, int(args[3]) if len(args) > 3 else 1400)
