import os
import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parents[1]
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900

BLOCKS = ("mulvref_prereg", "mulvref_ibias", "mulvref_core", "mulvref_startup", "mulvref_pdsw", "mulvref")

for name in BLOCKS:
    if not (ROOT / "build" / "gds" / f"{name}.gds").is_file():
        continue
    view = pya.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / f"{name}.gds"), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(ROOT / "doc" / f"{name}_layout.png"), WIDTH, max(height, 200))
