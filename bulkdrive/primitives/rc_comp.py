from dataclasses import dataclass

import klayout.db as db

from .. import draw, tech
from ..errors import BulkdriveError
from ..magic import Passive
from ..netlist import Instance, Subckt
from ..place import extent, load_device

R = tech.RULES
RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# Straight bodies with no guard of their own, joined in series on met1 by the cell. A snaked
# body extracts longer than the netlist, because each bend adds about 0.26 um.
RESISTOR_OPTIONS = (("snake", 0), ("guard", 0))

# The top plate's net leaves the capacitor on met4 and comes down to met1 in a via stack that
# keeps capm.11 from every plate, with this much to spare.
STACK_CLEARANCE = tech.snap(R["capm.11"] + 0.66)

# Gaps in um: between the resistor and the stack or the plates, between the plates' met4 bars,
# and between the cell's shapes and its guard ring.
RESISTOR_GAP = 3.0
BAR_WIDTH = 1.0
BAR_GAP = 0.5

# The top plates' bar and riser are wider than 3 um, so that they and the plates count as one
# large met4 to met4.5a, which a narrow bar joined to a plate's edge does not.
WIDE_BAR = 3.2

CLEARANCE = 1.0

# The kit's MIM units keep capm.2b, 1.2 um, between their bottom plates.
PLATE_GAP = 1.2


@dataclass(frozen=True)
class RcComp:
    """A res_xhigh_po from A to the MIM's top plate and the MIM's bottom plate on B, with the
    resistor's body on VSS inside a p+ ring. The resistor is drawn as straight bodies of
    l / segments each, and the capacitor as rows x columns units of w_capacitor square."""

    name: str
    l: float
    segments: int
    w_capacitor: float
    rows: int
    columns: int
    w_resistor: float = 0.35

    ports = ("A", "B", "VSS")
    guard_rings = (("p", "VSS"),)
    well_ports = ()

    def __post_init__(self):
        for label in ("segments", "rows", "columns"):
            value = getattr(self, label)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise BulkdriveError(f"{self.name}: {label} must be a whole number of at least 1, not {value!r}")
        if not tech.on_grid(self.l / self.segments):
            raise BulkdriveError(f"{self.name}: l = {self.l:g} um in {self.segments} segments is "
                                 f"{self.l / self.segments:g} um each, off the {tech.GRID} um grid")
        try:
            self.resistor
            self.capacitor
        except BulkdriveError as error:
            raise BulkdriveError(f"{self.name}: {error}")

    @property
    def resistor(self):
        return Passive(RESISTOR, self.w_resistor, tech.snap(self.l / self.segments),
                       (("nx", self.segments),) + RESISTOR_OPTIONS)

    @property
    def capacitor(self):
        return Passive(CAPACITOR, self.w_capacitor, self.w_capacitor, (("nx", 1), ("ny", 1)))

    @property
    def units(self):
        return self.rows * self.columns

    def devices(self):
        return [self.resistor, self.capacitor]

    def subckt(self):
        instances = [Instance("R", ("A", "top", "VSS"), RESISTOR, {"w": self.w_resistor, "l": self.l})]
        for index in range(self.units):
            instances.append(Instance(f"C{index + 1}", ("top", "B"), CAPACITOR,
                                      {"w": self.w_capacitor, "l": self.w_capacitor}))
        return Subckt(self.name, self.ports, instances)

    def layout(self, device_gds):
        return _layout(self, device_gds)


def _shapes(cell, name):
    """Merged shapes of one layer of a cell, as boxes in um, from left to right and bottom up."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(draw.layer(layout, name))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def _capacitor_parts(cell, name):
    """The unit's bottom plate on met3, its top plate on met4 and the met4 strip that contacts
    the bottom plate, read from the kit's drawing."""
    plates = _shapes(cell, "met3")
    metal4 = _shapes(cell, "met4")
    capm = _shapes(cell, "capm")
    if len(plates) != 1 or len(capm) != 1 or len(metal4) != 2:
        raise BulkdriveError(f"{name}: expected one met3 plate, one capm and two met4 shapes, found "
                             f"{len(plates)}, {len(capm)} and {len(metal4)}")
    top, strip = sorted(metal4, key=lambda box: box.width(), reverse=True)
    if not capm[0].contains(top.center()) or capm[0].contains(strip.center()):
        raise BulkdriveError(f"{name}: the wider met4 shape is not over the capm, so the plates are not where expected")
    return plates[0], capm[0], top, strip


def _resistor_heads(cell, name, segments):
    """The met1 heads at the two ends of each body, from left to right, as (bottom, top) pairs."""
    heads = _shapes(cell, "met1")
    if len(heads) != 2 * segments:
        raise BulkdriveError(f"{name}: expected {2 * segments} met1 heads, found {len(heads)}")
    pairs = []
    for index in range(segments):
        bottom, top = sorted(heads[2 * index:2 * index + 2], key=lambda box: box.bottom)
        if abs(bottom.center().x - top.center().x) > 1e-6:
            raise BulkdriveError(f"{name}: the heads of body {index} are not one above the other")
        pairs.append((bottom, top))
    return pairs


