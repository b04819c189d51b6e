import os
import pya

gds = "build/gds/colamp_integrator.gds"
png = "doc/colamp_integrator_layout.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width = 900

# VIEW
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# FRAME
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(width * box.height() / box.width())
view.zoom_box(box)

os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
