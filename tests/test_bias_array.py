import klayout.db as db
import pytest

from bulkdrive import draw, schematic, tech
from bulkdrive.checks.rings import Nets, inspect, read_top
from bulkdrive.errors import BulkdriveError
from bulkdrive.place import centroid
from bulkdrive.primitives.bias_array import BiasArray, bias_array_from_netlist, centre_row
from bulkdrive.primitives.ratio_mirror import HALF_PAD, Unit
from bulkdrive.schematic import OTA_UNITS, read_netlist, unit_counts
from layouts import draw_bias_array, stripes_by_row

FLAVOUR = "sky130_fd_pr__pfet_01v8_lvt"
DEVICES = ("Mb", "M0", "M01", "M02", "M13")
UNIT = Unit(9, 2)


def netlist(*lines):
    return "\n".join([".subckt ota INP INN OUT IBIAS VDD VSS", *lines, ".ends", ""])


def unit_line(name, drain, model=FLAVOUR, w=9, l=2, nf=1, gate="IBIAS", source="VDD", body="VDD", m=1):
    return f"X{name} {drain} {gate} {source} {body} {model} L={l} W={w} nf={nf} m={m}"


# the bias devices of the OTA with their drains, and a few units of each
SMALL = {"Mb": "IBIAS", "M0": "tail", "M01": "g7", "M02": "g8", "M13": "OUT"}
FEW = {"Mb": 2, "M0": 2, "M01": 1, "M02": 1, "M13": 2}


def small(**changed):
    """A netlist with a few units of each bias device, a device's lines replaced by those of changed."""
    lines = []
    for device, drain in SMALL.items():
        if device in changed:
            lines.append(changed[device])
        else:
            lines += [unit_line(f"{device}_{index}_", drain) for index in range(FEW[device])]
    return netlist(*lines)


def array_of(counts):
    """A bias array of the OTA's nets with the counts given, by device."""
    return BiasArray("bias_x", "pfet_01v8_lvt", UNIT, tuple((d, SMALL[d], counts[d]) for d in DEVICES),
                     "IBIAS", "VDD")


# counts from the netlist

@pytest.fixture(scope="module")
def ota_netlist():
    return schematic.netlist_text(schematic.find_block("ota"))


def test_counts_and_drains_come_from_the_ota_netlist(ota_netlist):
    counts = unit_counts(read_netlist(ota_netlist)[1]["ota"], OTA_UNITS)

    array = bias_array_from_netlist(ota_netlist)

    assert array.name == "ota_bias"
    assert (array.flavour, array.unit, array.gate, array.supply) == (FLAVOUR, UNIT, "IBIAS", "VDD")
    assert array.branches == tuple((device, SMALL[device], counts[device]) for device in DEVICES)
    assert sum(count for _, _, count in array.branches) == 18


def test_counts_follow_a_resized_netlist(ota_netlist):
    array = bias_array_from_netlist(schematic.resized(ota_netlist, {"XM13": 10, "XM0": 5}))

    assert dict((device, count) for device, _, count in array.branches) == {
        "Mb": 2, "M0": 5, "M01": 1, "M02": 1, "M13": 10}


def test_device_written_whole_is_its_units():
    text = small(M13=unit_line("M13", "OUT", w=36, nf=4))

    assert bias_array_from_netlist(text).branches == (("Mb", "IBIAS", 2), ("M0", "tail", 2), ("M01", "g7", 1),
                                                      ("M02", "g8", 1), ("M13", "OUT", 4))


