import klayout.db as db
import pytest

from bulkdrive import cli, draw, schematic, tech
from bulkdrive.checks.rings import inspect, read_top
from bulkdrive.cli import write_layout
from bulkdrive.errors import BulkdriveError
from bulkdrive.magic import build_devices
from bulkdrive.primitives import CELLS, Cascode, Unit
from bulkdrive.schematic import OTA_UNITS, read_netlist, unit_counts
from layouts import stripes_by_row

SIZES = ("cascode_s", "cascode_m", "cascode_l")
FLAVOUR = "sky130_fd_pr__nfet_01v8_lvt"
LOWER = Unit(2, 2)
UPPER = Unit(11, 1)


def subckt_of(cell):
    _, subckts = read_netlist(cell.subckt().text())
    return subckts[cell.name]


def units(subckt, prefix):
    """(w, l, nf) of each instance whose name is the prefix and a number."""
    found = []
    for instance in subckt.instances:
        stem, _, index = instance.name.rpartition("_")
        if stem == prefix and index.isdigit():
            found.append(tuple(float(instance.parameters[key]) for key in ("w", "l", "nf")))
    return found


# the netlist

@pytest.mark.parametrize("name", SIZES)
def test_netlist_ports_and_nets(name):
    subckt = subckt_of(CELLS[name])

    assert subckt.ports == ("D", "G", "X", "S", "B")
    nets = {}
    for instance in subckt.instances:
        nets.setdefault(instance.name.rpartition("_")[0], set()).add(instance.nets)
    assert nets == {
        "Xupper": {("D", "G", "X", "B")},
        "Xlower": {("X", "G", "S", "B")},
        "Xupper_dummy": {("B", "B", "B", "B")},
        "Xlower_dummy": {("B", "B", "B", "B")},
    }
    assert {instance.model for instance in subckt.instances} == {FLAVOUR}


def test_netlist_of_the_middle_size_is_its_units():
    subckt = subckt_of(CELLS["cascode_m"])

    assert units(subckt, "Xupper") == [(11, 1, 1)] * 3
    assert units(subckt, "Xlower") == [(2, 2, 1)] * 14
    assert units(subckt, "Xupper_dummy") == [(11, 1, 1)] * 2
    assert units(subckt, "Xlower_dummy") == [(2, 2, 1)] * 2
    assert len(subckt.instances) == 21


@pytest.mark.parametrize("name", SIZES)
def test_netlist_carries_no_multiplier(name, tmp_path):
    output = tmp_path / f"{name}.spice"
    assert cli.main(["netlist", name, "-o", str(output)]) == 0
    text = output.read_text()

    assert "m=" not in text.lower()
    assert schematic.multiplier_problems(read_netlist(text)[1][name].instances) == []


def test_one_unit_on_each_level_is_accepted():
    cell = Cascode("cascode_x", "nfet_01v8_lvt", LOWER, UPPER, 1, 1)

    assert len(units(subckt_of(cell), "Xlower")) == 1
    assert len(units(subckt_of(cell), "Xupper")) == 1


# the sizes

@pytest.fixture(scope="module")
def ota_netlist():
    return schematic.netlist_text(schematic.find_block("ota"))


def composite(text):
    """Unit count and unit (w, l) of M3 and M7a in the OTA's netlist, and the nets that join them."""
    _, subckts = read_netlist(text)
    ota = subckts["ota"]
    counts = unit_counts(ota, OTA_UNITS)
    first = {}
    for instance in ota.instances:
        first.setdefault(schematic.device_name(instance.name)[1:], instance)
    sizes = {device: (counts[device], float(first[device].parameters["w"]), float(first[device].parameters["l"]))
             for device in ("M3", "M7a")}
    return sizes, first["M3"].nets, first["M7a"].nets


def test_middle_size_is_the_ota_m3_over_m7a(ota_netlist):
    sizes, upper_nets, lower_nets = composite(ota_netlist)
    subckt = subckt_of(CELLS["cascode_m"])

    assert sizes["M3"] == (len(units(subckt, "Xupper")), *units(subckt, "Xupper")[0][:2])
    assert sizes["M7a"] == (len(units(subckt, "Xlower")), *units(subckt, "Xlower")[0][:2])
    assert upper_nets[2] == lower_nets[0]
    assert upper_nets[1] == lower_nets[1]


def test_a_changed_ota_no_longer_matches_the_middle_size(ota_netlist):
    sizes, _, _ = composite(schematic.resized(ota_netlist, {"XM7a": 11, "XM3": 4}))

    assert sizes["M7a"][0] == 11 != CELLS["cascode_m"].lower_count
    assert sizes["M3"][0] == 4 != CELLS["cascode_m"].upper_count


