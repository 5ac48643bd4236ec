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


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(dbu(tech.snap(box.left)), dbu(tech.snap(box.bottom)),
                             dbu(tech.snap(box.right)), dbu(tech.snap(box.top))))
    return region


def sort_met1(name, diff, met1, poly, tap):
    """Sort a device's met1 into drain and source stripes, gate pads above and tap bars below.

    Only that arrangement is read, so a gate pad below the diffusion, a shape across the
    diffusion's edge or a device with no gate pad is refused with the device's name.
    """
    poly_region = _region(poly)
    tap_region = _region(tap)
    stripes, pads, bars = [], [], []
    for box in met1:
        where = f"met1 at {box}"
        over_poly = not _region([box]).overlapping(poly_region).is_empty()
        over_tap = not _region([box]).overlapping(tap_region).is_empty()
        if box.bottom >= diff.top:
            if not over_poly:
                raise BulkdriveError(f"{name}: {where} lies above the diffusion but over no gate")
            pads.append(box)
        elif box.top <= diff.bottom:
            if over_poly:
                raise BulkdriveError(f"{name}: {where} is a gate pad below the diffusion; "
                                     "draw the device with its gate contacts on top only")
            if not over_tap:
                raise BulkdriveError(f"{name}: {where} lies below the diffusion but over no tap")
            bars.append(box)
        elif box.bottom >= diff.bottom and box.top <= diff.top:
            stripes.append(box)
        else:
            raise BulkdriveError(f"{name}: {where} crosses the edge of the diffusion at {diff}")
    if not pads:
        raise BulkdriveError(f"{name}: no met1 gate pad above the diffusion")
    if not stripes:
        raise BulkdriveError(f"{name}: no met1 stripe on the diffusion")
    stripes.sort(key=lambda box: box.left)
    pads.sort(key=lambda box: box.left)
    return stripes, pads, bars


def place_device(top, device_cell, x, y, mirror=False, name=None, flip=False):
    """Place a device with its origin at (x, y), mirrored about the y axis and flipped about
    the x axis if asked. Its metal is sorted in the device's own frame, so a flipped device
    has its gate pads below the diffusion."""
    name = name or device_cell.name
    rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}[bool(mirror), bool(flip)]
    top.insert(db.CellInstArray(device_cell.cell_index(), db.Trans(rotation, dbu(x), dbu(y))))
    own = db.DCplxTrans()
    diffs = _boxes(device_cell, "diff", own)
    if len(diffs) != 1:
        raise BulkdriveError(f"{name} has {len(diffs)} diffusion shapes, expected one")
    stripes, pads, bars = sort_met1(name, diffs[0], _boxes(device_cell, "met1", own),
                                    _boxes(device_cell, "poly", own), _boxes(device_cell, "tap", own))
    trans = db.DCplxTrans(db.DTrans(rotation, db.DVector(x, y)))
    moved = [box.transformed(trans) for box in diffs]
    wells = [box.transformed(trans) for box in _boxes(device_cell, "nwell", own)]
    stripes, pads, bars = ([box.transformed(trans) for box in group] for group in (stripes, pads, bars))
    stripes.sort(key=lambda box: box.left)
    pads.sort(key=lambda box: box.left)
    bbox = device_cell.dbbox().transformed(trans)
    well = wells[0] if wells else None
    for box in wells[1:]:
        well = well + box
    return Placed(well, moved[0], stripes, pads, bars, bbox)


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


def spread(first, second, count_first, count_second):
    """count_first and count_second labels in one sequence, each as evenly spread as it can be."""
    total = count_first + count_second
    sequence = []
    placed = 0
    for index in range(total):
        # Bresenham: the first label goes where its running share passes a whole unit.
        if (index + 1) * count_first // total > placed:
            sequence.append(first)
            placed += 1
        else:
            sequence.append(second)
    return sequence


def common_centroid(count_a, count_b):
    """One row of count_a units "A" and count_b units "B" whose centroids both lie on the
    row's centre, from left to right; None marks a dummy slot at the centre.

    Even counts mirror about the centre, and an odd count puts one unit at the centre. Two
    odd counts leave the centre slot to a dummy, and three units of each side sit at 1, 2 and
    3 slots from it, A at +1, +2 and -3 and B at -1, -2 and +3, so both sums come to zero.
    """
    for label, count in (("A", count_a), ("B", count_b)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise BulkdriveError(f"side {label} needs a whole number of units of at least 1, not {count!r}")
    if count_a % 2 and count_b % 2:
        if min(count_a, count_b) < 3:
            raise BulkdriveError(
                f"no common-centroid row holds {count_a}:{count_b} units: two odd counts need at "
                f"least 3 units on each side; draw {2 * count_a}:{2 * count_b} instead")
        outer = spread("A", "B", (count_a - 3) // 2, (count_b - 3) // 2)
        right = ["A", "A", "B"] + outer
        left = ["B", "B", "A"] + outer
        return left[::-1] + [None] + right
    half = spread("A", "B", count_a // 2, count_b // 2)
    middle = ["A"] if count_a % 2 else ["B"] if count_b % 2 else []
    return half[::-1] + middle + half


def centroid(row, label):
    """Mean slot of a label in a row, counted from the row's centre."""
    slots = [index - (len(row) - 1) / 2 for index, entry in enumerate(row) if entry == label]
    return sum(slots) / len(slots)