def _layout(cell_spec, device_gds):
    layout, top = draw.new_layout(cell_spec.name)
    resistor = load_device(layout, device_gds[cell_spec.resistor])
    capacitor = load_device(layout, device_gds[cell_spec.capacitor])
    plate, capm, top_plate, strip = _capacitor_parts(capacitor, cell_spec.capacitor.description)
    heads = _resistor_heads(resistor, cell_spec.resistor.description, cell_spec.segments)

    # capacitor units, with room between rows for two met4 bars
    pitch_x = tech.snap(plate.width() + PLATE_GAP)
    pitch_y = tech.snap(plate.height() + BAR_WIDTH + WIDE_BAR + 3 * BAR_GAP)
    origins = []
    for row in range(cell_spec.rows):
        for column in range(cell_spec.columns):
            x = tech.snap(column * pitch_x - plate.left)
            y = tech.snap(row * pitch_y - plate.bottom)
            top.insert(db.CellInstArray(capacitor.cell_index(), db.Trans(draw.dbu(x), draw.dbu(y))))
            origins.append((row, x, y))
    array_left = 0.0
    array_right = tech.snap((cell_spec.columns - 1) * pitch_x + plate.width())

    # plate bars, top plates below each row and bottom plates above it
    riser_left = tech.snap(array_left - BAR_GAP - WIDE_BAR)
    riser_right = tech.snap(array_right + BAR_GAP + BAR_WIDTH)
    top_bars, bottom_bars = [], []
    for row in range(cell_spec.rows):
        base = row * pitch_y
        top_y = tech.snap(base - BAR_GAP - WIDE_BAR)
        bottom_y = tech.snap(base + plate.height() + BAR_GAP)
        top_bars.append(top_y)
        bottom_bars.append(bottom_y)
        draw.rect(top, "met4", riser_left, top_y, tech.snap(array_right), tech.snap(top_y + WIDE_BAR))
        draw.rect(top, "met4", array_left, bottom_y, riser_right, tech.snap(bottom_y + BAR_WIDTH))
    for row, x, y in origins:
        base = top_bars[row]
        draw.rect(top, "met4", tech.snap(x + top_plate.left), base, tech.snap(x + top_plate.right),
                  tech.snap(y + top_plate.bottom))
        ceiling = tech.snap(bottom_bars[row] + BAR_WIDTH)
        draw.rect(top, "met4", tech.snap(x + strip.left), tech.snap(y + strip.top), tech.snap(x + strip.right),
                  ceiling)
    draw.rect(top, "met4", riser_left, top_bars[0], tech.snap(riser_left + WIDE_BAR),
              tech.snap(top_bars[-1] + WIDE_BAR))
    draw.rect(top, "met4", tech.snap(riser_right - BAR_WIDTH), bottom_bars[0], riser_right,
              tech.snap(bottom_bars[-1] + BAR_WIDTH))
    draw.label(top, "met4", "B", tech.snap(riser_right - BAR_WIDTH / 2), tech.snap(bottom_bars[-1] + BAR_WIDTH / 2))

    # stack from the top plates' bar down to met1, clear of every plate
    stack_x = tech.snap(riser_left - STACK_CLEARANCE)
    stack_y = tech.snap(top_bars[0] - STACK_CLEARANCE)
    pad = draw.via_stack(top, stack_x, stack_y)
    draw.rect(top, "met4", tech.snap(stack_x - pad / 2), tech.snap(stack_y - pad / 2),
              tech.snap(riser_left + WIDE_BAR), tech.snap(top_bars[0] + WIDE_BAR))

    # resistor left of the stack, its last body nearest
    body = extent(resistor, "poly")
    x = tech.snap(stack_x - pad / 2 - RESISTOR_GAP - body.right)
    y = tech.snap(stack_y - pad / 2 - heads[0][0].bottom)
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(draw.dbu(x), draw.dbu(y))))
    placed = [(bottom.moved(x, y), head.moved(x, y)) for bottom, head in heads]

    # series joints on met1, alternating ends
    for index in range(cell_spec.segments - 1):
        end = 0 if index % 2 == 0 else 1
        first, second = placed[index][end], placed[index + 1][end]
        draw.rect(top, "met1", tech.snap(first.left), tech.snap(first.bottom), tech.snap(second.right),
                  tech.snap(first.top))
    last = cell_spec.segments - 1
    joined = 1 if last == 0 else (last - 1) % 2
    free_last = placed[last][1 - joined]
    free_first = placed[0][1]
    draw.label(top, "met1", "A", tech.snap(free_first.center().x), tech.snap(free_first.center().y))

    # last body to the stack on met1, along its free head and down the stack's column
    half = pad / 2
    draw.rect(top, "met1", tech.snap(free_last.left), tech.snap(free_last.bottom), tech.snap(stack_x + half),
              tech.snap(free_last.top))
    draw.rect(top, "met1", tech.snap(stack_x - half), tech.snap(min(free_last.bottom, stack_y - half)),
              tech.snap(stack_x + half), tech.snap(max(free_last.top, stack_y + half)))

    # guard ring
    inner = top.dbbox()
    c = CLEARANCE
    x1, y1, x2, y2 = draw.tap_ring(top, "p", tech.snap(inner.left - c), tech.snap(inner.bottom - c),
                                   tech.snap(inner.right + c), tech.snap(inner.top + c))
    draw.label(top, "met1", "VSS", tech.snap((x1 + x2) / 2), tech.snap(y1 + draw.RING_WIDTH / 2))
    return layout
