"""PNG plots of the drawn core cells, made from the GDS that `make layout` writes.

Run with $PYTHON_EXE (it has the klayout module):
    $PYTHON_EXE layout/plot.py build/layout doc/plots
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ["lm_quad", "lm_mirror", "lm_rfstage"]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH_PX = 900


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(120, int(WIDTH_PX * box.height() / box.width()))
    view.save_image(str(png), WIDTH_PX, height)


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} GDS_FOLDER PNG_FOLDER", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    target.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        gds = source / f"{cell}.gds"
        if not gds.is_file():
            print(f"no layout {gds}", file=sys.stderr)
            return 1
        plot(gds, target / f"{cell}.png")
        print(f"wrote {target / cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