@pytest.mark.parametrize("line, message", [
    (unit_line("M13_0_", "OUT", l=1), r"XM13_0_ in ota: L=1 um, but its unit is 9/2"),
    (unit_line("M13_0_", "OUT", w=4.5), r"XM13_0_ in ota: W=4.5 um is 0.5 units of 9/2"),
    (unit_line("M13_0_", "OUT", w=18), r"XM13_0_ in ota: 2 units of 9/2 in nf=1, not one finger a unit"),
    (unit_line("M13_0_", "OUT", model="sky130_fd_pr__pfet_01v8"),
     r"XM13_0_ in ota is a sky130_fd_pr__pfet_01v8, not a sky130_fd_pr__pfet_01v8_lvt"),
    (unit_line("M13_0_", "OUT", model="sky130_fd_pr__nfet_01v8_lvt"), r"XM13_0_ in ota is a sky130_fd_pr__nfet"),
    (unit_line("M13_0_", "OUT", gate="x"), r"XM13_0_ in ota: its gate is on x, not on IBIAS"),
    (unit_line("M13_0_", "OUT", source="OUT"), r"XM13_0_ in ota: its source is on OUT, not on VDD"),
    (unit_line("M13_0_", "OUT", body="INP"), r"XM13_0_ in ota: its body is on INP, not on VDD"),
    (unit_line("M13_0_", "OUT", m=2), r"XM13_0_ in ota: m=2; repeat the instance instead"),
])
def test_device_of_another_size_flavour_or_net_is_refused_with_its_name(line, message):
    with pytest.raises(BulkdriveError, match=message):
        bias_array_from_netlist(small(M13=line))


def test_units_of_one_device_on_two_drains_are_refused():
    text = small(M0=unit_line("M0_0_", "tail") + "\n" + unit_line("M0_1_", "p1"))

    with pytest.raises(BulkdriveError, match="the units of M0 in ota drain on tail, p1, not on one net"):
        bias_array_from_netlist(text)


def test_missing_device_is_refused():
    text = small(M02="")

    with pytest.raises(BulkdriveError, match="ota holds no device named M02"):
        bias_array_from_netlist(text)


def test_another_device_on_the_bias_gate_is_refused():
    text = small(M02=unit_line("M02_0_", "g8") + "\n" + unit_line("M03", "g9"))

    with pytest.raises(BulkdriveError, match="XM03 in ota is on the bias gate IBIAS but is none of the bias devices"):
        bias_array_from_netlist(text)


def test_missing_subcircuit_is_refused():
    with pytest.raises(BulkdriveError, match="no subcircuit ota"):
        bias_array_from_netlist("* nothing\n")


# the arrangement

def test_ota_row_is_a_common_centroid(ota_netlist):
    array = bias_array_from_netlist(ota_netlist)

    row = array.arrangement()

    assert len(row) == 20
    assert row[0] is None and row[-1] is None
    assert row[1:-1].count(None) == 0
    assert {device: row.count(device) for device in DEVICES} == {"Mb": 2, "M0": 6, "M01": 1, "M02": 1, "M13": 8}
    assert {device: centroid(row, device) for device in DEVICES} == {
        "Mb": 0, "M0": 0, "M01": -0.5, "M02": 0.5, "M13": 0}
    # the single units on the two middle slots, each the other's mirror image
    assert row[9:11] == ["M01", "M02"]
    # the even counts mirror about the centre
    assert [slot if slot in ("Mb", "M0", "M13") else None for slot in row] == \
        [slot if slot in ("Mb", "M0", "M13") else None for slot in row[::-1]]


@pytest.mark.parametrize("counts, dummies", [
    ([("A", 1)], 0),
    ([("A", 4)], 0),
    ([("A", 2), ("B", 6), ("C", 1), ("D", 1), ("E", 8)], 0),
    ([("A", 2), ("B", 5), ("C", 8)], 0),
    ([("A", 3), ("B", 3)], 0),
    ([("A", 1), ("B", 3), ("C", 5)], 0),
    ([("A", 1), ("B", 3), ("C", 3), ("D", 5)], 0),
    ([("A", 7), ("B", 2), ("C", 9), ("D", 1)], 0),
    # two single units beside an odd count take a dummy among them
    ([("A", 2), ("B", 5), ("C", 1), ("D", 1), ("E", 8)], 1),
    ([("A", 1), ("B", 1), ("C", 3)], 1),
])
def test_any_placeable_counts_share_the_centre(counts, dummies):
    row = centre_row(counts)

    assert {label: row.count(label) for label, _ in counts} == dict(counts)
    assert row.count(None) == dummies
    assert len(row) == sum(count for _, count in counts) + dummies
    for label, _ in counts:
        assert abs(centroid(row, label)) <= 0.5