def test_sizes_keep_the_ratio_on_a_quarter_and_four_times_the_area():
    small, middle, large = (CELLS[name] for name in SIZES)
    for level in ("lower", "upper"):
        unit = {cell.name: cell.unit(level) for cell in (small, middle, large)}
        ratio = middle.unit(level).w / middle.unit(level).l
        area = middle.unit(level).w * middle.unit(level).l
        assert {name: u.w / u.l for name, u in unit.items()} == {name: pytest.approx(ratio) for name in unit}
        assert unit["cascode_s"].w * unit["cascode_s"].l == pytest.approx(area / 4)
        assert unit["cascode_l"].w * unit["cascode_l"].l == pytest.approx(area * 4)
        assert small.count(level) == middle.count(level) == large.count(level)


# bad input

@pytest.mark.parametrize("count", [0, -1, 1.5, True, "3", None])
@pytest.mark.parametrize("level", ["lower", "upper"])
def test_count_that_is_no_whole_number_of_units_is_refused(level, count):
    counts = {"lower_count": 14, "upper_count": 3, f"{level}_count": count}

    with pytest.raises(BulkdriveError, match=f"cascode_x: the {level} device needs a whole number of units "
                                             f"of at least 1, not {count!r}"):
        Cascode("cascode_x", "nfet_01v8_lvt", LOWER, UPPER, **counts)


def test_unknown_flavour_is_refused():
    with pytest.raises(BulkdriveError, match="cascode_x, lower unit: unknown device 'sky130_fd_pr__nokit'"):
        Cascode("cascode_x", "nokit", LOWER, UPPER, 14, 3)


def test_pmos_flavour_is_refused():
    with pytest.raises(BulkdriveError, match="cascode_x: the cascode sits in the substrate inside a p\\+ ring, "
                                             "so it takes an nfet, not sky130_fd_pr__pfet_01v8_lvt"):
        Cascode("cascode_x", "pfet_01v8_lvt", LOWER, UPPER, 14, 3)


def test_unit_outside_the_kit_bins_is_refused():
    with pytest.raises(BulkdriveError, match="cascode_x, upper unit: .*no model bin holds"):
        Cascode("cascode_x", "nfet_01v8_lvt", LOWER, Unit(0.3, 1), 14, 3)


# the drawn cell

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cascode")
    paths = {}
    for name in SIZES:
        paths[name] = folder / f"{name}.gds"
        write_layout(name, paths[name], folder / "devices")
    return paths


@pytest.mark.parametrize("name", SIZES)
def test_ring_check_passes(drawn, name):
    cell = CELLS[name]

    report = inspect(drawn[name], name, cell.guard_rings, cell.well_ports)

    assert report.problems == []
    assert [(ring.kind, ring.closed, ring.net, ring.around_devices) for ring in report.rings] == [
        ("p+", True, "B", True)]
    assert report.device_rings == []


def test_ring_opened_by_one_grid_step_fails_the_check(drawn, tmp_path):
    layout, top = read_top(drawn["cascode_s"], "cascode_s")
    tap = layout.layer(*tech.LAYERS["tap"])
    ring = db.Region(top.shapes(tap)).bbox()
    slot = db.Box(ring.left + 1000, ring.bottom, ring.left + 1000 + draw.dbu(tech.GRID), ring.top)
    cut = db.Region(top.shapes(tap)) - db.Region(slot)
    top.shapes(tap).clear()
    top.shapes(tap).insert(cut)
    path = tmp_path / "cascode_s.gds"
    layout.write(str(path))

    report = inspect(path, "cascode_s", CELLS["cascode_s"].guard_rings)

    assert report.problems == ["guard ring missing: cascode_s (no closed p+ ring around its devices)"]


def test_one_unit_on_each_level_is_drawn_inside_its_ring(tmp_path):
    cell = Cascode("cascode_x", "nfet_01v8_lvt", LOWER, UPPER, 1, 1)
    path = tmp_path / "cascode_x.gds"
    draw.write_gds(cell.layout(build_devices(cell.devices(), tmp_path / "devices")), path)

    report = inspect(path, "cascode_x", cell.guard_rings)

    assert report.problems == []
    found = stripes_by_row(path, "cascode_x")
    _, upper = sorted({row for _, row in found})
    assert {(net, row == upper): len(xs) for (net, row), xs in found.items()} == {
        ("S", False): 1, ("X", False): 1, ("B", False): 2, ("X", True): 1, ("D", True): 1, ("B", True): 2}


@pytest.mark.parametrize("name", SIZES)
def test_stripes_reach_their_nets(drawn, name):
    cell = CELLS[name]

    found = stripes_by_row(drawn[name], name)

    lower, upper = sorted({row for _, row in found})
    # Each end dummy's stripes are bridged into one piece.
    assert {net: len(xs) for (net, row), xs in found.items() if row == lower} == {
        "S": cell.lower_count, "X": cell.lower_count, "B": 2}
    assert {net: len(xs) for (net, row), xs in found.items() if row == upper} == {
        "X": cell.upper_count, "D": cell.upper_count, "B": 2}


@pytest.mark.parametrize("name", SIZES)
def test_every_port_is_labelled_on_metal(drawn, name):
    layout, top = read_top(drawn[name], name)
    labels = set()
    for layer in ((68, 5), (69, 5)):
        for shape in top.shapes(layout.layer(*layer)).each():
            labels.add(shape.text_string)

    assert labels == set(CELLS[name].ports)
