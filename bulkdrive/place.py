from dataclasses import dataclass

import klayout.db as db

from . import tech
from .draw import dbu, layer
from .errors import BulkdriveError


@dataclass
class Placed:
    """Terminals of a placed device, in um of the top cell."""

    nwell: db.DBox
    diff: db.DBox
    stripes: list      # source and drain met1 stripes, left to right
    gate_pads: list    # met1 pads over the gate contacts
    tap_bars: list     # met1 bars over the device's own tap ring
    bbox: db.DBox

    @property
    def sources(self):
        return self.stripes[0::2]

    @property
    def drains(self):
        return self.stripes[1::2]


def load_device(layout, path):
    """Read a device GDS into the layout and return its cell."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(str(path))
    new = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
    tops = [cell for cell in new if cell.is_top()]
    if len(tops) != 1:
        raise BulkdriveError(f"{path} gave {len(tops)} new top cells, expected one")
    return tops[0]


def _boxes(cell, name, trans):
    layout = cell.layout()
    found = []
    iterator = cell.begin_shapes_rec(layer(layout, name))
    while not iterator.at_end():
        shape = iterator.shape()
        box = shape.dbbox().transformed(iterator.dtrans())
        found.append(box.transformed(trans))
        iterator.next()
    return found


def place_device(top, device_cell, x, y, mirror=False):
    """Place a device with its origin at (x, y), mirrored about the y axis if asked."""
    rotation = db.Trans.M90 if mirror else db.Trans.R0
    top.insert(db.CellInstArray(device_cell.cell_index(), db.Trans(rotation, dbu(x), dbu(y))))
    trans = db.DCplxTrans(db.DTrans(rotation, db.DVector(x, y)))
    diffs = _boxes(device_cell, "diff", trans)
    wells = _boxes(device_cell, "nwell", trans)
    if len(diffs) != 1:
        raise BulkdriveError(f"{device_cell.name} has {len(diffs)} diffusion shapes, expected one")
    diff = diffs[0]
    stripes, pads, bars = [], [], []
    for box in _boxes(device_cell, "met1", trans):
        if box.bottom >= diff.top:
            pads.append(box)
        elif box.top <= diff.bottom:
            bars.append(box)
        else:
            stripes.append(box)
    stripes.sort(key=lambda box: box.left)
    pads.sort(key=lambda box: box.left)
    bbox = device_cell.dbbox().transformed(trans)
    well = wells[0] if wells else None
    for box in wells[1:]:
        well = well + box
    return Placed(well, diff, stripes, pads, bars, bbox)


def snap_box(box):
    return db.DBox(tech.snap(box.left), tech.snap(box.bottom), tech.snap(box.right), tech.snap(box.top))


def extent(cell, name):
    """Bounding box in um of one layer of a cell, in the cell's own coordinates."""
    boxes = _boxes(cell, name, db.DCplxTrans())
    if not boxes:
        raise BulkdriveError(f"{cell.name} has no {name}")
    total = boxes[0]
    for box in boxes[1:]:
        total = total + box
    return total
