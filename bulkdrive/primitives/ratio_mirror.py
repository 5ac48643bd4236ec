import math
from dataclasses import dataclass

import klayout.db as db

from .. import draw, schematic, tech
from ..errors import BulkdriveError
from ..magic import Device
from ..netlist import Instance, Subckt
from ..place import common_centroid, extent, load_device, place_device

# No tap ring of the device's own, so the cell's guard ring is the only body contact.
DEVICE_OPTIONS = (("guard", 0), ("topc", 1), ("botc", 0))

LEVELS = ("lower", "upper")
SIDES = ("a", "b")


@dataclass(frozen=True)
class Unit:
    """One finger of one device, the step in which a side of a row grows."""

    w: float
    l: float


@dataclass(frozen=True)
class Counts:
    lower_a: int
    lower_b: int
    upper_a: int
    upper_b: int

    def __post_init__(self):
        for level in LEVELS:
            for side in SIDES:
                value = getattr(self, f"{level}_{side}")
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise BulkdriveError(f"{level} {side.upper()} needs a whole number of units of at "
                                         f"least 1, not {value!r}")

    def row(self, level):
        return getattr(self, f"{level}_a"), getattr(self, f"{level}_b")


class Levels:
    """A lower and an upper level of one flavour, each made of units of its own size."""

    def unit(self, level):
        return getattr(self, level)

    def unit_device(self, level):
        unit = self.unit(level)
        return Device(self.flavour, unit.w, unit.l, 1, DEVICE_OPTIONS)

    def devices(self):
        return [self.unit_device(level) for level in LEVELS]


@dataclass(frozen=True)
class RatioMirror(Levels):
    """Two composite sides A and B: the lower devices in one common-centroid row at
    lower_a:lower_b units, the upper devices in another at upper_a:upper_b, joined at the
    inner nodes XA and XB, with dummies at both ends of each row and rows of dummies above
    and below. A PMOS mirror sits in one n-well tied to B."""

    name: str
    flavour: str
    lower: Unit
    upper: Unit
    counts: Counts

    ports = ("DA", "XA", "DB", "XB", "G", "S", "B")

    def __post_init__(self):
        object.__setattr__(self, "flavour", tech.full_name(self.flavour))
        for level in LEVELS:
            self.arrangement(level)
            try:
                self.unit_device(level)
            except BulkdriveError as error:
                raise BulkdriveError(f"{self.name}, {level} unit: {error}")

    @property
    def pmos(self):
        return "pfet" in self.flavour

    @property
    def guard_rings(self):
        return (("n" if self.pmos else "p", "B"),)

    @property
    def well_ports(self):
        return ("B",) if self.pmos else ()

    def arrangement(self, level):
        """The row's slots from left to right: "A", "B" or None for a dummy, end dummies included."""
        try:
            middle = common_centroid(*self.counts.row(level))
        except BulkdriveError as error:
            raise BulkdriveError(f"{self.name}, {level} row: {error}")
        return [None] + middle + [None]

    def dummies(self, level):
        """Dummies of a row's unit: those in the row and the whole row of dummies beside it."""
        row = self.arrangement(level)
        return row.count(None) + len(row)

    def subckt(self):
        instances = []
        nets = {
            ("lower", "a"): ("XA", "G", "S", "B"),
            ("lower", "b"): ("XB", "G", "S", "B"),
            ("upper", "a"): ("DA", "G", "XA", "B"),
            ("upper", "b"): ("DB", "G", "XB", "B"),
        }
        for level in LEVELS:
            unit = self.unit(level)
            for side in SIDES:
                count = getattr(self.counts, f"{level}_{side}")
                instances.append(Instance(f"{level}_{side}", nets[level, side], self.flavour,
                                          {"w": tech.snap(count * unit.w), "l": unit.l, "nf": count}))
        for level in LEVELS:
            unit = self.unit(level)
            count = self.dummies(level)
            instances.append(Instance(f"{level}_dummies", ("B", "B", "B", "B"), self.flavour,
                                      {"w": tech.snap(count * unit.w), "l": unit.l, "nf": count}))
        return Subckt(self.name, self.ports, instances)

    def layout(self, device_gds):
        return _layout(self, device_gds)


