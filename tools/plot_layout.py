from pathlib import Path

import pya

folder = Path(globals().get("folder", "build/layout"))
target = globals().get("png", "doc/layout_core.png")
width = int(globals().get("pixels", "1600"))

# drawn layers only, in the kit's colours
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}

# the two leaf cells side by side, bottoms aligned
layout = pya.Layout()
for name in ("dfb_core", "trim_dac"):
    layout.read(str(folder / f"{name}.gds"))
core, dac = layout.cell("dfb_core"), layout.cell("trim_dac")
top = layout.create_cell("drawn_core")
top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
shift = pya.DVector(core.dbbox().right - dac.dbbox().left + 10.0, core.dbbox().bottom - dac.dbbox().bottom)
top.insert(pya.DCellInstArray(dac.cell_index(), pya.DTrans(shift)))

view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = top
view.load_layer_props(str(Path(pya.Technology.technology_by_name("sg13g2").base_path()) / "sg13g2.lyp"))
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    properties.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = top.dbbox().enlarged(2.0, 2.0)
view.save_image_with_options(target, width, round(width * box.height() / box.width()), 0, 0, 0, box, False)
