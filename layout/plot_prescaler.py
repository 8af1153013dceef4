# Layout picture for the README and the datasheet. Run by `make layout-plot`.
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from gerspan.plot_title import commit  # noqa: E402

GDS = os.environ.get("PRESCALER_GDS", "build/gds/prescaler.gds")
PNG = os.environ.get("PRESCALER_PNG", "doc/plots/prescaler_layout.png")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (63, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)

# title as a text on the TEXT layer above the cell, in the loaded copy only
cellview = view.active_cellview()
box = cellview.cell.dbbox()
title = pya.DText(f"make layout-plot, commit {commit()}: {os.path.basename(GDS)} from layout/prescaler.py",
                  pya.DTrans(box.left, box.top + 4))
title.size = 6
cellview.cell.shapes(cellview.layout().layer(63, 0)).insert(title)
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(lyp)
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    if (props.source_layer, props.source_datatype) in ((67, 0), (126, 0)):
        props.transparent = True
    view.set_layer_properties(iterator, props)
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("text-font", "0")
view.set_config("default-text-size", "4")
view.set_config("apply-text-trans", "true")
view.set_config("text-color", "#000000")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_box(pya.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 14))
view.save_image(PNG, 2400, 320)
print(f"wrote {PNG}", file=sys.stderr)
