import argparse
import math
import sys
from collections import Counter
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import klayout.db as db

from .. import draw
from ..errors import BulkdriveError
from ..primitives.bias_array import bias_array_from_netlist
from .rings import CheckError, Nets

# Distances within a nanometre are equal.
TOLERANCE = 0.001


class CentroidError(CheckError):
    pass


@dataclass(frozen=True)
class Placement:
    """The slots of one row from left to right, each a device's name or None for a dummy with
    the x of its centre in um, and the unit pitch in um."""

    slots: tuple
    pitch: float


def _garbled(placement):
    """What makes a placement unreadable, or "" if it can be judged."""
    slots = getattr(placement, "slots", None)
    pitch = getattr(placement, "pitch", None)
    if slots is None or pitch is None:
        return f"garbled placement: {placement!r} has no slots and pitch"
    try:
        slots = list(slots)
    except TypeError:
        return f"garbled placement: its slots {slots!r} are no sequence"
    if not slots:
        return "empty placement: no slot"
    if not isinstance(pitch, Real) or isinstance(pitch, bool) or not math.isfinite(pitch) or pitch <= 0:
        return f"garbled placement: the pitch {pitch!r} is no positive length"
    for index, slot in enumerate(slots):
        if not isinstance(slot, (tuple, list)) or len(slot) != 2:
            return f"garbled placement: slot {index} is {slot!r}, not a device and an x"
        device, x = slot
        if device is not None and (not isinstance(device, str) or not device):
            return f"garbled placement: slot {index} names {device!r}, not a device or None"
        if not isinstance(x, Real) or isinstance(x, bool) or not math.isfinite(x):
            return f"garbled placement: slot {index} lies at {x!r}, not at a length"
    for index in range(1, len(slots)):
        if slots[index][1] <= slots[index - 1][1]:
            return (f"garbled placement: slot {index} at {slots[index][1]:.3f} um does not lie right of slot "
                    f"{index - 1} at {slots[index - 1][1]:.3f} um")
    if all(device is None for device, _ in slots):
        return "empty placement: every slot is a dummy"
    return ""


def centre(placement):
    """The array's centre: halfway between its outermost slots, end dummies included."""
    return (placement.slots[0][1] + placement.slots[-1][1]) / 2


def offsets(placement):
    """Each device's unit centroid from the array's centre, in um, in the order of first slots."""
    xs = {}
    for device, x in placement.slots:
        if device is not None:
            xs.setdefault(device, []).append(x)
    middle = centre(placement)
    return {device: sum(found) / len(found) - middle for device, found in xs.items()}


def judge(placement):
    """One line for each fault of a placement; none when it is a common centroid."""
    garbled = _garbled(placement)
    if garbled:
        return [garbled]
    slots, pitch = list(placement.slots), placement.pitch
    problems = []
    for end, (device, x) in (("left", slots[0]), ("right", slots[-1])):
        if device is not None:
            problems.append(f"no dummy at the {end} end: the slot at {x:.3f} um holds {device}")
    for index in range(1, len(slots)):
        gap = slots[index][1] - slots[index - 1][1]
        if abs(gap - pitch) > TOLERANCE:
            problems.append(f"slots {index - 1} and {index} lie {gap:.3f} um apart, not one pitch of "
                            f"{pitch:.3f} um")
    for device, offset in offsets(placement).items():
        if abs(offset) > pitch / 2 + TOLERANCE:
            problems.append(f"{device}: unit centroid {offset:+.3f} um ({offset / pitch:+.3f} pitch) from the "
                            f"array's centre, more than half a pitch")
    return problems


# reading the GDS

@dataclass
class Gate:
    x: float
    y: float
    net: str
    sides: tuple    # nets of the diffusion on either side of the gate

    def on(self, net):
        return self.net.lower() == net.lower()

    def tied_to(self, supply):
        return self.on(supply) and len(self.sides) == 2 and all(side.lower() == supply.lower() for side in self.sides)


def _name(net):
    return net or "an unlabelled net"


def _gates(layout, cell):
    nets = Nets(layout, cell)
    poly = db.Region(cell.begin_shapes_rec(draw.layer(layout, "poly")))
    diff = db.Region(cell.begin_shapes_rec(draw.layer(layout, "diff")))
    source_drain = (diff - poly).merged()
    gates = []
    for polygon in (poly & diff).merged().each():
        sides = tuple(nets.name_at("diff", side) for side in source_drain.interacting(db.Region(polygon)).each())
        centre_point = polygon.bbox().center()
        gates.append(Gate(round(centre_point.x * layout.dbu, 6), round(centre_point.y * layout.dbu, 6),
                          nets.name_at("poly", polygon), sides))
    return gates


