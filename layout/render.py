"""Render drawn blocks to small PNGs: build/layout/CELL.gds to doc/layout/CELL.png.

Usage: $PYTHON_EXE layout/render.py CELL [CELL ...]
"""

import os
import sys

import klayout.lay as lay

WIDTH = 640
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Implants, markers and text only clutter a picture this small.
HIDDEN = ("nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid", "boundary", "text",
          "pin", "label", "prbndry", "mask", "cfom", "nsm")


def render(cell, root="."):
    source = os.path.join(root, "build", "layout", cell + ".gds")
    target = os.path.join(root, "doc", "layout", cell + ".png")
    if not os.path.isfile(source):
        raise FileNotFoundError(f"{source}: no layout, run make layout first")
    if not os.path.isfile(LAYERS):
        raise FileNotFoundError(f"{LAYERS}: the kit's layer properties are missing")

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        if any(word in (layer.name or "").lower() for word in HIDDEN):
            layer.visible = False
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(100, round(WIDTH * box.height() / box.width()))
    os.makedirs(os.path.dirname(target), exist_ok=True)
    view.save_image_with_options(target, WIDTH, height, 1, 1, 1, box, False)
    return target


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    for cell in argv[1:]:
        print(render(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