@dataclass(frozen=True)
class Sides:
    """The devices of a block's netlist that make one mirror: lower and upper, side A and B."""

    lower_a: str
    lower_b: str
    upper_a: str
    upper_b: str


def units_of(instance, unit, flavour, subckt):
    """Whole units in a device of a netlist; any other width, length or flavour is refused."""
    name = instance.name
    model = instance.model.lower()
    if model != tech.full_name(flavour).lower():
        raise BulkdriveError(f"{name} in {subckt} is a {instance.model}, not a {tech.full_name(flavour)}")
    values = {}
    for key in ("w", "l"):
        text = instance.parameters.get(key)
        if text is None:
            raise BulkdriveError(f"{name} in {subckt} gives no {key.upper()}")
        try:
            values[key] = schematic.parameter_number(text)
        except ValueError:
            raise BulkdriveError(f"{name} in {subckt}: {key.upper()}={text} is not a number")
    for key in ("m", "mult"):
        text = instance.parameters.get(key)
        if text is not None and not schematic.is_one(text):
            raise BulkdriveError(f"{name} in {subckt}: {key}={text}; repeat the instance instead")
    if not math.isclose(values["l"], unit.l, abs_tol=1e-6):
        raise BulkdriveError(f"{name} in {subckt}: L={values['l']:g} um, but its unit is {unit.w:g}/{unit.l:g}")
    units = values["w"] / unit.w
    if abs(units - round(units)) > 1e-6 or round(units) < 1:
        raise BulkdriveError(f"{name} in {subckt}: W={values['w']:g} um is {units:g} units of "
                             f"{unit.w:g}/{unit.l:g}, not a whole number")
    return int(round(units))


def instances_by_device(text, cell):
    """The instances of one subcircuit of a netlist, by the lower-case name of the device they
    belong to: m7a for XM7a_3_ and for XM7a written whole."""
    _, subckts = schematic.read_netlist(text)
    if cell.lower() not in subckts:
        raise BulkdriveError(f"the netlist holds no subcircuit {cell}")
    instances = {}
    for instance in subckts[cell.lower()].instances:
        name = schematic.device_name(instance.name).lower()
        instances.setdefault(name[1:] if name.startswith("x") else name, []).append(instance)
    return instances


def counts_from_netlist(text, cell, sides, lower, upper, flavour):
    """The four unit counts of one mirror, from the widths of its devices in a netlist, each
    device written whole or as its units."""
    instances = instances_by_device(text, cell)
    counts = {}
    for level, unit in (("lower", lower), ("upper", upper)):
        for side in SIDES:
            device = getattr(sides, f"{level}_{side}")
            found = instances.get(device.lower(), [])
            if not found:
                raise BulkdriveError(f"{cell} holds no device named {device}")
            counts[f"{level}_{side}"] = sum(units_of(instance, unit, flavour, cell) for instance in found)
    return Counts(**counts)


R = tech.RULES

# Inside the guard ring, the same 0.5 um as the ring cells keep around their device.
CLEARANCE = 0.5

# Met2 tracks of a channel lie a via pad and a met2 space apart, and the nearest via pad
# keeps this much from the diffusion on either side of the channel.
TRACK_PITCH = tech.snap(draw.VIA1_PAD + R["m2.2"])
CHANNEL_EDGE = 0.2

# A tap strip keeps this much from the bounding box of a row, so that its implant clears the
# row's, and a via pad of a channel keeps this much from the strip.
TAP_GAP = 0.3
STRIP_GAP = 0.1

# A riser column is one via pad wide, this far from the widest row.
RISER_GAP = 0.3

# Met1 laid past the end of a stripe where a bridge or an extension joins it.
OVERLAP = 0.1

HALF_PAD = draw.VIA1_PAD / 2

# Nets of a unit's stripes, left to right, in the lower and upper rows.
STRIPE_NETS = {
    "lower": {"A": ("S", "XA"), "B": ("S", "XB")},
    "upper": {"A": ("XA", "DA"), "B": ("XB", "DB")},
}
TRACKS = {"lower": ("XA", "XB", "S", "B"), "upper": ("XA", "XB", "DA", "DB", "B")}


def _flipped(low, high, flip):
    return (-high, -low) if flip else (low, high)


