# ==============================================================================
# plot_layout.py  Generates doc/img/ycore_layout.png from the ycore GDS
# ==============================================================================
# klayout -zz -r doc/plot_layout.py [-rd gds=FILE -rd png=FILE -rd width=PIXELS]

import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
settings = globals()
gds = settings.get("gds", os.path.join(root, "build", "gds", "ycore.gds"))
png = settings.get("png", os.path.join(root, "doc", "img", "ycore_layout.png"))
width = int(settings.get("width", 900))
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
view.max_hier()

# the PCells' device texts and marker layers only clutter the picture
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    if props.source_layer in (51, 52, 63):
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"plot_layout: {png}")
