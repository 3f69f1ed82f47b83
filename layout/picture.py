"""Draws doc/kbq_vdba1_layout.png from the built GDS, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "kbq_vdba1.gds"
PICTURE = ROOT / "doc" / "kbq_vdba1_layout.png"
HIDDEN = ("areaid", "boundary", "prBoundary", "pin", "label", "text")


def main():
    if not GDS.exists():
        sys.exit(f"error: {GDS} is missing; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.exists():
        sys.exit(f"error: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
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
    view.save_image_with_options(str(PICTURE), 900, 700, 0, 0, 0, db.DBox(), False)
    print(f"wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
