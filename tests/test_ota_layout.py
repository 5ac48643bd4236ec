import klayout.db as db
import pytest

from bulkdrive import cli, draw, schematic
from bulkdrive.checks.centroid import judge, placement_from_gds
from bulkdrive.checks.rings import inspect, read_top
from bulkdrive.errors import BulkdriveError
from bulkdrive.ota_layout import PORTS, OtaLayout, Wires, place_group

POLY = (66, 20)
DIFF = (65, 20)


@pytest.fixture(scope="module")
def ota_netlist():
    return schematic.netlist_text(schematic.find_block("ota"))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, ota_netlist):
    folder = tmp_path_factory.mktemp("ota")
    netlist = folder / "ota.spice"
    netlist.write_text(ota_netlist)
    cli.write_layout("ota", folder / "ota.gds", folder / "devices", netlist=netlist)
    return folder


def gates(path):
    layout, top = read_top(path, "ota")
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    return (poly & diff).merged().count()


# the wires' own spacing check

def wires_at(gap, first="p1", second="p2"):
    layout, top = draw.new_layout("wires")
    wires = Wires(top)
    wires.line(first, 0.0, 0.0, 5.0)
    wires.line(second, 0.32 + gap, 0.0, 5.0)
    return wires


def test_wires_at_the_spacing_pass():
    assert wires_at(0.14).crossings() == []


@pytest.mark.parametrize("first, second", [("p1", "p2"), ("p2", "p1")])
def test_wires_one_step_under_the_spacing_are_found(first, second):
    assert wires_at(0.135, first, second).crossings() == [("met2", "p1", "p2")]


def test_wires_of_one_net_may_touch():
    assert wires_at(0.0, "x", "x").crossings() == []


# copying a group

def test_a_group_takes_the_nets_of_the_block():
    source, cell = draw.new_layout("part")
    draw.rect(cell, "met2", 0, 0, 1, 1)
    draw.label(cell, "met2", "DA", 0.5, 0.5)
    draw.label(cell, "met2", "XA", 0.5, 0.5)
    layout, top = draw.new_layout("block")

    group = place_group(top, "part", source, db.DTrans(db.DTrans.M90, db.DVector(10, 0)), {"DA": "x", "XA": None})

    assert sorted(group.labels) == ["x"]
    assert group.pin("x") == db.DPoint(9.5, 0.5)
    texts = [shape.text.string for shape in top.shapes(layout.layer(69, 5)).each()]
    assert texts == ["x"]
    with pytest.raises(BulkdriveError, match="no met2 label y"):
        group.pin("y")


def test_a_group_of_two_top_cells_is_refused():
    source, _ = draw.new_layout("part")
    source.create_cell("other")
    layout, top = draw.new_layout("block")

    with pytest.raises(BulkdriveError, match="2 top cells"):
        place_group(top, "part", source, db.DTrans(), {})


# the drawn block

def test_every_port_is_labelled_at_the_edge(drawn):
    layout, top = read_top(drawn / "ota.gds", "ota")
    box = top.dbbox()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string in PORTS:
                point = shape.text.to_dtype(layout.dbu)
                edge = min(point.x - box.left, box.right - point.x, point.y - box.bottom, box.top - point.y)
                found.setdefault(shape.text.string, []).append(edge)
    assert sorted(found) == sorted(PORTS)
    for port, edges in found.items():
        assert min(edges) < 1.0, port


def test_rings_and_input_wells(drawn):
    report = inspect(drawn / "ota.gds", "ota", OtaLayout.guard_rings, OtaLayout.well_ports)

    assert report.problems == []
    distance, first, second = report.spacing
    assert {first.net, second.net} == {"INN", "INP"}
    assert distance == pytest.approx(1.27)
    wells = sorted(well.net for well in report.wells)
    assert wells == ["INN", "INP", "VDD", "VDD"]
    assert sorted((ring.kind, ring.net) for ring in report.rings if ring.kind == "n+") == [("n+", "VDD")] * 2


def test_bias_array_is_a_common_centroid(drawn, ota_netlist):
    placement = placement_from_gds(drawn / "ota.gds", ota_netlist, "ota")

    assert judge(placement) == []


def test_the_layout_follows_the_netlist(drawn, ota_netlist, tmp_path):
    # One more unit of M7b and of M8b adds a slot to the lower row of mirrors 7 and 8, and so
    # to the row of dummies below each.
    counts = {"XM7b": 12, "XM8b": 12}
    netlist = tmp_path / "ota.spice"
    netlist.write_text(schematic.resized(ota_netlist, counts))

    cli.write_layout("ota", tmp_path / "ota.gds", drawn / "devices", netlist=netlist)

    assert gates(tmp_path / "ota.gds") == gates(drawn / "ota.gds") + 4


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(BulkdriveError, match="nothing.spice does not exist"):
        cli.write_layout("ota", tmp_path / "ota.gds", tmp_path / "devices", netlist=tmp_path / "nothing.spice")


def test_a_netlist_without_the_bias_array_is_refused(tmp_path, ota_netlist):
    kept, skipping = [], False
    for line in ota_netlist.splitlines():
        if not line.startswith("+"):
            skipping = line.startswith("XM13")
        if not skipping:
            kept.append(line)
    text = "\n".join(kept)
    netlist = tmp_path / "ota.spice"
    netlist.write_text(text)

    with pytest.raises(BulkdriveError, match="M13"):
        cli.write_layout("ota", tmp_path / "ota.gds", tmp_path / "devices", netlist=netlist)