class Frame:
    """A unit device's extents in its own frame, flipped about the x axis if asked."""

    def __init__(self, cell, flip):
        box = cell.dbbox()
        diffusion = extent(cell, "diff")
        self.box = _flipped(box.bottom, box.top, flip)
        self.diffusion = _flipped(diffusion.bottom, diffusion.top, flip)
        self.pitch = tech.snap(diffusion.width() + R["difftap.3"])


class Row:
    """One row of unit devices at a common pitch, centred on x = 0."""

    def __init__(self, top, cell, slots, y, flip, name):
        self.slots = slots
        self.flip = flip
        self.name = name
        pitch = Frame(cell, flip).pitch
        count = len(slots)
        self.placed = [place_device(top, cell, tech.snap((i - (count - 1) / 2) * pitch), y, flip=flip, name=name)
                       for i in range(count)]

    @property
    def box(self):
        box = self.placed[0].bbox
        for placed in self.placed[1:]:
            box = box + placed.bbox
        return box

    def units(self):
        return list(zip(self.slots, self.placed))


def bridge(cell, placed, flip, reach=None):
    """Met1 over a dummy's gate pads and the ends of both its stripes, out to reach if given."""
    left = min(stripe.left for stripe in placed.stripes)
    right = max(stripe.right for stripe in placed.stripes)
    if flip:
        bottom = reach if reach is not None else min(pad.bottom for pad in placed.gate_pads)
        top = placed.diff.bottom + OVERLAP
    else:
        bottom = placed.diff.top - OVERLAP
        top = reach if reach is not None else max(pad.top for pad in placed.gate_pads)
    draw.rect(cell, "met1", left, tech.snap(bottom), right, tech.snap(top))


def unit_nets(stripe_nets, slot, placed, dummy="B", mirrored=False):
    """Nets of a unit's stripes, left to right: stripe_nets by its slot, a dummy's both on
    dummy. In a mirrored row a unit right of the centre takes them in reverse order."""
    nets = tuple(stripe_nets[slot]) if slot else (dummy, dummy)
    if mirrored and placed.diff.center().x > 0:
        nets = nets[::-1]
    return nets


def channel(cell, row, tracks, stripe_nets, upward, dummy="B", mirrored=False):
    """Met2 tracks beside a row, one a net from the row outward, each stripe carried by met1 to
    its net's track. stripe_nets gives the nets of a unit's stripes by its slot, and a dummy's
    go to dummy; a mirrored row wires its right half as the mirror image of its left (see
    unit_nets). Returns each net's track height and the x of its vias."""
    edge = row.placed[0].diff.top if upward else row.placed[0].diff.bottom
    sign = 1 if upward else -1
    heights = {net: tech.snap(edge + sign * (CHANNEL_EDGE + HALF_PAD + index * TRACK_PITCH))
               for index, net in enumerate(tracks)}
    xs = {net: [] for net in heights}
    for slot, placed in row.units():
        nets = unit_nets(stripe_nets, slot, placed, dummy, mirrored)
        if len(placed.stripes) != 2:
            raise BulkdriveError(f"{row.name} has {len(placed.stripes)} met1 stripes, expected two")
        for stripe, net in zip(placed.stripes, nets):
            y = heights[net]
            x = tech.snap(stripe.center().x)
            if upward:
                draw.rect(cell, "met1", stripe.left, tech.snap(stripe.top - OVERLAP), stripe.right, tech.snap(y + HALF_PAD))
            else:
                draw.rect(cell, "met1", stripe.left, tech.snap(y - HALF_PAD), stripe.right, tech.snap(stripe.bottom + OVERLAP))
            draw.via1(cell, x, y)
            xs[net].append(x)
    return heights, xs


def track(cell, y, x1, x2):
    draw.rect(cell, "met2", tech.snap(x1 - HALF_PAD), tech.snap(y - HALF_PAD),
              tech.snap(x2 + HALF_PAD), tech.snap(y + HALF_PAD))


def cover(cell, name, window):
    """One rectangle of a layer over all of its shapes in the devices inside the window."""
    layout = cell.layout()
    shapes = cell.begin_shapes_rec_touching(draw.layer(layout, name), window.to_itype(layout.dbu))
    shapes.min_depth = 1
    region = db.Region(shapes) & db.Region(window.to_itype(layout.dbu))
    if region.is_empty():
        return
    box = region.bbox().to_dtype(layout.dbu)
    draw.rect(cell, name, tech.snap(box.left), tech.snap(box.bottom), tech.snap(box.right), tech.snap(box.top))


