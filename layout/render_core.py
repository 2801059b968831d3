import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZES = {"balun": (900, 470), "quad": (900, 500), "if_load": (600, 600)}

for name, (width, height) in SIZES.items():
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{name}.gds", 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(f"doc/{name}.png", width, height)
