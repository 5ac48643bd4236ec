from dataclasses import dataclass

import klayout.db as db

from .. import draw, tech
from ..errors import BulkdriveError
from ..netlist import Instance, Subckt
from .ratio_mirror import (HALF_PAD, LEVELS, RISER_GAP, TAP_GAP, Frame, Levels, Row, Unit, bridge, channel,
                           gate_plate, guard_ring, lay_tracks, riser, strips_and_implants, unit_cells)

NETS = {"upper": ("D", "G", "X", "B"), "lower": ("X", "G", "S", "B")}

# Nets of a unit's stripes, left to right, and of the tracks beside each row from the row outward.
STRIPE_NETS = {"lower": {"lower": ("S", "X")}, "upper": {"upper": ("X", "D")}}
TRACKS = {"lower": ("X", "S", "B"), "upper": ("X", "D", "B")}

END_DUMMIES = 2


@dataclass(frozen=True)
class Cascode(Levels):
    """Two stacked NMOS on one gate, the upper from D to X and the lower from X to S, each a
    row of unit fingers with a dummy at either end, inside a p+ ring on B."""

    name: str
    flavour: str
    lower: Unit
    upper: Unit
    lower_count: int
    upper_count: int

    ports = ("D", "G", "X", "S", "B")
    guard_rings = (("p", "B"),)
    well_ports = ()

    def __post_init__(self):
        object.__setattr__(self, "flavour", tech.full_name(self.flavour))
        for level in LEVELS:
            count = self.count(level)
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise BulkdriveError(f"{self.name}: the {level} device needs a whole number of units of at "
                                     f"least 1, not {count!r}")
            try:
                self.unit_device(level)
            except BulkdriveError as error:
                raise BulkdriveError(f"{self.name}, {level} unit: {error}")
        if "pfet" in self.flavour:
            raise BulkdriveError(f"{self.name}: the cascode sits in the substrate inside a p+ ring, so it "
                                 f"takes an nfet, not {self.flavour}")

    def count(self, level):
        return getattr(self, f"{level}_count")

    def arrangement(self, level):
        """The row's slots from left to right: the level's name for a unit, None for a dummy."""
        return [None] + [level] * self.count(level) + [None]

    def subckt(self):
        instances = []
        for level in ("upper", "lower"):
            unit = self.unit(level)
            parameters = {"w": unit.w, "l": unit.l, "nf": 1}
            for index in range(self.count(level)):
                instances.append(Instance(f"{level}_{index}", NETS[level], self.flavour, dict(parameters)))
            for index in range(END_DUMMIES):
                instances.append(Instance(f"{level}_dummy_{index}", ("B",) * 4, self.flavour, dict(parameters)))
        return Subckt(self.name, self.ports, instances)

    def layout(self, device_gds):
        layout, top = draw.new_layout(self.name)
        cell_of = unit_cells(layout, self, device_gds)

        # lower row, tap strip, upper row
        def place(level, flip, bottom):
            frame = Frame(cell_of[level], flip)
            return Row(top, cell_of[level], self.arrangement(level), tech.snap(bottom - frame.box[0]), flip,
                       self.unit_device(level).description)

        lower = place("lower", False, 0.0)
        strip_y = tech.snap(lower.box.top + TAP_GAP)
        upper = place("upper", True, tech.snap(strip_y + draw.RING_WIDTH + TAP_GAP))
        rows = {"lower": lower, "upper": upper}

        # dummies
        for row in rows.values():
            for slot, placed in row.units():
                if slot is None:
                    bridge(top, placed, row.flip)

        # channels, below the lower row and above the upper one
        heights, xs = {}, {}
        for level, upward in (("lower", False), ("upper", True)):
            heights[level], xs[level] = channel(top, rows[level], TRACKS[level], STRIPE_NETS[level], upward)

        # guard ring
        rows_box = lower.box + upper.box
        box = rows_box + db.DBox(rows_box.left, min(heights["lower"].values()) - HALF_PAD,
                                 rows_box.right, max(heights["upper"].values()) + HALF_PAD)
        riser_x = tech.snap(rows_box.right + RISER_GAP + HALF_PAD)
        ring, _ = guard_ring(top, "p", box, riser_x)
        ring_side_x = tech.snap(ring[2] + draw.RING_WIDTH / 2)

        # tracks and the riser of X
        for level in LEVELS:
            lay_tracks(top, heights[level], xs[level], {"X": riser_x}, ring_side_x)
        riser(top, riser_x, heights["lower"]["X"], heights["upper"]["X"])
        for level, net in (("lower", "X"), ("lower", "S"), ("upper", "D")):
            draw.label(top, "met2", net, tech.snap(xs[level][net][0]), heights[level][net])

        # gate plate, strip and implants
        gate_plate(top, rows.values())
        strips_and_implants(top, "p", ring, [strip_y], rows.values())
        return layout