def strip(cell, kind, x1, x2, y):
    """A tap strip from one side of the guard ring to the other, contacted to li."""
    width = draw.RING_WIDTH
    left, right = tech.snap(x1 - width), tech.snap(x2 + width)
    top = tech.snap(y + width)
    grow = R["psd.5b"] if kind == "p" else R["nsd.5b"]
    draw.rect(cell, "psdm" if kind == "p" else "nsdm", tech.snap(left - grow), tech.snap(y - grow),
              tech.snap(right + grow), tech.snap(top + grow))
    draw.rect(cell, "tap", left, y, right, top)
    draw.rect(cell, "li", left, y, right, top)
    inset = R["licon.7"]
    draw.cut_row(cell, "licon", tech.snap(x1 + inset), tech.snap(y + inset), tech.snap(x2 - inset),
                 tech.snap(top - inset), R["licon.1"], draw.TAP_CONTACT_SPACE)


def unit_cells(layout, primitive, device_gds):
    """Each level's unit device read into the layout, a device shared by both levels once."""
    cells = {}
    for level in LEVELS:
        device = primitive.unit_device(level)
        if device not in cells:
            cells[device] = load_device(layout, device_gds[device])
    return {level: cells[primitive.unit_device(level)] for level in LEVELS}


def guard_ring(cell, kind, box, riser_x):
    """A ring on B around the box, CLEARANCE outside the riser columns at -riser_x and riser_x.
    Returns the ring's inner box and its outer box."""
    x1 = tech.snap(-riser_x - HALF_PAD - CLEARANCE)
    x2 = -x1
    y1 = tech.snap(box.bottom - CLEARANCE)
    y2 = tech.snap(box.top + CLEARANCE)
    outer = draw.tap_ring(cell, kind, x1, y1, x2, y2)
    draw.label(cell, "met1", "B", 0, tech.snap(y1 - draw.RING_WIDTH / 2))
    return (x1, y1, x2, y2), outer


def lay_tracks(cell, heights, xs, risers, ring_x):
    """Each net's track from its first via to its last, out to its riser where it has one, and
    B's out to the ring on both sides."""
    for net, y in heights.items():
        left, right = min(xs[net]), max(xs[net])
        if net in risers:
            left, right = min(left, risers[net]), max(right, risers[net])
        elif net == "B":
            left, right = -ring_x, ring_x
            draw.via1(cell, left, y)
            draw.via1(cell, right, y)
        track(cell, y, left, right)


def riser(cell, x, low, high):
    """A met1 column joining two tracks of one net."""
    draw.via1(cell, x, low)
    draw.via1(cell, x, high)
    draw.rect(cell, "met1", tech.snap(x - HALF_PAD), tech.snap(low - HALF_PAD), tech.snap(x + HALF_PAD),
              tech.snap(high + HALF_PAD))


def gate_plate(cell, rows, net="G"):
    """A met2 plate over vias on the gate pads of every unit that is no dummy, labelled with
    the gate's net."""
    vias = []
    for row in rows:
        for slot, placed in row.units():
            if slot is None:
                continue
            for pad in placed.gate_pads:
                y = pad.top - HALF_PAD if row.flip else pad.bottom + HALF_PAD
                x = tech.snap(pad.center().x)
                draw.via1(cell, x, tech.snap(y))
                vias.append((x, tech.snap(y)))
    xs = [x for x, _ in vias]
    ys = [y for _, y in vias]
    draw.rect(cell, "met2", tech.snap(min(xs) - HALF_PAD), tech.snap(min(ys) - HALF_PAD),
              tech.snap(max(xs) + HALF_PAD), tech.snap(max(ys) + HALF_PAD))
    draw.label(cell, "met2", net, 0, tech.snap((min(ys) + max(ys)) / 2))


def strips_and_implants(cell, kind, ring, strips, rows):
    """Tap strips across the ring at the heights given, and each row's implants as one rectangle."""
    x1, _, x2, _ = ring
    for y in strips:
        strip(cell, kind, x1, x2, y)
    for row in rows:
        for name in ("nsdm", "psdm", "lvtn"):
            cover(cell, name, row.box)


