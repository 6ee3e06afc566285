"""Pictures of the drawn cells in doc/, rendered from build/layout by make plots with the klayout module."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lna_core", "lna_bias", "lna_capbank", "numtune_macro")
LONGEST = 560
MARGIN = 0.02
CAPTION_PIXELS = 50
LABEL_PIXELS = 24
CAPTION_LAYER = db.LayerInfo(1000, 0, "caption")


def render(cell, gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout, top = view.cellview(0).layout(), view.cellview(0).cell
    if top is None or top.name != cell or top.bbox().empty():
        raise SystemExit(f"{gds} holds no drawn top cell {cell}")

    # image size
    box = top.dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    if box.width() >= box.height():
        width, height = LONGEST, round(LONGEST * box.height() / box.width())
    else:
        width, height = round(LONGEST * box.width() / box.height()), LONGEST
    scale = box.width() / width

    # caption below the cell
    # The view skips a text whose origin sits exactly on the edge of the picture, so the caption
    # starts a few pixels in.
    lines = [f"{cell}, drawn layout", "built by make layout", "rendered by make plots"]
    shapes = top.shapes(layout.layer(CAPTION_LAYER))
    for number, line in enumerate(lines):
        text = db.DText(line, box.left + 4 * scale, box.bottom - (4 + 14 * number) * scale)
        text.valign = db.VAlign.VAlignTop
        shapes.insert(text)
    view.add_missing_layers()
    for layer in view.each_layer():
        if layer.source_layer == CAPTION_LAYER.layer and layer.source_datatype == CAPTION_LAYER.datatype:
            layer.fill_color = layer.frame_color = 0x303030

    # Port labels are drawn at a fixed size and reach past the cell, so pad the right and top edges
    target = db.DBox(box.left, box.bottom - CAPTION_PIXELS * scale, box.right + LABEL_PIXELS * scale, box.top + LABEL_PIXELS * scale)
    view.save_image_with_options(str(png), width + LABEL_PIXELS, height + CAPTION_PIXELS + LABEL_PIXELS, 0, 0, 0, target, False)


def main(folder=ROOT / "build" / "layout", out=ROOT / "doc"):
    for cell in CELLS:
        gds = Path(folder) / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"no {gds}; run make layout first")
        render(cell, gds, Path(out) / f"{cell}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