def test_single_units_beside_an_odd_count_keep_the_middle_slots():
    row = centre_row([("Mb", 2), ("M0", 5), ("M01", 1), ("M02", 1), ("M13", 8)])

    middle = len(row) // 2
    assert row[middle - 1:middle + 1] == ["M01", "M02"]
    assert centroid(row, "M0") == pytest.approx(-0.3)


@pytest.mark.parametrize("counts, label, offset", [
    ([("A", 1), ("B", 1), ("C", 1)], "B", "1"),
    ([("A", 1), ("B", 1), ("C", 1), ("D", 3)], "C", "1.5"),
    ([("A", 2), ("B", 1), ("C", 1), ("D", 1), ("E", 1)], "D", "1.5"),
])
def test_counts_that_leave_a_device_off_the_centre_are_refused(counts, label, offset):
    with pytest.raises(BulkdriveError, match=f"no common-centroid row holds .*: the centroid of {label} would lie "
                                             f"{offset} pitch from the centre, more than half a pitch"):
        centre_row(counts)


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2", None])
def test_count_that_is_no_whole_number_of_units_is_refused(count):
    with pytest.raises(BulkdriveError, match=f"bias_x: M0 needs a whole number of units of at least 1, "
                                             f"not {count!r}"):
        array_of({"Mb": 2, "M0": count, "M01": 1, "M02": 1, "M13": 8})


def test_counts_it_cannot_place_are_refused_with_the_cell_name():
    with pytest.raises(BulkdriveError, match="bias_x: no common-centroid row holds Mb 1, M0 1, M01 1"):
        array_of({"Mb": 1, "M0": 1, "M01": 1, "M02": 2, "M13": 2})


@pytest.mark.parametrize("change, message", [
    ({"flavour": "nfet_01v8_lvt"}, "sits in an n-well inside an n\\+ ring, so it takes a pfet"),
    ({"gate": "bias"}, "no device drains on the gate bias"),
    ({"supply": "IBIAS"}, "Mb drains on the supply IBIAS"),
    ({"branches": (("Mb", "IBIAS", 2), ("M0", "IBIAS", 2))}, "drain net IBIAS comes more than once"),
    ({"branches": ()}, "bias_x holds no device"),
    ({"unit": Unit(0.3, 2)}, "bias_x, unit: .*no model bin holds"),
])
def test_array_that_cannot_be_drawn_is_refused(change, message):
    values = {"name": "bias_x", "flavour": "pfet_01v8_lvt", "unit": UNIT, "gate": "IBIAS", "supply": "VDD",
              "branches": tuple((d, SMALL[d], 2) for d in DEVICES)}
    values.update(change)

    with pytest.raises(BulkdriveError, match=message):
        BiasArray(**values)


# the netlist

def test_subckt_is_one_instance_a_unit(ota_netlist):
    array = bias_array_from_netlist(ota_netlist)
    text = array.subckt().text()
    _, subckts = read_netlist(text)
    subckt = subckts["ota_bias"]

    assert subckt.ports == ("IBIAS", "tail", "g7", "g8", "OUT", "VDD")
    found = {}
    for instance in subckt.instances:
        assert instance.model == FLAVOUR
        assert {key: float(value) for key, value in instance.parameters.items()} == {"w": 9, "l": 2, "nf": 1}
        found.setdefault(instance.nets, []).append(instance.name)
    assert {nets: len(names) for nets, names in found.items()} == {
        ("IBIAS", "IBIAS", "VDD", "VDD"): 2,
        ("tail", "IBIAS", "VDD", "VDD"): 6,
        ("g7", "IBIAS", "VDD", "VDD"): 1,
        ("g8", "IBIAS", "VDD", "VDD"): 1,
        ("OUT", "IBIAS", "VDD", "VDD"): 8,
        ("VDD", "VDD", "VDD", "VDD"): 2,
    }
    assert "m=" not in text.lower()
    assert schematic.multiplier_problems(subckt.instances) == []


# the drawn cell

