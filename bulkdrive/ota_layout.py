from dataclasses import dataclass, field

import klayout.db as db

from . import draw, tech
from .errors import BulkdriveError
from .magic import Device
from .place import load_device, place_device
from .primitives import CELLS, ota_mirrors
from .primitives.bias_array import bias_array_from_netlist
from .primitives.ratio_mirror import OVERLAP

R = tech.RULES

# Nets of each group's labels in the OTA. A label mapped to None is dropped.
RENAMES = {
    "mirror7": {"DA": "x", "XA": "p1", "DB": "g7", "XB": "p2", "G": "g7", "S": "VSS", "B": "VSS"},
    "mirror8": {"DA": "y", "XA": "p2", "DB": "g8", "XB": "p1", "G": "g8", "S": "VSS", "B": "VSS"},
    "load": {"DA": "x", "XA": "xi", "DB": "y", "XB": "yi", "G": "x", "S": "VDD", "B": "VDD"},
    "pair": {"D1": "p1", "D2": "p2", "G": "p1", "S": "tail", "B1": "INN", "B2": "INP", "VSS": "VSS"},
    "compensation": {"A": "y", "B": "OUT", "VSS": "VSS"},
}

PORTS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")

# M14 keeps the kit's own p+ ring as its body tie, with its gate contacts on top.
OUTPUT_OPTIONS = (("guard", 1), ("topc", 1), ("botc", 0), ("viagb", 100))

# Routing outside the groups: met1 columns and met2 lines of one via pad's width, a column
# pitch that leaves more than the metal spacing between neighbours, and the gap kept between
# a group's outer edge and the nearest wire.
WIDTH = draw.VIA1_PAD
PITCH = 1.0
GROUP_GAP = 1.0


@dataclass
class Group:
    """A primitive's shapes copied flat into the OTA, with its labels by net in top coordinates."""

    name: str
    box: db.DBox
    labels: dict = field(default_factory=dict)
    ring: db.DBox = None

    def pin(self, net, layer="met2"):
        found = [point for kind, point in self.labels.get(net, []) if kind == layer]
        if not found:
            raise BulkdriveError(f"the OTA's {self.name} has no {layer} label {net}")
        return found[0]

    def pins(self, net, layer="met2"):
        return sorted((point for kind, point in self.labels.get(net, []) if kind == layer),
                      key=lambda point: (point.y, point.x))


def device_cell(target, source):
    """The target layout's copy of a device cell, made on first use and found by name after."""
    if target.has_cell(source.name):
        return target.cell(source.name)
    copy = target.create_cell(source.name)
    copy.copy_tree(source)
    return copy


# Layer names by GDS layer and datatype, labels included.
LAYER_NAMES = {layer: name for name, layer in tech.LAYERS.items()}


def top_of(source, name):
    tops = [cell for cell in source.each_cell() if cell.is_top()]
    if len(tops) != 1:
        raise BulkdriveError(f"the OTA's {name} has {len(tops)} top cells, expected one")
    return tops[0]


def place_group(top, name, source, trans, renames=None):
    """Copy a primitive's top cell into the OTA's top cell, flat down to its device cells."""
    target = top.layout()
    cell = top_of(source, name)
    itrans = db.Trans(trans.rot, trans.is_mirror(), draw.dbu(trans.disp.x), draw.dbu(trans.disp.y))
    for instance in cell.each_inst():
        if instance.is_regular_array():
            raise BulkdriveError(f"the OTA's {name} holds an array instance, which it does not copy")
        child = device_cell(target, source.cell(instance.cell_index))
        top.insert(db.CellInstArray(child.cell_index(), itrans * instance.trans))
    group = Group(name, cell.dbbox().transformed(trans))
    rings = db.Region(cell.shapes(source.layer(*tech.LAYERS["tap"]))).merged()
    if not rings.is_empty():
        largest = max(rings.each(), key=lambda polygon: polygon.bbox().area())
        group.ring = largest.bbox().to_dtype(source.dbu).transformed(trans)
    for index in source.layer_indexes():
        info = source.get_info(index)
        destination = target.layer(info)
        label_of = LAYER_NAMES.get((info.layer, info.datatype), "")
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                top.shapes(destination).insert(shape, itrans)
                continue
            text = shape.text
            net = renames.get(text.string, text.string) if renames is not None else text.string
            if net is None:
                continue
            point = db.DPoint(text.x * source.dbu, text.y * source.dbu)
            point = trans * point
            metal = label_of.split(".")[0]
            group.labels.setdefault(net, []).append((metal, point))
            draw.label(top, metal, net, tech.snap(point.x), tech.snap(point.y))
    return group


