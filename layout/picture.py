#!/usr/bin/env python3
import argparse
import math
import os
import sys
import textwrap
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import provenance  # noqa: E402

SHOWN = ("65/20", "66/20", "67/20", "68/20", "69/20")
LABEL_LAYER = (255, 0)
DBU = 0.001


class PictureError(RuntimeError):
    pass


def kit_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise PictureError(f"{path}: no layer properties of the kit")
    return path


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: {error}") from None
    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == path.stem]
    if named:
        return layout, named[0]
    if len(tops) != 1:
        raise PictureError(f"{path}: {len(tops)} top cells and none named {path.stem}")
    return layout, tops[0]


def round_length(span_um):
    """A 1, 2 or 5 times a power of ten, near a fifth of the span."""
    target = span_um / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def compose(paths, caption, pixels):
    """The cells in a row, their names above, a scale bar and the caption below, and the box to show."""
    picture = db.Layout()
    picture.dbu = DBU
    top = picture.create_cell("deskew_cells")
    placed = []
    x = 0.0
    for path in paths:
        source, cell = read_cell(path)
        copy = picture.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        if box.empty():
            raise PictureError(f"{path}: cell {cell.name} is empty")
        gap = max(1.0, 0.15 * box.width())
        placed.append((cell.name, box, x))
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + gap
    width = x - gap
    height = max(box.height() for _, box, _ in placed)

    # The view's font keeps its size in pixels, so rows are spaced in pixels
    # too, and a name wider than its cell widens the picture.
    right = width
    for _ in range(2):
        scale = 1.06 * right / pixels
        right = max([width] + [left + 8 * (len(name) + 1) * scale for name, _, left in placed])
    margin = 0.03 * right
    row = 16 * scale
    label = top.shapes(picture.layer(*LABEL_LAYER))
    for name, box, left in placed:
        label.insert(db.DText(name, db.DTrans(db.DVector(left, box.height() + 0.3 * row))))
    bar = round_length(width)
    y = -row
    label.insert(db.DBox(0, y - 0.25 * row, bar, y))
    label.insert(db.DText(f"{bar:g} um", db.DTrans(db.DVector(bar + 0.5 * row, y - 0.6 * row))))
    lines = textwrap.wrap(caption, max(40, int(pixels / 9)))
    for number, line in enumerate(lines):
        label.insert(db.DText(line, db.DTrans(db.DVector(0, y - (2.0 + number) * row))))
    shown = db.DBox(-margin, y - (2.5 + len(lines)) * row, right + margin, height + 1.5 * row)
    return picture, top, shown


def render(picture, top, shown, out, pixels):
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("grid-show-ruler", "false"),
                       ("text-visible", "true"), ("text-color", "#000000"), ("apply-text-trans", "false")):
        view.set_config(key, value)
    index = view.show_layout(picture, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(kit_properties()))
    found = set()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        source = node.source.split("@")[0]
        node.visible = source in SHOWN
        found.update({source} & set(SHOWN))
        layer.next()
    missing = set(SHOWN) - found
    if missing:
        raise PictureError(f"the kit's layer properties lack {', '.join(sorted(missing))}")
    node = lay.LayerProperties()
    node.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@{index + 1}"
    node.fill_color = node.frame_color = 0x202020
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(shown)
    view.save_image(str(out), pixels, round(pixels * shown.height() / shown.width()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="drawn cells side by side with their names and a scale bar")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("gds", nargs="*", help="GDS files, one cell each")
    args = parser.parse_args(argv)
    try:
        if not args.gds:
            raise PictureError("no GDS given")
        commit = provenance.commit()
        command = provenance.command(__file__, sys.argv[1:] if argv is None else argv)
        caption = f"layout, commit {commit}: {command}"
        picture, top, shown = compose(args.gds, caption, args.width)
        render(picture, top, shown, args.out, args.width)
    except (PictureError, provenance.ProvenanceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"picture: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
