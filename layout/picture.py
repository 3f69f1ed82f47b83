"""Draws doc/CELL_layout.png from each built GDS of the drawn blocks, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("kbq_vdba1", "kbq_vdba2", "kbq_outbuf", "kbq_dac")
HIDDEN = ("areaid", "boundary", "prBoundary", "pin", "label", "text")


def draw(cell, properties):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    picture = ROOT / "doc" / f"{cell}_layout.png"
    if not gds.exists():
        sys.exit(f"error: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # quieter picture: no marker layers
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if any(word in node.name for word in HIDDEN):
            node.visible = False
        layer.next()

    view.zoom_fit()
    view.save_image_with_options(str(picture), 900, 700, 0, 0, 0, db.DBox(), False)
    print(f"wrote {picture.relative_to(ROOT)}")


def main():
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.exists():
        sys.exit(f"error: no layer properties at {properties}")
    for cell in CELLS:
        draw(cell, properties)


if __name__ == "__main__":
    main()