class Wires:
    """Met1 columns, met2 lines and via1 between them, recorded by net for a spacing check."""

    def __init__(self, top):
        self.top = top
        self.shapes = {"met1": {}, "met2": {}}

    def _add(self, layer, net, x1, y1, x2, y2):
        box = (tech.snap(min(x1, x2)), tech.snap(min(y1, y2)), tech.snap(max(x1, x2)), tech.snap(max(y1, y2)))
        draw.rect(self.top, layer, *box)
        self.shapes[layer].setdefault(net, []).append(db.DBox(*box))

    def column(self, net, x, y1, y2, layer="met1"):
        half = WIDTH / 2
        self._add(layer, net, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)

    def line(self, net, y, x1, x2):
        half = WIDTH / 2
        self._add("met2", net, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def via(self, net, x, y):
        half = WIDTH / 2
        draw.via1(self.top, tech.snap(x), tech.snap(y))
        for layer in ("met1", "met2"):
            self.shapes[layer].setdefault(net, []).append(db.DBox(x - half, y - half, x + half, y + half))

    def crossings(self):
        """Pairs of nets whose wires on one layer come closer than that metal's spacing."""
        found = []
        for layer, rule in (("met1", R["m1.2"]), ("met2", R["m2.2"])):
            nets = sorted(self.shapes[layer])
            regions = {net: db.Region([box.to_itype(0.001) for box in self.shapes[layer][net]]) for net in nets}
            grown = {net: region.sized((draw.dbu(rule) + 1) // 2) for net, region in regions.items()}
            for i, first in enumerate(nets):
                for second in nets[i + 1:]:
                    if not (grown[first] & grown[second]).is_empty():
                        found.append((layer, first, second))
        return found


def ring_centre(group, side):
    """The centre line of a group's own guard ring on one side: its x for left and right, its
    y for bottom and top."""
    if group.ring is None:
        raise BulkdriveError(f"the OTA's {group.name} has no guard ring")
    half = draw.RING_WIDTH / 2
    return tech.snap({"left": group.ring.left + half, "right": group.ring.right - half,
                      "bottom": group.ring.bottom + half, "top": group.ring.top - half}[side])


@dataclass(frozen=True)
class OtaLayout:
    """The OTA's top cell, its groups placed about one vertical axis and routed on met1 and met2."""

    netlist: str
    name: str = "ota"

    # One p+ ring on VSS around the block; the load and the bias array keep their own n+ rings
    # on VDD, and the input wells their split.
    guard_rings = (("p", "VSS"),)
    well_ports = ("INN", "INP", "VDD")

    @property
    def mirrors(self):
        return ota_mirrors(self.netlist, self.name)

    @property
    def pair(self):
        return CELLS["bulk_pair_m"]

    @property
    def compensation(self):
        return CELLS["rc_comp_m"]

    @property
    def bias(self):
        return bias_array_from_netlist(self.netlist, self.name, f"{self.name}_bias")

    @property
    def output(self):
        return Device("nfet_01v8_lvt", 14, 1, 2, OUTPUT_OPTIONS)

    def devices(self):
        found = [self.output]
        for group in (*self.mirrors.values(), self.pair, self.compensation, self.bias):
            found += group.devices()
        return list(dict.fromkeys(found))

    def layout(self, device_gds):
        return _layout(self, device_gds)


def own_shape(top, layer, point):
    """The box of the top cell's own merged shape on a layer that holds the point."""
    index = draw.layer(top.layout(), layer)
    spot = db.Box(draw.dbu(point.x) - 1, draw.dbu(point.y) - 1, draw.dbu(point.x) + 1, draw.dbu(point.y) + 1)
    found = db.Region(top.shapes(index)).merged().interacting(db.Region(spot))
    if found.count() != 1:
        raise BulkdriveError(f"{found.count()} {layer} shapes of {top.name} hold ({point.x}, {point.y}), expected one")
    return found.bbox().to_dtype(top.layout().dbu)


RAIL = 1.0
STRAP = 2.0


def strap(top, x, y1, y2):
    """A met1 strap between two rings or a ring and a rail, two um wide."""
    draw.rect(top, "met1", tech.snap(x - STRAP / 2), tech.snap(min(y1, y2)), tech.snap(x + STRAP / 2),
              tech.snap(max(y1, y2)))


def _top_box(source):
    return top_of(source, "group").dbbox()


def _at(x, y, mirror=False):
    return db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(tech.snap(x), tech.snap(y)))


def _layout(ota, device_gds):
    layout, top = draw.new_layout(ota.name)
    wires = Wires(top)
    half = WIDTH / 2
    sources = {name: cell.layout(device_gds) for name, cell in ota.mirrors.items()}
    sources["pair"] = ota.pair.layout(device_gds)
    sources["compensation"] = ota.compensation.layout(device_gds)
    sources["bias"] = ota.bias.layout(device_gds)

    # corridor columns, from the pair outward: p1, p2, tail, x, g7 on the left and their
    # mirror images p2, p1, -, y, g8 on the right
    pair_box = _top_box(sources["pair"])
    first = tech.snap(pair_box.right + GROUP_GAP + half)
    column = [tech.snap(first + index * PITCH) for index in range(5)]
    corridor = tech.snap(column[-1] + half + GROUP_GAP)

    # mirrors 7 and 8 on the floor, mirror 8 the mirror image of mirror 7
    box = _top_box(sources["mirror7"])
    m7 = place_group(top, "mirror7", sources["mirror7"], _at(-corridor - box.right, -box.bottom),
                     RENAMES["mirror7"])
    m8 = place_group(top, "mirror8", sources["mirror8"], _at(corridor + box.right, -box.bottom, mirror=True),
                     RENAMES["mirror8"])

    # input pair in the corridor, above the mirrors' lower tracks
    lower_p1 = m7.pin("p1").y
    pair_bottom = tech.snap(lower_p1 + half + GROUP_GAP)
    pair = place_group(top, "pair", sources["pair"], _at(0, pair_bottom - pair_box.bottom), RENAMES["pair"])

    # p1 and p2 across the axis above the pair
    p1_line = tech.snap(pair.box.top + GROUP_GAP + half)
    p2_line = tech.snap(p1_line + PITCH)
    for net, left, right, height in (("p1", -column[0], column[1], p1_line), ("p2", -column[1], column[0], p2_line)):
        wires.line(net, height, left, right)
        wires.via(net, left, height)
        wires.via(net, right, height)
    lines = {"p1": p1_line, "p2": p2_line}
    for group, sign, inner, outer in ((m7, -1, "p1", "p2"), (m8, 1, "p2", "p1")):
        for net, x in ((inner, sign * column[0]), (outer, sign * column[1])):
            pin = group.pin(net)
            wires.line(net, pin.y, pin.x, x)
            wires.via(net, x, pin.y)
            wires.column(net, x, pin.y, lines[net])

    # pair drains and gate to p1 and p2, its source to the tail column
    gate = own_shape(top, "met1", pair.pin("p1", "met1"))
    gate_via = tech.snap(gate.left + half)
    wires.via("p1", gate_via, pair.pin("p1", "met1").y)
    for net, pin, x in (("p1", pair.pin("p1"), -column[0]), ("p2", pair.pin("p2"), column[0]),
                        ("p1", db.DPoint(gate_via, pair.pin("p1", "met1").y), -column[0])):
        wires.line(net, pin.y, pin.x, x)
        wires.via(net, x, pin.y)
    tail = pair.pin("tail")
    wires.line("tail", tail.y, tail.x, -column[2])
    wires.via("tail", -column[2], tail.y)

    # mirror outputs and gates to their columns, sources to their rings
    for group, sign, output, gate_net, side in ((m7, -1, "x", "g7", "left"), (m8, 1, "y", "g8", "right")):
        for net, x in ((output, sign * column[3]), (gate_net, sign * column[4])):
            for pin in group.pins(net):
                wires.line(net, pin.y, pin.x, x)
                wires.via(net, x, pin.y)
        pin = group.pin("VSS")
        x = ring_centre(group, side)
        wires.line("VSS", pin.y, pin.x, x)
        wires.via("VSS", x, pin.y)

    # load above the pair, its drains and gate to x and y, its sources to its ring
    load_box = _top_box(sources["load"])
    load_bottom = tech.snap(p2_line + half + GROUP_GAP)
    load = place_group(top, "load", sources["load"], _at(0, load_bottom - load_box.bottom), RENAMES["load"])
    for net, x in (("x", -column[3]), ("y", column[3])):
        for pin in load.pins(net):
            wires.line(net, pin.y, pin.x, x)
            wires.via(net, x, pin.y)
    pin = load.pin("VDD")
    x = ring_centre(load, "right")
    wires.line("VDD", pin.y, pin.x, x)
    wires.via("VDD", x, pin.y)

    # bias array above the load, with g7, g8 and tail brought round it in the channel between
    g7_line = tech.snap(load.box.top + GROUP_GAP + half)
    tail_line = tech.snap(g7_line + PITCH)
    bias_box = _top_box(sources["bias"])
    bias = place_group(top, "bias", sources["bias"], _at(0, tail_line + half + GROUP_GAP - bias_box.bottom))
    left = tech.snap(bias.box.left - GROUP_GAP - half)
    right = tech.snap(bias.box.right + GROUP_GAP + half)
    outside = {"g7": left, "tail": tech.snap(left - PITCH), "g8": right, "y": tech.snap(right + PITCH),
               "OUT": tech.snap(right + 2 * PITCH)}
    for net, x, height in (("g7", -column[4], g7_line), ("g8", column[4], g7_line), ("tail", -column[2], tail_line)):
        wires.line(net, height, x, outside[net])
        wires.via(net, x, height)
        wires.via(net, outside[net], height)
        track = bias.pin(net)
        wires.line(net, track.y, track.x, outside[net])
        wires.via(net, outside[net], track.y)
        wires.column(net, outside[net], height, track.y)

    # columns of the corridor
    spans = {"x": (m7, load), "y": (m8, load), "g7": (m7, None), "g8": (m8, None), "tail": (pair, None)}
    ends = {"g7": g7_line, "g8": g7_line, "tail": tail_line}
    for net, (low, high) in spans.items():
        x = {"x": -column[3], "y": column[3], "g7": -column[4], "g8": column[4], "tail": -column[2]}[net]
        heights = [pin.y for pin in low.pins(net)]
        if high is not None:
            heights += [pin.y for pin in high.pins(net)]
        if net in ends:
            heights.append(ends[net])
        wires.column(net, x, min(heights), max(heights))

    # output device and compensation on the right, above mirror 8
    output_left = tech.snap(outside["OUT"] + half + GROUP_GAP)
    floor = tech.snap(m8.box.top + GROUP_GAP)
    output_cell = load_device(layout, device_gds[ota.output])
    output_box = output_cell.dbbox()
    output = place_device(top, output_cell, tech.snap(output_left - output_box.left), tech.snap(floor - output_box.bottom),
                          name=ota.output.description)
    for stripe in output.sources:
        draw.rect(top, "met1", stripe.left, output.tap_bars[0].bottom, stripe.right, tech.snap(stripe.bottom + OVERLAP))
    draw.gate_bar(top, output.gate_pads)
    # The via's pad keeps its bottom on the bar's, clear of the stripes below.
    gate_y = tech.snap(output.gate_pads[0].bottom + half)
    gate_x = tech.snap(output.gate_pads[0].left + half)
    wires.via("y", gate_x, gate_y)
    wires.line("y", gate_y, gate_x, outside["y"])
    wires.via("y", outside["y"], gate_y)
    wires.line("y", gate_y, column[3], outside["y"])
    wires.via("y", column[3], gate_y)
    drain = output.drains[0]
    drain_y = tech.snap(drain.center().y)
    wires.via("OUT", tech.snap(drain.center().x), drain_y)
    wires.line("OUT", drain_y, drain.center().x, outside["OUT"])
    wires.via("OUT", outside["OUT"], drain_y)
    bar = output.tap_bars[0]
    draw.rect(top, "met1", tech.snap(bar.center().x - 1), ring_centre(m8, "top"), tech.snap(bar.center().x + 1),
              tech.snap(bar.center().y))

    comp_box = _top_box(sources["compensation"])
    comp = place_group(top, "compensation", sources["compensation"],
                       _at(output.bbox.right + GROUP_GAP - comp_box.left, floor - comp_box.bottom),
                       RENAMES["compensation"])
    free_end = comp.pin("y", "met1")
    wires.via("y", free_end.x, free_end.y)
    wires.line("y", free_end.y, free_end.x, outside["y"])
    wires.via("y", outside["y"], free_end.y)
    wires.column("y", outside["y"], gate_y, free_end.y)

    # bottom plate up to met2 above the cell, and OUT along its top
    plate = comp.pin("OUT", "met4")
    out_line = tech.snap(comp.box.top + GROUP_GAP + draw.STACK_PAD / 2)
    draw.rect(top, "met4", tech.snap(plate.x - 0.5), plate.y, tech.snap(plate.x + 0.5),
              tech.snap(out_line + draw.STACK_PAD / 2))
    draw.via_stack(top, plate.x, out_line, bottom="met2")
    out_track = bias.pin("OUT")
    wires.line("OUT", out_track.y, out_track.x, outside["OUT"])
    wires.via("OUT", outside["OUT"], out_track.y)
    wires.column("OUT", outside["OUT"], drain_y, out_line)
    wires.via("OUT", outside["OUT"], out_line)
    wires.line("OUT", out_line, outside["OUT"], plate.x)

    # VDD rail above the bias array, tied to its ring and the load's
    content = top.dbbox()
    rail_bottom = tech.snap(bias.box.top + GROUP_GAP)
    rail_top = tech.snap(rail_bottom + RAIL)
    draw.rect(top, "met1", tech.snap(content.left), rail_bottom, tech.snap(content.right), rail_top)
    for x in (-STRAP, STRAP):
        strap(top, x, ring_centre(bias, "top"), rail_bottom)
        strap(top, x, ring_centre(load, "top"), ring_centre(bias, "bottom"))

    # p+ ring on VSS around the block, tied to each group's own p+ ring below it
    ring = draw.tap_ring(top, "p", tech.snap(content.left - GROUP_GAP), tech.snap(content.bottom - GROUP_GAP),
                         tech.snap(content.right + GROUP_GAP), tech.snap(rail_top + GROUP_GAP))
    floor_ring = tech.snap(content.bottom - GROUP_GAP)
    for group in (m7, m8):
        for x in (group.box.left + STRAP, group.box.center().x, group.box.right - STRAP):
            strap(top, x, floor_ring, ring_centre(group, "bottom"))
    strap(top, 0, floor_ring, ring_centre(pair, "bottom"))
    ceiling = tech.snap(content.right + GROUP_GAP)
    draw.rect(top, "met1", ring_centre(comp, "right"), tech.snap(comp.box.center().y - STRAP), ceiling,
              tech.snap(comp.box.center().y + STRAP))

    # ports at the cell's edges
    edge = db.DBox(*ring)
    for net in ("INN", "INP"):
        well = pair.pin(net, "met1")
        wires.via(net, well.x, well.y)
        wires.column(net, well.x, edge.bottom, well.y, "met2")
        draw.label(top, "met2", net, well.x, tech.snap(edge.bottom + half))
    ibias = bias.pin("IBIAS")
    wires.line("IBIAS", ibias.y, edge.left, ibias.x)
    draw.label(top, "met2", "IBIAS", tech.snap(edge.left + half), ibias.y)
    wires.line("OUT", out_line, plate.x, edge.right)
    draw.label(top, "met2", "OUT", tech.snap(edge.right - half), out_line)
    middle = tech.snap((rail_bottom + rail_top) / 2)
    wires.via("VDD", 0, middle)
    wires.column("VDD", 0, middle, edge.top, "met2")
    draw.label(top, "met2", "VDD", 0, tech.snap(edge.top - half))
    draw.label(top, "met1", "VSS", 0, tech.snap(edge.bottom + draw.RING_WIDTH / 2))

    # The wires were placed by hand, so two nets that come too close on one metal stop the build.
    crossings = wires.crossings()
    if crossings:
        listed = ", ".join(f"{first} and {second} on {layer}" for layer, first, second in crossings)
        raise BulkdriveError(f"the OTA's wires come closer than their metal's spacing: {listed}")
    return layout