def _layout(mirror, device_gds):
    layout, top = draw.new_layout(mirror.name)
    cell_of = unit_cells(layout, mirror, device_gds)

    # rows from the bottom up, with a tap strip in every gap between them
    strips = []
    rows = {}

    def place(key, level, flip, bottom, diffusion_bottom=None):
        frame = Frame(cell_of[level], flip)
        y = bottom - frame.box[0]
        if diffusion_bottom is not None:
            y = max(y, diffusion_bottom - frame.diffusion[0])
        slots = mirror.arrangement(level)
        if key not in LEVELS:
            slots = [None] * len(slots)
        rows[key] = Row(top, cell_of[level], slots, tech.snap(y), flip, mirror.unit_device(level).description)
        return rows[key]

    def add_strip(bottom):
        strips.append(tech.snap(bottom))
        return tech.snap(bottom + draw.RING_WIDTH)

    below = place("bottom", "lower", True, bottom=0.0)
    strip_top = add_strip(below.box.top + TAP_GAP)
    tracks = len(TRACKS["lower"])
    channel_top = strip_top + STRIP_GAP + draw.VIA1_PAD + (tracks - 1) * TRACK_PITCH + CHANNEL_EDGE
    lower = place("lower", "lower", False, bottom=strip_top + TAP_GAP, diffusion_bottom=channel_top)
    strip_top = add_strip(lower.box.top + TAP_GAP)
    upper = place("upper", "upper", True, bottom=strip_top + TAP_GAP)
    tracks = len(TRACKS["upper"])
    channel_top = upper.placed[0].diff.top + CHANNEL_EDGE + draw.VIA1_PAD + (tracks - 1) * TRACK_PITCH
    strip_top = add_strip(max(channel_top + STRIP_GAP, upper.box.top + TAP_GAP))
    place("top", "upper", False, bottom=strip_top + TAP_GAP)

    # dummies in the device rows
    for key in LEVELS:
        for slot, placed in rows[key].units():
            if slot is None:
                bridge(top, placed, rows[key].flip)

    # channels
    lower_heights, lower_xs = channel(top, rows["lower"], TRACKS["lower"], STRIPE_NETS["lower"], upward=False)
    upper_heights, upper_xs = channel(top, rows["upper"], TRACKS["upper"], STRIPE_NETS["upper"], upward=True)

    # guard ring
    box = rows["bottom"].box
    for key in ("lower", "upper", "top"):
        box = box + rows[key].box
    riser_x = tech.snap(box.right + RISER_GAP + HALF_PAD)
    kind = mirror.guard_rings[0][0]
    ring, outer = guard_ring(top, kind, box, riser_x)
    x1, y1, x2, y2 = ring
    ring_side_x = tech.snap(x2 + draw.RING_WIDTH / 2)

    # dummy rows tied to the ring
    for placed in rows["bottom"].placed:
        bridge(top, placed, True, reach=tech.snap(y1 - OVERLAP))
    for placed in rows["top"].placed:
        bridge(top, placed, False, reach=tech.snap(y2 + OVERLAP))

    # tracks, risers and ring taps
    risers = {"XA": -riser_x, "XB": riser_x}
    lay_tracks(top, lower_heights, lower_xs, risers, ring_side_x)
    lay_tracks(top, upper_heights, upper_xs, risers, ring_side_x)
    for net, x in risers.items():
        riser(top, x, lower_heights[net], upper_heights[net])
    for net in ("S", "XA", "XB"):
        draw.label(top, "met2", net, 0 if net == "S" else tech.snap(lower_xs[net][0]), lower_heights[net])
    for net in ("DA", "DB"):
        draw.label(top, "met2", net, tech.snap(upper_xs[net][0]), upper_heights[net])

    # gate plate over vias on the active pads
    gate_plate(top, [rows[key] for key in LEVELS])

    # tap strips across the ring, so that no diffusion lies far from a tap
    strips_and_implants(top, kind, ring, strips, rows.values())
    if mirror.pmos:
        grow = R["difftap.10"]
        x1o, y1o, x2o, y2o = outer
        draw.rect(top, "nwell", tech.snap(x1o - grow), tech.snap(y1o - grow), tech.snap(x2o + grow), tech.snap(y2o + grow))
    return layout
