import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.lay as lay

from .draw import read_gds
from .errors import BulkdriveError, PictureError
from .tech import pdk_root

# 1200 pixels put about 0.2 um on a pixel across a 250 um cell, which shows each device and
# strap. The bound keeps the committed picture small.
WIDTH = 1200
LIMIT = 400_000
BORDER = 0.03


def layer_file():
    root = pdk_root()
    path = root / "libs.tech" / "klayout" / "tech" / f"{root.name}.lyp"
    if not path.is_file():
        raise PictureError(f"no KLayout layer file at {path}")
    return path


def top_cell(gds):
    try:
        layout = read_gds(gds)
    except BulkdriveError as error:
        raise PictureError(str(error))
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise PictureError(f"{gds} has {len(tops)} top cells ({names}), not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise PictureError(f"{gds}: the top cell {tops[0].name} is empty")
    return tops[0].name, box


def draw(gds, png, width=WIDTH, limit=LIMIT):
    """A PNG of the GDS's top cell on white, at the given width and the cell's aspect."""
    if width < 100:
        raise PictureError(f"a width of {width} pixels is too small")
    name, box = top_cell(gds)
    layers = layer_file()
    target = box.enlarged(box.width() * BORDER, box.height() * BORDER)
    height = max(round(width * target.height() / target.width()), 1)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.active_cellview().cell_name = name
    try:
        view.load_layer_props(str(layers))
    except RuntimeError as error:
        raise PictureError(f"cannot read the layer file {layers}: {error}")
    if not any(True for _ in view.each_layer()):
        raise PictureError(f"the layer file {layers} holds no layer")
    view.max_hier()
    if not any(node.visible and not node.bbox().empty() for node in view.each_layer()):
        raise PictureError(f"no visible layer of {layers} holds a shape of {name}")

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{png.name}.", suffix=".png", dir=png.parent)
    os.close(handle)
    try:
        view.save_image_with_options(temporary, width, height, 0, 0, 0, target, False)
        size = os.path.getsize(temporary)
        if size == 0:
            raise PictureError(f"KLayout wrote no picture of {gds}")
        if size > limit:
            raise PictureError(f"the picture of {gds} takes {size} bytes at {width} pixels wide, "
                               f"over the bound of {limit}")
        os.replace(temporary, png)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return {"cell": name, "width": width, "height": height, "bytes": size}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.picture",
                                     description="a PNG of a GDS's top cell, drawn by KLayout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"pixels (default {WIDTH})")
    args = parser.parse_args(argv)
    try:
        made = draw(args.gds, args.png, args.width)
    except BulkdriveError as error:
        print(f"bulkdrive.picture: error: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {made['cell']}, {made['width']} by {made['height']} pixels, {made['bytes']} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
