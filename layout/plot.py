"""Draw a cell's GDS as a PNG with the kit's layer colours: plot.py CELL.gds OUT.png [hidden layers]."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
hidden = set(sys.argv[3].split(",")) if len(sys.argv) > 3 else set()
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# the boundary and marker layers hide the devices under them
for props in view.each_layer():
    name = props.source_name.split("@")[0] if props.source_name else ""
    if props.name in hidden or name in hidden or (props.source_layer, props.source_datatype) in {(63, 0), (189, 0), (111, 0)}:
        props.visible = False

view.zoom_fit()
box = view.box()
aspect = box.height() / max(box.width(), 1e-9)
width = 600
view.save_image(png, width, max(200, int(width * aspect)))
