import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/column_slice.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/column_slice.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only, so the implants and markers do not hide the devices
shown = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
    iterator.next()

box = layout.top_cell().dbbox().enlarged(0.3, 0.3)
height = 1600
width = int(height * box.width() / box.height())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height}, {os.path.getsize(png) // 1024} kB")
