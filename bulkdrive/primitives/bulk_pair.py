from dataclasses import dataclass

from .. import draw, tech
from ..magic import Device
from ..netlist import Instance, Subckt
from ..place import extent, load_device, place_device

R = tech.RULES
FLAVOUR = "sky130_fd_pr__pfet_01v8_lvt"

# Gate contacts on top only, so the bottom met1 of each device's own tap ring is free for its bulk.
DEVICE_OPTIONS = (("guard", 1), ("topc", 1), ("botc", 0), ("viagb", 100))

# The substrate ring's tap keeps difftap.11 from the wells after its implant has grown by psd.5b.
SUBSTRATE_CLEARANCE = R["difftap.11"] + R["psd.5b"]


@dataclass(frozen=True)
class BulkPair:
    """Two PMOS, each in its own n-well that is its bulk, with common gate and source."""

    name: str
    w: float
    l: float
    nf: int
    current: float
    well_gap: float = R["nwell.2a"]

    ports = ("D1", "D2", "G", "S", "B1", "B2", "VSS")
    guard_rings = (("p", "VSS"),)
    well_ports = ("B1", "B2")

    @property
    def device(self):
        return Device(FLAVOUR, self.w, self.l, self.nf, DEVICE_OPTIONS)

    def devices(self):
        return [self.device]

    def subckt(self):
        parameters = {"w": self.w, "l": self.l, "nf": self.nf}
        return Subckt(self.name, self.ports, [
            Instance("M1", ("D1", "G", "S", "B1"), FLAVOUR, dict(parameters)),
            Instance("M2", ("D2", "G", "S", "B2"), FLAVOUR, dict(parameters)),
        ])

    def layout(self, device_gds):
        layout, top = draw.new_layout(self.name)
        cell = load_device(layout, device_gds[self.device])
        well = extent(cell, "nwell")
        half_gap = tech.snap(self.well_gap / 2)
        name = self.device.description
        left = place_device(top, cell, -half_gap - well.right, 0, name=name)
        right = place_device(top, cell, half_gap + well.right, 0, mirror=True, name=name)

        # gate bar
        gate_y = draw.gate_bar(top, left.gate_pads + right.gate_pads)
        draw.label(top, "met1", "G", 0, gate_y)

        # source and drain straps
        height = left.diff.height()
        source_y = tech.snap(left.diff.bottom + height / 3)
        drain_y = tech.snap(left.diff.bottom + 2 * height / 3)
        draw.strap(top, left.sources + right.sources, source_y)
        draw.label(top, "met2", "S", 0, source_y)
        for placed, port in ((left, "D1"), (right, "D2")):
            x = draw.strap(top, placed.drains, drain_y)
            draw.label(top, "met2", port, x, drain_y)

        # bulk labels on each device's own well ring
        for placed, port in ((left, "B1"), (right, "B2")):
            bar = placed.tap_bars[0]
            draw.label(top, "met1", port, tech.snap(bar.center().x), tech.snap(bar.center().y))

        # substrate ring
        wells = left.nwell + right.nwell
        c = SUBSTRATE_CLEARANCE
        x1, y1, x2, y2 = draw.tap_ring(top, "p", tech.snap(wells.left - c), tech.snap(wells.bottom - c),
                                       tech.snap(wells.right + c), tech.snap(wells.top + c))
        draw.label(top, "met1", "VSS", 0, tech.snap(y1 + draw.RING_WIDTH / 2))
        return layout
