"""The DCO core's layout as a small PNG, drawn from the GDS by KLayout's own renderer.

Usage: $PYTHON_EXE layout/plot_layout.py build/layout/dco_core.gds doc/dco_core_layout.png ["caption"]

The cell is turned a quarter turn (the VP side at the bottom, the tail at the right) so that its long
axis runs across the page, and drawn with the kit's layer colours (sg13g2.lyp) for the layers that
show the floor plan: n-well, active, poly, Metal1 to Metal5, MIM and TopMetal1, with a caption
that names the run that made the GDS.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def main(gds, png, caption="", width=1800):
    source = db.Layout()
    source.read(gds)
    top = source.top_cell()
    # A copy turned by 90 degrees: the long (vertical) axis becomes horizontal.
    turned = db.Layout()
    turned.dbu = source.dbu
    view_top = turned.create_cell(top.name + "_view")
    for index in source.layer_indexes():
        info = source.get_info(index)
        target = turned.layer(info)
        region = db.Region(top.begin_shapes_rec(index))
        view_top.shapes(target).insert(region.transformed(db.Trans(db.Trans.R90)))
    box = cell_box = view_top.dbbox()
    if caption:
        # the caption as polygons below the cell, on a layer of its own (shown in black)
        text = db.TextGenerator.default_generator().text(caption, turned.dbu, 4.0)
        at = db.Trans(int(box.left / turned.dbu), int((box.bottom - 7.0) / turned.dbu))
        view_top.shapes(turned.layer(255, 0)).insert(text.transformed(at))
        box = view_top.dbbox()
    height = max(120, int(width * box.height() / box.width()) + 40)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(turned)
    view.cellview(index).set_cell_name(view_top.name)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    node = lay.LayerPropertiesNode()
    node.source = "255/0"
    node.fill_color = node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)
    print(f"wrote {png}: {width} x {height} px, cell {cell_box.height():.1f} x {cell_box.width():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "")
