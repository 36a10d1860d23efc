import os
import pya

# run as: klayout -zz -r layout/core_png.py [-rd gds=...] [-rd png=...]
gds = globals().get("gds", "build/gds/core.gds")
png = globals().get("png", "doc/core_layout.png")
lyp = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1400, 1000)
