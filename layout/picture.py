import os

import pya

gds = globals().get("gds", "build/gds/lna_core.gds")
png = globals().get("png", "doc/lna_core_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# implants and markers hide the devices at this scale
for layer in view.each_layer():
    if layer.source_layer in (7, 14, 28, 40, 51, 52, 63, 111, 128, 129) or layer.source_datatype != 0:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 560)
print(f"generated {png} from {gds}")