@pytest.fixture(scope="module")
def drawn(tmp_path_factory, ota_netlist):
    return draw_bias_array(tmp_path_factory.mktemp("bias"), ota_netlist)


def labels(path, name):
    """Each label of the cell as (layer, text, x, y) in um."""
    layout, top = read_top(path, name)
    found = []
    for metal in ("met1", "met2"):
        for shape in top.shapes(draw.layer(layout, f"{metal}.label")).each():
            point = shape.text.trans.disp
            found.append((metal, shape.text_string, point.x * layout.dbu, point.y * layout.dbu))
    return found


def test_ring_and_well_are_on_the_supply(drawn):
    array, path = drawn

    report = inspect(path, array.name, array.guard_rings, array.well_ports)

    assert report.problems == []
    assert [(ring.kind, ring.closed, ring.net, ring.around_devices) for ring in report.rings] == [
        ("n+", True, "VDD", True)]
    assert [well.net for well in report.wells] == ["VDD"]


def test_every_net_is_labelled_on_its_track(drawn):
    array, path = drawn
    layout, top = read_top(path, array.name)
    nets = Nets(layout, top)
    met2 = db.Region(top.begin_shapes_rec(draw.layer(layout, "met2"))).merged()

    found = labels(path, array.name)

    assert sorted(text for metal, text, _, _ in found if metal == "met1") == ["VDD"]
    tracks = {}
    for metal, text, x, y in found:
        if metal != "met2":
            continue
        point = db.Point(draw.dbu(x), draw.dbu(y))
        under = [polygon for polygon in met2.each() if polygon.inside(point)]
        assert len(under) == 1, text
        assert nets.name_at("met2", under[0]) == text
        tracks.setdefault(text, []).append(y)
    assert set(tracks) == set(array.ports)
    # the gate's net on its plate above the row and on its track below it, the others on a track alone
    assert {net: len(ys) for net, ys in tracks.items()} == {"IBIAS": 2, "tail": 1, "g7": 1, "g8": 1, "OUT": 1,
                                                           "VDD": 1}


def test_every_track_is_free_out_to_the_ring_on_both_sides(drawn):
    array, path = drawn
    layout, top = read_top(path, array.name)
    ring = db.Region(top.shapes(draw.layer(layout, "tap"))).bbox().to_dtype(layout.dbu)
    met2 = db.Region(top.begin_shapes_rec(draw.layer(layout, "met2"))).merged()
    row = db.Region(top.begin_shapes_rec(draw.layer(layout, "diff"))).bbox().to_dtype(layout.dbu)
    band = HALF_PAD + tech.RULES["m2.2"]

    heights = {text: y for metal, text, _, y in labels(path, array.name) if metal == "met2" and y < row.bottom}

    assert set(heights) == set(array.ports)
    assert len(set(heights.values())) == len(heights)
    for net, y in heights.items():
        strip = db.Region(db.DBox(ring.left, y - band, ring.right, y + band).to_itype(layout.dbu))
        crossing = list(met2.overlapping(strip).each())
        assert len(crossing) == 1, net
        track = crossing[0].bbox().to_dtype(layout.dbu)
        assert track.bottom == pytest.approx(y - HALF_PAD) and track.top == pytest.approx(y + HALF_PAD), net
    # the supply's track reaches both outer edges of the ring, which it lies on
    point = db.Point(0, draw.dbu(heights["VDD"]))
    (supply,) = [polygon.bbox().to_dtype(layout.dbu) for polygon in met2.each() if polygon.inside(point)]
    assert (supply.left, supply.right) == (pytest.approx(ring.left), pytest.approx(ring.right))
    assert ring.bottom < heights["VDD"] < ring.bottom + draw.RING_WIDTH


def test_middle_units_are_wired_as_mirror_images(drawn):
    array, path = drawn

    found = stripes_by_row(path, array.name)

    xs = {net: x for (net, _), x in found.items()}
    assert len(xs["g7"]) == len(xs["g8"]) == 1
    assert xs["g7"][0] == pytest.approx(-xs["g8"][0])
    assert xs["g7"][0] < 0
