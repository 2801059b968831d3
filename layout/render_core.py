import json
import math
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZES = {"balun": (900, 470), "quad": (900, 500), "if_load": (600, 600)}
UM_PER_PIXEL = 0.2   # common scale of the datasheet's core picture


def open_view(name):
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{name}.gds", 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    return view


# PER-CELL PICTURES
# klayout -rd datasheet=FOLDER writes only the cells at the common scale, with
# their boxes in um, for the datasheet's picture of the core.
folder = globals().get("datasheet")

if folder is None:
    for name, (width, height) in SIZES.items():
        view = open_view(name)
        view.zoom_fit()
        view.save_image(f"doc/{name}.png", width, height)
else:
    os.makedirs(folder, exist_ok=True)
    boxes = {}
    for name in SIZES:
        view = open_view(name)
        box = view.cellview(0).cell.dbbox()
        width = math.ceil(box.width() / UM_PER_PIXEL)
        height = math.ceil(box.height() / UM_PER_PIXEL)
        target = pya.DBox(box.left, box.bottom, box.left + width * UM_PER_PIXEL, box.bottom + height * UM_PER_PIXEL)
        view.save_image_with_options(os.path.join(folder, f"{name}.png"), width, height, 0, 0, 0, target, False)
        boxes[name] = {"left": target.left, "bottom": target.bottom, "right": target.right, "top": target.top,
                       "cell_width_um": box.width(), "cell_height_um": box.height()}
    with open(os.path.join(folder, "boxes.json"), "w") as handle:
        json.dump(boxes, handle, indent=1)
