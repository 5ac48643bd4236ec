from dataclasses import dataclass

from .. import draw, tech
from ..magic import Device
from ..netlist import Instance, Subckt
from ..place import load_device, place_device

R = tech.RULES

# No tap ring of the device's own, so the cell's guard ring is the only body contact.
DEVICE_OPTIONS = (("guard", 0), ("topc", 1), ("botc", 0))

# One met1 track with its spacing on both sides (m1.1 and m1.2, 0.42 um) fits between the
# device and its ring on every side.
CLEARANCE = 0.5


@dataclass(frozen=True)
class GuardRing:
    """One MOS device inside a closed tap ring that is its body contact."""

    name: str
    flavour: str
    kind: str
    body: str
    w: float
    l: float
    nf: int
    clearance: float = CLEARANCE

    @property
    def ports(self):
        return ("D", "G", "S", self.body)

    @property
    def guard_rings(self):
        return ((self.kind, self.body),)

    @property
    def well_ports(self):
        return (self.body,) if self.kind == "n" else ()

    @property
    def device(self):
        return Device(self.flavour, self.w, self.l, self.nf, DEVICE_OPTIONS)

    def devices(self):
        return [self.device]

    def subckt(self):
        parameters = {"w": self.w, "l": self.l, "nf": self.nf}
        return Subckt(self.name, self.ports, [
            Instance("M1", ("D", "G", "S", self.body), self.device.flavour, parameters),
        ])

    def layout(self, device_gds):
        layout, top = draw.new_layout(self.name)
        cell = load_device(layout, device_gds[self.device])
        placed = place_device(top, cell, 0, 0, name=self.device.description)

        # gate bar
        gate_y = draw.gate_bar(top, placed.gate_pads)
        draw.label(top, "met1", "G", tech.snap(placed.diff.center().x), gate_y)

        # source and drain straps
        height = placed.diff.height()
        source_y = tech.snap(placed.diff.bottom + height / 3)
        drain_y = tech.snap(placed.diff.bottom + 2 * height / 3)
        x = draw.strap(top, placed.sources, source_y)
        draw.label(top, "met2", "S", x, source_y)
        x = draw.strap(top, placed.drains, drain_y)
        draw.label(top, "met2", "D", x, drain_y)

        # guard ring
        inner = top.dbbox()
        c = self.clearance
        x1, y1, x2, y2 = draw.tap_ring(top, self.kind, tech.snap(inner.left - c), tech.snap(inner.bottom - c),
                                       tech.snap(inner.right + c), tech.snap(inner.top + c))
        draw.label(top, "met1", self.body, tech.snap((x1 + x2) / 2), tech.snap(y1 + draw.RING_WIDTH / 2))

        # n-well under the ring
        if self.kind == "n":
            grow = R["difftap.10"]
            draw.rect(top, "nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        return layout


def sub_ring(name, w, l, nf):
    return GuardRing(name, "nfet_01v8", "p", "VSS", w, l, nf)


def well_ring(name, w, l, nf):
    return GuardRing(name, "pfet_01v8_lvt", "n", "NW", w, l, nf)
