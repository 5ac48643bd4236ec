from dataclasses import dataclass

import klayout.db as db

from .. import draw, schematic, tech
from ..errors import BulkdriveError
from ..magic import Device
from ..netlist import Instance, Subckt
from ..place import centroid, load_device
from .ratio_mirror import (DEVICE_OPTIONS, HALF_PAD, OVERLAP, Row, Unit, bridge, channel, gate_plate,
                           instances_by_device, strips_and_implants, track, unit_nets, units_of)

R = tech.RULES

# The OTA's bias devices, all on the gate IBIAS with source and body on VDD, each drawn as
# units of one size in one row. Mb is the diode, so its drain is the gate.
OTA_BIAS_DEVICES = ("Mb", "M0", "M01", "M02", "M13")
OTA_BIAS_GATE = "IBIAS"
OTA_BIAS_SUPPLY = "VDD"

# The ring keeps from each layer of the row the rule between that layer and an n+ tap ring:
# diffusion to tap, the ring's own n+ implant to the row's p+ implant (they may abut, not
# overlap), li to li and met1 to met1.
RING_SPACING = (("diff", "difftap.3"), ("psdm", "nsd.5b"), ("li", "li.3"), ("met1", "m1.2"))


def _whole(count):
    return isinstance(count, int) and not isinstance(count, bool) and count >= 1


def _spread(counts):
    """Labels with their counts in one sequence, each as evenly spread as it can be: every slot
    goes to the label furthest behind its even share, the first listed on a tie."""
    total = sum(count for _, count in counts)
    placed = dict.fromkeys((label for label, _ in counts), 0)
    sequence = []
    for index in range(total):
        behind = [((index + 1) * count / total - placed[label], -order, label)
                  for order, (label, count) in enumerate(counts) if placed[label] < count]
        _, _, label = max(behind)
        placed[label] += 1
        sequence.append(label)
    return sequence


def _off_centre(row, counts):
    """The first label whose centroid lies more than half a slot from the row's centre, with
    its offset in slots, or None."""
    for label, _ in counts:
        offset = abs(centroid(row, label))
        if offset > 0.5 + 1e-9:
            return label, offset
    return None


