import math
from pathlib import Path

import klayout.db as db

from . import tech
from .errors import BulkdriveError

R = tech.RULES

# A tap ring just wide enough for one row of contacts with the tap's enclosure on both sides.
RING_WIDTH = R["licon.1"] + 2 * R["licon.7"]

# Tap rings and strips take a contact every few um, not a full row. Magic's RC extraction makes
# every contact on a net that ties many devices a node of its own, and full rows gave the OTA's
# supplies tens of thousands of resistors. At tens of nanoamps and 0.6 V the taps' own
# resistance is of no account.
TAP_CONTACT_SPACE = 10.0

# Via pads take the two-edge enclosure on all four sides, so any pair of adjacent edges holds.
VIA1_PAD = R["via.1a"] + 2 * max(R["via.5a"], R["m2.5"])


def dbu(value):
    if not tech.on_grid(value):
        raise BulkdriveError(f"coordinate {value:.6f} um is off the {tech.GRID} um grid")
    return int(round(value * 1000))


def new_layout(top_name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(top_name)


def layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    if x2 <= x1 or y2 <= y1:
        raise BulkdriveError(f"empty {name} rectangle ({x1}, {y1}, {x2}, {y2})")
    cell.shapes(layer(layout, name)).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def cut_row(cell, name, x1, y1, x2, y2, size, space):
    """Square cuts of one size, as many as fit, centred in the box."""
    counts = []
    for length in (x2 - x1, y2 - y1):
        count = math.floor((length + space) / (size + space) + 1e-9)
        if count < 1:
            raise BulkdriveError(f"no {name} cut of {size} um fits in ({x1}, {y1}, {x2}, {y2})")
        counts.append(count)
    pitch = size + space
    spans = [counts[0] * pitch - space, counts[1] * pitch - space]
    start_x = tech.snap(x1 + (x2 - x1 - spans[0]) / 2)
    start_y = tech.snap(y1 + (y2 - y1 - spans[1]) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = tech.snap(start_x + i * pitch)
            y = tech.snap(start_y + j * pitch)
            rect(cell, name, x, y, tech.snap(x + size), tech.snap(y + size))
    return counts[0] * counts[1]


def via1(cell, x, y):
    """A via1 centred at (x, y) with its met1 and met2 pads."""
    half_cut = R["via.1a"] / 2
    half_pad = VIA1_PAD / 2
    rect(cell, "via1", x - half_cut, y - half_cut, x + half_cut, y + half_cut)
    rect(cell, "met1", x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    rect(cell, "met2", x - half_pad, y - half_pad, x + half_pad, y + half_pad)


# Pads of a via stack hold met3.6's and met4.4a's least area of 0.24 um2.
STACK_PAD = 0.5
STACK_METALS = ("met1", "met2", "met3", "met4")
STACK_VIAS = (("via1", R["via.1a"]), ("via2", R["via2.1a"]), ("via3", R["via3.1"]))


def via_stack(cell, x, y, bottom="met1"):
    """Vias from the bottom metal up to met4, centred at (x, y), with pads of one size on every
    metal. Returns the pad's size."""
    if bottom not in STACK_METALS[:-1]:
        raise BulkdriveError(f"a via stack starts on met1, met2 or met3, not on {bottom}")
    first = STACK_METALS.index(bottom)
    pad = tech.snap(max(VIA1_PAD, R["via2.1a"] + 2 * R["via2.4a"], R["via3.1"] + 2 * R["via3.5"],
                   R["m3.1"], R["m4.1"], STACK_PAD))
    half = pad / 2
    for name in STACK_METALS[first:]:
        rect(cell, name, tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half))
    for name, size in STACK_VIAS[first:]:
        rect(cell, name, tech.snap(x - size / 2), tech.snap(y - size / 2), tech.snap(x + size / 2), tech.snap(y + size / 2))
    return pad


def strap(cell, stripes, y):
    """A met2 strap at height y over vias on the centres of the stripes. Returns its centre x."""
    half_pad = VIA1_PAD / 2
    xs = [tech.snap(stripe.center().x) for stripe in stripes]
    for x in xs:
        via1(cell, x, y)
    rect(cell, "met2", min(xs) - half_pad, y - half_pad, max(xs) + half_pad, y + half_pad)
    return tech.snap((min(xs) + max(xs)) / 2)


def gate_bar(cell, pads):
    """A met1 bar joining the gate pads, which share one height. Returns the bar's centre y."""
    rect(cell, "met1", min(p.left for p in pads), pads[0].bottom, max(p.right for p in pads), pads[0].top)
    return tech.snap(pads[0].center().y)


def ring_sides(x1, y1, x2, y2, width):
    """The four sides of a ring of the given width around the inner box."""
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def tap_ring(cell, kind, x1, y1, x2, y2):
    """A closed tap ring around the inner box, contacted up to met1. Returns its outer box."""
    if kind not in ("p", "n"):
        raise BulkdriveError(f"tap ring kind must be 'p' or 'n', not {kind!r}")
    width = RING_WIDTH
    grow = R["psd.5b"] if kind == "p" else R["nsd.5b"]
    implant = "psdm" if kind == "p" else "nsdm"
    for side in ring_sides(x1 + grow, y1 + grow, x2 - grow, y2 - grow, width + 2 * grow):
        rect(cell, implant, *side)
    inset = R["licon.7"]
    clear = R["ct.2"]
    for index, (a, b, c, d) in enumerate(ring_sides(x1, y1, x2, y2, width)):
        for name in ("tap", "li", "met1"):
            rect(cell, name, a, b, c, d)
        if index < 2:
            box = (a + inset, b + inset, c - inset, d - inset)
        else:
            # Side contacts keep their spacing from the rows of the top and bottom sides.
            box = (a + inset, b + clear, c - inset, d - clear)
        cut_row(cell, "licon", *box, R["licon.1"], TAP_CONTACT_SPACE)
        cut_row(cell, "mcon", *box, R["ct.1"], TAP_CONTACT_SPACE)
    return (x1 - width, y1 - width, x2 + width, y2 + width)


def label(cell, metal, text, x, y):
    layout = cell.layout()
    cell.shapes(layer(layout, f"{metal}.label")).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def write_gds(layout, path):
    layout.write(str(path))


def read_gds(path):
    """Read a GDS file whole. A missing, empty or unreadable file fails with its path."""
    path = Path(path)
    if not path.is_file():
        raise BulkdriveError(f"{path}: no such GDS file")
    if path.stat().st_size == 0:
        raise BulkdriveError(f"{path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BulkdriveError(f"{path}: cannot be read as GDS ({str(error).strip()})")
    return layout