def _unit(gate, array, devices):
    where = f"the unit at x = {gate.x:.3f} um"
    if len(gate.sides) != 2:
        raise CentroidError(f"{where} has {len(gate.sides)} diffusion sides, not a source and a drain")
    drains = [side for side in gate.sides if side.lower() != array.supply.lower()]
    if len(drains) != 1:
        listed = " and ".join(_name(side) for side in gate.sides)
        raise CentroidError(f"{where} has its sides on {listed}, not one on {array.supply} and one drain")
    drain = drains[0]
    if drain.lower() not in devices:
        known = ", ".join(f"{device} on {net}" for device, net in array.drains().items())
        raise CentroidError(f"{where} drains on {_name(drain)}, which is no bias device's ({known})")
    return devices[drain.lower()]


def placement_from_gds(path, netlist_text, cell, subckt="ota"):
    """The placement of the bias array in one cell of a GDS, with the devices and nets of the
    block's netlist. Anything that cannot be read or classified raises CentroidError."""
    try:
        array = bias_array_from_netlist(netlist_text, subckt)
        layout = draw.read_gds(path)
    except BulkdriveError as error:
        raise CentroidError(str(error))
    found = layout.cell(cell)
    if found is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CentroidError(f"{path}: holds no cell {cell} (top cells: {tops})")
    if found.bbox().empty():
        raise CentroidError(f"{path}: the cell {cell} holds no shapes")
    devices = {drain.lower(): device for device, drain in array.drains().items()}
    gates = _gates(layout, found)
    units = [gate for gate in gates if gate.on(array.gate)]
    if not units:
        raise CentroidError(f"{path}: no gate of {cell} is on {array.gate}, the bias array's gate")
    rows = sorted({gate.y for gate in units})
    if len(rows) != 1:
        raise CentroidError(f"{path}: the gates on {array.gate} lie in {len(rows)} rows, at y = "
                            f"{', '.join(f'{y:.3f}' for y in rows)} um, not in one")
    row = sorted((gate for gate in gates if gate.y == rows[0]), key=lambda gate: gate.x)
    first = row.index(next(gate for gate in row if gate.on(array.gate)))
    last = len(row) - 1 - row[::-1].index(next(gate for gate in row[::-1] if gate.on(array.gate)))
    slots = []
    for gate in row[first:last + 1]:
        if gate.on(array.gate):
            slots.append((_unit(gate, array, devices), gate.x))
        elif gate.tied_to(array.supply):
            slots.append((None, gate.x))
        else:
            raise CentroidError(f"the gate at x = {gate.x:.3f} um inside the bias array is on {_name(gate.net)}, "
                                f"neither on {array.gate} nor a dummy on {array.supply}")

    # An end dummy is the next gate of the row beyond the last unit, tied to the supply, and no
    # further than one and a half of the nearest pitch inside the array.
    gaps = [b[1] - a[1] for a, b in zip(slots, slots[1:])]
    reach = 1.5 * min(gaps) if gaps else math.inf
    if first > 0 and row[first - 1].tied_to(array.supply) and slots[0][1] - row[first - 1].x <= reach:
        slots.insert(0, (None, row[first - 1].x))
    if last < len(row) - 1 and row[last + 1].tied_to(array.supply) and row[last + 1].x - slots[-1][1] <= reach:
        slots.append((None, row[last + 1].x))
    gaps = Counter(round(b[1] - a[1], 3) for a, b in zip(slots, slots[1:]))
    pitch = min(gaps, key=lambda gap: (-gaps[gap], gap)) if gaps else 0.0
    return Placement(tuple(slots), pitch)


def report(placement):
    """The placement as lines of text: its slots and each device's centroid offset in pitches."""
    lines = [f"pitch {placement.pitch:.3f} um, centre {centre(placement):.3f} um",
             "slot  device  x (um)"]
    for index, (device, x) in enumerate(placement.slots):
        lines.append(f"{index:4d}  {device or 'dummy':<6}  {x:9.3f}")
    lines.append("device  centroid offset (pitch)")
    for device, offset in offsets(placement).items():
        lines.append(f"{device:<6}  {offset / placement.pitch:+.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulkdrive.checks.centroid",
                                     description="common-centroid check of the OTA's bias array in a GDS")
    parser.add_argument("--gds", default="build/gds/ota.gds", help="the GDS file")
    parser.add_argument("--netlist", default="build/netlist/ota.spice", help="the OTA's netlist")
    parser.add_argument("--cell", default="ota", help="the cell of the GDS that holds the array")
    parser.add_argument("--subckt", default="ota", help="the subcircuit of the netlist that holds the bias devices")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
    except OSError as error:
        print(f"bulkdrive.checks.centroid: error: cannot read the netlist {args.netlist} ({error.strerror})",
              file=sys.stderr)
        return 1
    try:
        placement = placement_from_gds(args.gds, text, args.cell, args.subckt)
    except BulkdriveError as error:
        print(f"bulkdrive.checks.centroid: error: {error}", file=sys.stderr)
        return 1
    problems = judge(placement)
    print(f"bias array of {args.cell} in {args.gds}")
    if not _garbled(placement):
        print("\n".join(report(placement)))
    if problems:
        print("\n".join(problems))
        return 1
    print("pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
