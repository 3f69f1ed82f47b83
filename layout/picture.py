"""Draws doc/layout.png: the built GDS of every drawn block side by side at one scale, with the
kit's layer colours and each cell's name and size above it."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)
from PIL import Image  # noqa: E402  (pillow comes with matplotlib)

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("kbq_vdba1", "kbq_vdba2", "kbq_outbuf", "kbq_dac")
HIDDEN = ("areaid", "boundary", "prBoundary", "pin", "label", "text")
GAP = 6.0      # um between cells
MARGIN = 4.0   # um round the row, and room for the names above it
PIXELS_PER_UM = 6


def assemble():
    """One layout whose top cell places every drawn block in a row, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_blocks")
    placed = []
    x = 0.0
    for name in CELLS:
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        if not gds.exists():
            sys.exit(f"error: {gds} is missing; run make layout first")
        part = db.Layout()
        part.read(str(gds))
        cell = part.cell(name)
        if cell is None:
            sys.exit(f"error: {gds} holds no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        placed.append((name, box.moved(shift.disp)))
        x += box.width() + GAP
    return layout, placed


def main():
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.exists():
        sys.exit(f"error: no layer properties at {properties}")
    layout, placed = assemble()
    bound = db.DBox()
    for _, box in placed:
        bound += box
    bound = bound.enlarged(MARGIN, MARGIN)
    bound.top += 2 * MARGIN  # room for the names

    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / "drawn_blocks.gds"
        layout.write(str(gds))
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(properties))
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.max_hier()
        # quieter picture: no marker layers
        layer = view.begin_layers()
        while not layer.at_end():
            node = layer.current()
            if any(word in node.name for word in HIDDEN):
                node.visible = False
            layer.next()
        width = int(bound.width() * PIXELS_PER_UM)
        height = int(bound.height() * PIXELS_PER_UM)
        image = Path(folder) / "drawn_blocks.png"
        view.save_image_with_options(str(image), width, height, 0, 0, 0, bound, False)
        pixels = plt.imread(str(image))

    figure, axes = plt.subplots(figsize=(width / 100, height / 100), dpi=100)
    axes.imshow(pixels, extent=(bound.left, bound.right, bound.bottom, bound.top))
    for name, box in placed:
        axes.text(box.center().x, box.top + 1.0, f"{name}\n{box.width():.1f} x {box.height():.1f} um",
                  ha="center", va="bottom", fontsize=8)
    axes.set_xlabel("um")
    axes.set_yticks([])
    figure.tight_layout()
    picture = ROOT / "doc" / "layout.png"
    figure.savefig(picture, dpi=100)
    # a palette of 64 colours keeps the committed picture small
    Image.open(picture).convert("RGB").quantize(colors=64).save(picture, optimize=True)
    print(f"wrote {picture.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
