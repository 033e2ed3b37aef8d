"""Pictures of the drawn cells for the datasheet: doc/layout_CELL.png from build/gds/CELL.gds, in the kit's colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def picture(gds, png, width=900, height=600):
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    for cell in sys.argv[3:]:
        picture(folder / f"{cell}.gds", out / f"layout_{cell}.png")
