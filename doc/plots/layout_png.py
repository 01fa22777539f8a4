#!/usr/bin/env python3
"""Renders a drawn block's GDS to a small PNG for the datasheet, in the kit's layer colours.

Usage (KLayout's Python module, e.g. $PYTHON_EXE):
    $PYTHON_EXE doc/plots/layout_png.py build/layout/pair.gds doc/img/layout_pair.png [--width 800]

The GDS's one top cell is drawn with every hierarchy level expanded, on a white background,
with the layer properties of the kit ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp;
layers not in it get KLayout's defaults), and a scale bar below the cell. Prints one caption
line: cell, size in um, scale bar, image size. Exits non-zero when the GDS is missing or
unreadable, it has no single top cell, the layer properties are missing, or no PNG is written.
"""
import argparse
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
MARGIN = 0.04       # blank border, as a fraction of the cell's larger side
BAR_ROOM = 0.07     # height below the cell kept for the scale bar, as a fraction of its width
MAX_ASPECT = 4.0    # a very long cell gets room above and below, so that it stays legible


class LayoutPngError(RuntimeError):
    pass


def bar_length(width_um):
    """A 1, 2 or 5 x 10^k um bar of about a fifth of the cell's width."""
    target = width_um / 5.0
    k = math.floor(math.log10(target))
    for m in (5, 2, 1):
        if m * 10**k <= target:
            return m * 10**k
    return 10**k


def render(gds, png, width_px):
    if not os.path.isfile(gds):
        raise LayoutPngError(f"missing GDS {gds}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LayoutPngError("PDK_ROOT is not set: no layer properties")
    lyp = os.path.join(pdk, LYP)
    if not os.path.isfile(lyp):
        raise LayoutPngError(f"missing layer properties {lyp}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")       # port labels would hide the small cells
    view.set_config("ruler-color", "#000000")
    try:
        idx = view.load_layout(gds, True)
    except RuntimeError as e:
        raise LayoutPngError(f"cannot read {gds}: {e}")
    cv = view.cellview(idx)
    ly = cv.layout()
    tops = ly.top_cells()
    if len(tops) != 1:
        raise LayoutPngError(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    cv.cell = top
    bbox = top.dbbox()
    if bbox.empty() or bbox.width() <= 0 or bbox.height() <= 0:
        raise LayoutPngError(f"top cell {top.name} of {gds} is empty")
    view.load_layer_props(lyp, True)
    view.max_hier()

    w, h = bbox.width(), bbox.height()
    m = MARGIN * max(w, h)
    bar_room = BAR_ROOM * w
    box = db.DBox(bbox.left - m, bbox.bottom - m - bar_room, bbox.right + m, bbox.top + m)
    if box.width() / box.height() > MAX_ASPECT:
        extra = (box.width() / MAX_ASPECT - box.height()) / 2
        box = db.DBox(box.left, box.bottom - extra, box.right, box.top + extra)

    bar = bar_length(w)
    y_bar = bbox.bottom - m - 0.6 * bar_room
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(bbox.left, y_bar)
    ruler.p2 = db.DPoint(bbox.left + bar, y_bar)
    ruler.style = lay.Annotation.StyleRuler
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.fmt = f"{bar:g} um"
    view.insert_annotation(ruler)

    view.zoom_box(box)
    height_px = max(1, round(width_px * box.height() / box.width()))
    out_dir = os.path.dirname(os.path.abspath(png))
    os.makedirs(out_dir, exist_ok=True)
    if os.path.exists(png):
        os.remove(png)
    view.save_image_with_options(png, width_px, height_px, 0, 2, 0, box, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise LayoutPngError(f"no image written to {png}")
    size_kb = os.path.getsize(png) / 1024
    print(f"{top.name}: {w:.2f} x {h:.2f} um, all levels shown, scale bar {bar:g} um; "
          f"{os.path.basename(png)} {width_px} x {height_px} px, {size_kb:.0f} kB")
    return size_kb


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=800, help="image width in pixels (800)")
    args = ap.parse_args(argv)
    if args.width < 100:
        raise LayoutPngError("width below 100 px")
    render(args.gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutPngError as e:
        print(f"layout_png: {e}", file=sys.stderr)
        sys.exit(1)