def centre_row(counts):
    """One row of units for the labels and counts given, from left to right, whose every
    label's centroid lies within half a slot of the row's centre; None marks a dummy.

    Each label puts half of its even part on either side, the right half the mirror image of
    the left, spread as evenly as it can be. The single unit of each odd count takes one of the
    innermost slots, the smallest count nearest the centre; two of them at one distance from
    the centre sit on its left and right in the order listed. Where that leaves a label more
    than half a slot off, a dummy among the single units, outermost of them, changes the row's
    parity (two single units beside an odd count, as 1, 1 and 5); counts that it cannot place
    either way are refused.
    """
    counts = list(counts)
    if not counts:
        raise BulkdriveError("a row needs one device at least")
    for label, count in counts:
        if not _whole(count):
            raise BulkdriveError(f"{label} needs a whole number of units of at least 1, not {count!r}")
    labels = [label for label, _ in counts]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise BulkdriveError(f"{', '.join(repeated)} comes more than once")
    size = dict(counts)
    odd = sorted((label for label, count in counts if count % 2), key=lambda label: size[label])
    half = _spread([(label, count // 2) for label, count in counts if count // 2])
    first = None
    for singles in (odd, odd + [None]):
        centre = singles[:len(singles) % 2]
        paired = singles[len(centre):]
        row = half[::-1] + paired[0::2][::-1] + centre + paired[1::2] + half
        off = _off_centre(row, counts)
        if off is None:
            return row
        first = first or off
    listed = ", ".join(f"{label} {count}" for label, count in counts)
    label, offset = first
    raise BulkdriveError(f"no common-centroid row holds {listed}: the centroid of {label} would lie {offset:g} "
                         "pitch from the centre, more than half a pitch")


@dataclass(frozen=True)
class BiasArray:
    """Units of one size on one gate, in one common-centroid row with a dummy at either end, over
    a channel of met2 tracks, inside an n+ ring on the supply in one n-well. Each branch is a
    device of a number of units with a drain of its own, its source and body on the supply, and
    one branch is the diode, whose drain is the gate. The branches are (device, drain net, unit
    count) in the order of the ports."""

    name: str
    flavour: str
    unit: Unit
    branches: tuple
    gate: str
    supply: str

    def __post_init__(self):
        object.__setattr__(self, "flavour", tech.full_name(self.flavour))
        object.__setattr__(self, "branches", tuple(tuple(branch) for branch in self.branches))
        if "pfet" not in self.flavour:
            raise BulkdriveError(f"{self.name}: the bias array sits in an n-well inside an n+ ring, so it "
                                 f"takes a pfet, not {self.flavour}")
        try:
            self.unit_device()
        except BulkdriveError as error:
            raise BulkdriveError(f"{self.name}, unit: {error}")
        if not self.branches:
            raise BulkdriveError(f"{self.name} holds no device")
        for branch in self.branches:
            if len(branch) != 3:
                raise BulkdriveError(f"{self.name}: {branch!r} is no (device, drain net, count)")
            device, drain, count = branch
            if not _whole(count):
                raise BulkdriveError(f"{self.name}: {device} needs a whole number of units of at least 1, "
                                     f"not {count!r}")
            if drain == self.supply:
                raise BulkdriveError(f"{self.name}: {device} drains on the supply {self.supply}")
        for kind, values in (("device", [b[0] for b in self.branches]), ("drain net", [b[1] for b in self.branches])):
            repeated = sorted({value for value in values if values.count(value) > 1})
            if repeated:
                raise BulkdriveError(f"{self.name}: {kind} {', '.join(repeated)} comes more than once")
        if self.gate == self.supply:
            raise BulkdriveError(f"{self.name}: the gate and the supply are one net {self.gate}")
        if self.gate not in self.drains().values():
            raise BulkdriveError(f"{self.name}: no device drains on the gate {self.gate}; the array ties "
                                 "its gate to the gate's track through the diode")
        self.arrangement()

    @property
    def ports(self):
        """The gate, the drains other than the gate in device order, and the supply."""
        return (self.gate, *(drain for _, drain, _ in self.branches if drain != self.gate), self.supply)

    @property
    def guard_rings(self):
        return (("n", self.supply),)

    @property
    def well_ports(self):
        return (self.supply,)

    def drains(self):
        """Each device's drain net, by device."""
        return {device: drain for device, drain, _ in self.branches}

    def unit_device(self):
        return Device(self.flavour, self.unit.w, self.unit.l, 1, DEVICE_OPTIONS)

    def devices(self):
        return [self.unit_device()]

    def arrangement(self):
        """The row's slots from left to right: a device's name, or None for a dummy, one at
        either end and one inside where the counts need it (see centre_row)."""
        try:
            middle = centre_row([(device, count) for device, _, count in self.branches])
        except BulkdriveError as error:
            raise BulkdriveError(f"{self.name}: {error}")
        return [None] + middle + [None]

    def subckt(self):
        parameters = {"w": self.unit.w, "l": self.unit.l, "nf": 1}
        instances = []
        for device, drain, count in self.branches:
            for index in range(count):
                instances.append(Instance(f"{device}_{index}", (drain, self.gate, self.supply, self.supply),
                                          self.flavour, dict(parameters)))
        for index in range(self.arrangement().count(None)):
            instances.append(Instance(f"dummy_{index}", (self.supply,) * 4, self.flavour, dict(parameters)))
        return Subckt(self.name, self.ports, instances)

    def layout(self, device_gds):
        return _layout(self, device_gds)


def _drain(instance, cell):
    """The drain net of one bias instance, whose gate, source and body are refused off their nets."""
    if len(instance.nets) != 4:
        raise BulkdriveError(f"{instance.name} in {cell} has {len(instance.nets)} terminals, not drain, gate, "
                             "source and body")
    drain, gate, source, body = instance.nets
    for role, net, wanted in (("gate", gate, OTA_BIAS_GATE), ("source", source, OTA_BIAS_SUPPLY),
                              ("body", body, OTA_BIAS_SUPPLY)):
        if net.lower() != wanted.lower():
            raise BulkdriveError(f"{instance.name} in {cell}: its {role} is on {net}, not on {wanted}")
    for net in (OTA_BIAS_GATE, OTA_BIAS_SUPPLY):
        if drain.lower() == net.lower():
            return net
    return drain


def bias_array_from_netlist(text, cell="ota", name="ota_bias"):
    """The OTA's bias array, with the unit count and the drain net of each of its devices read
    from the OTA's netlist, each device written whole or as its units, one finger a unit.

    A device of another size or flavour, or with its gate, source or body off IBIAS and VDD, is
    refused with its name, and so is any other device on the gate IBIAS, which the array would
    leave out.
    """
    by_device = instances_by_device(text, cell)
    size = schematic.OTA_UNITS[OTA_BIAS_DEVICES[0]]
    unit = Unit(size.w, size.l)
    ours = {device.lower() for device in OTA_BIAS_DEVICES}
    for key, found in by_device.items():
        for instance in found:
            if (key not in ours and schematic.is_mos(instance) and len(instance.nets) > 1
                    and instance.nets[1].lower() == OTA_BIAS_GATE.lower()):
                raise BulkdriveError(f"{instance.name} in {cell} is on the bias gate {OTA_BIAS_GATE} but is none "
                                     f"of the bias devices {', '.join(OTA_BIAS_DEVICES)}")
    branches = []
    for device in OTA_BIAS_DEVICES:
        found = by_device.get(device.lower(), [])
        if not found:
            raise BulkdriveError(f"{cell} holds no device named {device}")
        count = 0
        drains = []
        for instance in found:
            units = units_of(instance, unit, size.model, cell)
            text = instance.parameters.get("nf", "1")
            try:
                fingers = schematic.parameter_number(text)
            except ValueError:
                raise BulkdriveError(f"{instance.name} in {cell}: nf={text} is not a number")
            if fingers != units:
                raise BulkdriveError(f"{instance.name} in {cell}: {units} units of {unit.w:g}/{unit.l:g} in "
                                     f"nf={fingers:g}, not one finger a unit")
            count += units
            drain = _drain(instance, cell)
            if drain not in drains:
                drains.append(drain)
        if len(drains) != 1:
            raise BulkdriveError(f"the units of {device} in {cell} drain on {', '.join(drains)}, not on one net")
        branches.append((device, drains[0], count))
    return BiasArray(name, size.model, unit, tuple(branches), OTA_BIAS_GATE, OTA_BIAS_SUPPLY)


def _ring_box(top, below):
    """The inner box of the ring: each layer's rule from the shapes drawn so far on either side and
    above, and the given bottom."""
    layout = top.layout()
    left, right, upper = [], [], []
    for name, rule in RING_SPACING:
        region = db.Region(top.begin_shapes_rec(draw.layer(layout, name)))
        if region.is_empty():
            continue
        box = region.bbox().to_dtype(layout.dbu)
        left.append(box.left - R[rule])
        right.append(box.right + R[rule])
        upper.append(box.top + R[rule])
    return tech.snap(min(left)), below, tech.snap(max(right)), tech.snap(max(upper))


def _diode(top, placed, nets, gate):
    """Met1 from the top of the stripe on the gate's net onto the unit's gate pad."""
    stripe = placed.stripes[nets.index(gate)]
    pad = placed.gate_pads[0]
    if stripe.center().x > pad.center().x:
        x1, x2 = pad.right - OVERLAP, stripe.right
    else:
        x1, x2 = stripe.left, pad.left + OVERLAP
    draw.rect(top, "met1", tech.snap(x1), tech.snap(stripe.top - OVERLAP), tech.snap(x2), tech.snap(pad.top))


def _layout(array, device_gds):
    layout, top = draw.new_layout(array.name)
    device = array.unit_device()
    cell = load_device(layout, device_gds[device])
    row = Row(top, cell, array.arrangement(), 0.0, False, device.description)
    if any(len(placed.gate_pads) != 1 for placed in row.placed):
        raise BulkdriveError(f"{device.description} has no single gate pad")

    # dummies bridged, and the diode's drain onto its gate
    stripe_nets = {name: (drain, array.supply) for name, drain, _ in array.branches}
    for slot, placed in row.units():
        if slot is None:
            bridge(top, placed, False)
        elif array.drains()[slot] == array.gate:
            _diode(top, placed, unit_nets(stripe_nets, slot, placed, array.supply, True), array.gate)

    # the channel: the gate's track nearest the row, the supply's outermost
    tracks = array.ports
    heights, xs = channel(top, row, tracks, stripe_nets, upward=False, dummy=array.supply, mirrored=True)
    gate_plate(top, [row], array.gate)

    # The ring's bottom side lies under the supply track, its met1 level with the track's via pads
    # on the side of the row, so that the next track keeps its met1 spacing from the ring.
    supply_y = heights[array.supply]
    x1, y1, x2, y2 = _ring_box(top, tech.snap(supply_y + HALF_PAD))
    ring = (x1, y1, x2, y2)
    outer = draw.tap_ring(top, "n", *ring)
    ox1, oy1, ox2, oy2 = outer
    draw.label(top, "met1", array.supply, 0, tech.snap(y2 + draw.RING_WIDTH / 2))

    # tracks: the supply's from one outer edge of the ring to the other, each other net's from its
    # first via to its last, so that every track can be carried out at its own height
    track(top, supply_y, tech.snap(ox1 + HALF_PAD), tech.snap(ox2 - HALF_PAD))
    draw.label(top, "met2", array.supply, 0, supply_y)
    for net in tracks:
        if net != array.supply:
            track(top, heights[net], min(xs[net]), max(xs[net]))
            draw.label(top, "met2", net, xs[net][0], heights[net])

    strips_and_implants(top, "n", ring, [], [row])
    grow = R["difftap.10"]
    draw.rect(top, "nwell", tech.snap(ox1 - grow), tech.snap(oy1 - grow), tech.snap(ox2 + grow), tech.snap(oy2 + grow))
    return layout
