import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import draw, tech
from ..errors import BulkdriveError
from ..ota_layout import OtaLayout
from ..primitives import CELLS

# Library cells and the blocks drawn from them, by the name of their GDS.
CHECKED = {**CELLS, "ota": OtaLayout}

WELL_SPACING_RULE = "nwell.2a"

CONDUCTORS = ("nwell", "tap", "diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2")
LABELLED = ("li", "met1", "met2")
CONNECTIONS = (("tap", "licon"), ("diff", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
               ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"))


class CheckError(BulkdriveError):
    pass


@dataclass
class Ring:
    kind: str          # "p+", "n+" or "no implant"
    closed: bool
    net: str
    around_devices: bool
    box: db.DBox

    def describe(self):
        state = "closed" if self.closed else "open"
        where = "around every device" if self.around_devices else "not around every device"
        return f"{self.kind} {state} on {self.net or 'no labelled net'}, {where}, {_box_text(self.box)}"


@dataclass
class Well:
    net: str
    box: db.DBox


@dataclass
class Report:
    cell: str
    rings: list = field(default_factory=list)
    device_rings: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    spacing: tuple = None        # (um, first well, second well), the closest two wells
    required: tuple = ()
    well_ports: tuple = ()
    has_devices: bool = True
    problems: list = field(default_factory=list)
    error: str = ""

    def text(self):
        lines = [self.cell]
        if self.error:
            lines.append(f"  error         {self.error}")
            return "\n".join(lines)
        if self.required:
            wanted = ", ".join(f"{kind}+ on {net}" for kind, net in self.required)
            lines.append(f"  required      closed {wanted}")
        else:
            lines.append("  required      no guard ring")
        if not self.rings:
            lines.append("  guard ring    none drawn in the cell")
        for ring in self.rings:
            lines.append(f"  guard ring    {ring.describe()}")
        if self.device_rings:
            counts = {}
            for kind, closed in self.device_rings:
                name = f"{kind} {'closed' if closed else 'open'}"
                counts[name] = counts.get(name, 0) + 1
            listed = ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
            lines.append(f"  device rings  {listed}, drawn by Magic with the devices, not counted")
        if self.wells:
            listed = ", ".join(f"{well.net or 'no labelled net'} {_box_text(well.box)}" for well in self.wells)
            lines.append(f"  n-wells       {listed}")
        else:
            lines.append("  n-wells       none")
        if self.spacing:
            distance, first, second = self.spacing
            rule = tech.RULES[WELL_SPACING_RULE]
            lines.append(f"  well spacing  {distance:.3f} um smallest, {first.net or '?'} to {second.net or '?'}, "
                         f"against {WELL_SPACING_RULE} {rule:.2f} um")
        lines.append(f"  result        {'fail' if self.problems else 'pass'}")
        return "\n".join(lines)


def _box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def read_top(path, name=None):
    """Read a GDS and return its layout and its one top cell, which must hold shapes."""
    try:
        layout = draw.read_gds(path)
    except BulkdriveError as error:
        raise CheckError(str(error))
    tops = [cell for cell in layout.each_cell() if cell.is_top()]
    if not tops:
        raise CheckError(f"{path}: the GDS holds no top cell")
    if len(tops) > 1:
        raise CheckError(f"{path}: the GDS holds {len(tops)} top cells ({', '.join(c.name for c in tops)}), "
                         "expected one")
    top = tops[0]
    if name and top.name != name:
        raise CheckError(f"{path}: the top cell is {top.name}, expected {name}")
    if top.bbox().empty():
        raise CheckError(f"{path}: the top cell {top.name} holds no shapes")
    return layout, top


def _layer_index(layout, name):
    return layout.layer(*tech.LAYERS[name])


def _flat_region(layout, top, name):
    return db.Region(top.begin_shapes_rec(_layer_index(layout, name)))


def _inner_point(polygon):
    """A point strictly inside the polygon, one database unit diagonally off a hull corner."""
    for corner in polygon.each_point_hull():
        for dx, dy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
            point = db.Point(corner.x + dx, corner.y + dy)
            if polygon.inside(point) and not _on_edge(polygon, point):
                return point
    raise CheckError(f"no inner point found in the polygon {polygon}")


def _on_edge(polygon, point):
    return any(edge.contains(point) for edge in polygon.each_edge())


class Nets:
    """Connectivity of the flattened cell, from the tap up to met2, named by its labels."""

    def __init__(self, layout, top):
        flat = layout.dup()
        flat_top = flat.cell(top.name)
        flat.flatten(flat_top.cell_index(), -1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
        self.layers = {name: self.l2n.make_layer(_layer_index(flat, name), name) for name in CONDUCTORS}
        for name in CONDUCTORS:
            self.l2n.connect(self.layers[name])

        # The channel is diffusion too, so only the diffusion off the gate joins the contacts.
        self.layers["diff"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["diff"], "source_drain")
        self.l2n.connect(self.layers["diff"])

        # An n-well is tied only through n+ tap.
        implant = self.l2n.make_layer(_layer_index(flat, "nsdm"), "nsdm")
        ntap = self.layers["tap"] & implant
        self.l2n.register(ntap, "ntap")
        self.l2n.connect(self.layers["nwell"], ntap)
        self.l2n.connect(ntap, self.layers["tap"])

        for a, b in CONNECTIONS:
            self.l2n.connect(self.layers[a], self.layers[b])
        for name in LABELLED:
            text = self.l2n.make_text_layer(_layer_index(flat, f"{name}.label"), f"{name}_label")
            self.l2n.connect(self.layers[name], text)
        self.l2n.extract_netlist()

    def name_at(self, layer, polygon):
        net = self.l2n.probe_net(self.layers[layer], _inner_point(polygon))
        return net.name if net is not None and net.name else ""


def _implant_kind(polygon, psdm, nsdm):
    region = db.Region(polygon)
    if (region - psdm).is_empty():
        return "p+"
    if (region - nsdm).is_empty():
        return "n+"
    return "no implant"


def _holes(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def _rings(tap, psdm, nsdm, devices, nets, dbu):
    rings = []
    for polygon in tap.merged().each():
        closed = polygon.holes() > 0
        around = closed and (devices - _holes(polygon)).is_empty()
        net = nets.name_at("tap", polygon) if nets else ""
        rings.append(Ring(_implant_kind(polygon, psdm, nsdm), closed, net, around,
                          polygon.bbox().to_dtype(dbu)))
    return rings


def _segment_point(a, b, p):
    ax, ay, bx, by, px, py = a.x, a.y, b.x, b.y, p.x, p.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def polygon_distance(first, second):
    """Smallest distance in database units between the edges of two polygons that do not overlap."""
    if db.Region(first).interacting(db.Region(second)).count():
        return 0.0
    best = math.inf
    for e in first.each_edge():
        for f in second.each_edge():
            best = min(best, _segment_point(e.p1, e.p2, f.p1), _segment_point(e.p1, e.p2, f.p2),
                       _segment_point(f.p1, f.p2, e.p1), _segment_point(f.p1, f.p2, e.p2))
    return best


def smallest_spacing(polygons):
    """The closest two of the polygons as (distance, index, index), or None for fewer than two."""
    best = None
    for i in range(len(polygons)):
        for j in range(i + 1, len(polygons)):
            distance = polygon_distance(polygons[i], polygons[j])
            if best is None or distance < best[0]:
                best = (distance, i, j)
    return best


def inspect(path, name=None, required=(), well_ports=()):
    """The ring and well report of one cell's GDS. Raises CheckError if the GDS can't be read."""
    layout, top = read_top(path, name)
    dbu = layout.dbu
    report = Report(top.name, required=tuple(required), well_ports=tuple(well_ports))
    nets = Nets(layout, top)
    psdm = _flat_region(layout, top, "psdm")
    nsdm = _flat_region(layout, top, "nsdm")
    # gates, resistor bodies and MIM plates
    devices = ((_flat_region(layout, top, "poly") & _flat_region(layout, top, "diff"))
               + _flat_region(layout, top, "poly.res") + _flat_region(layout, top, "capm"))
    report.has_devices = not devices.is_empty()

    # the cell's own rings
    own_tap = db.Region(top.shapes(_layer_index(layout, "tap")))
    report.rings = _rings(own_tap, psdm, nsdm, devices, nets, dbu)

    # rings inside the device cells
    below = top.begin_shapes_rec(_layer_index(layout, "tap"))
    below.min_depth = 1
    report.device_rings = [(ring.kind, ring.closed) for ring in _rings(db.Region(below), psdm, nsdm, devices,
                                                                       None, dbu)]

    # wells
    polygons = list(_flat_region(layout, top, "nwell").merged().each())
    report.wells = [Well(nets.name_at("nwell", polygon), polygon.bbox().to_dtype(dbu)) for polygon in polygons]
    closest = smallest_spacing(polygons)
    if closest:
        distance, i, j = closest
        report.spacing = (round(distance * dbu, 6), report.wells[i], report.wells[j])

    report.problems = judge(report)
    return report


def judge(report):
    """Problems of a report against what its cell requires, one line each."""
    problems = []
    if report.required and not report.has_devices:
        problems.append(f"no device found: {report.cell} holds no gate, resistor body or MIM plate for its ring "
                        "to guard")
    for kind, net in report.required:
        guarding = [ring for ring in report.rings
                    if ring.kind == f"{kind}+" and ring.closed and ring.around_devices]
        if not guarding:
            problems.append(f"guard ring missing: {report.cell} (no closed {kind}+ ring around its devices)")
        elif not any(ring.net == net for ring in guarding):
            found = ", ".join(ring.net or "no labelled net" for ring in guarding)
            problems.append(f"guard ring on the wrong net: {report.cell} has its {kind}+ ring on {found}, "
                            f"expected {net}")
    for port in report.well_ports:
        if not any(well.net == port for well in report.wells):
            problems.append(f"well missing: {report.cell} has no n-well tied to {port}")
    if report.spacing:
        distance, first, second = report.spacing
        rule = tech.RULES[WELL_SPACING_RULE]
        if distance < rule - 1e-9:
            problems.append(f"wells too close: {report.cell}, {first.net or '?'} to {second.net or '?'} "
                            f"{distance:.3f} um, under {WELL_SPACING_RULE} {rule:.2f} um")
    return problems


def check_cells(names, gds_folder="build/gds", cells=CHECKED):
    """The report of each named library cell, from its GDS in the folder."""
    reports = []
    for name in names:
        if name not in cells:
            raise CheckError(f"unknown cell '{name}'; the library has {', '.join(sorted(cells))}")
        cell = cells[name]
        path = Path(gds_folder) / f"{name}.gds"
        try:
            report = inspect(path, name, cell.guard_rings, cell.well_ports)
        except CheckError as error:
            report = Report(name, error=str(error), problems=[f"cannot check: {name}: {error}"])
        reports.append(report)
    return reports


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulkdrive.checks.rings",
                                     description="guard ring and well split report of built cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS files")
    args = parser.parse_args(argv)
    try:
        reports = check_cells(args.cells, args.gds)
    except BulkdriveError as error:
        print(f"bulkdrive.checks.rings: error: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(report.text() for report in reports))
    problems = [problem for report in reports for problem in report.problems]
    if problems:
        print()
        print("\n".join(problems))
        return 1
    print(f"\nrings and wells of {len(reports)} cells: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
