# Layout picture
import os

import pya

# klayout -zz -r tools/layout_png.py [-rd gds=FILE] [-rd png=FILE]
gds = globals().get("gds", "build/layout/logcore.gds")
png = globals().get("png", "doc/logcore_layout.png")
tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide the marker and implant layers, which cover the devices
hidden = {"TEXT", "HeatTrans", "HeatRes", "TRANS", "EXTBlock", "Substrate", "pSD", "nSD", "ThickGateOx", "SalBlock", "PolyRes", "EmWind", "nBuLay"}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if props.source_name and any(props.source_name.startswith(name) for name in hidden) or props.name and props.name.split(".")[0] in hidden:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

# write the picture
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 1000, 720)
print(f"layout_png: {gds} drawn to {png}, {os.path.getsize(png) // 1024} kB")
