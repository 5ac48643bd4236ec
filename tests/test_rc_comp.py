from pathlib import Path

import klayout.db as db
import pytest

from bulkdrive import schematic, tech
from bulkdrive.checks.rings import Nets, check_cells, read_top
from bulkdrive.cli import write_layout
from bulkdrive.errors import BulkdriveError
from bulkdrive.primitives import CELLS, RcComp

ROOT = Path(__file__).resolve().parent.parent
SIZES = ("rc_comp_s", "rc_comp_m", "rc_comp_l")


def capacitance(cell):
    """The cell's capacitance in fF from the kit generator's area and perimeter figures."""
    defaults = tech.generator_defaults(cell.capacitor.generator)
    w = cell.w_capacitor
    return cell.units * (float(defaults["carea"]) * w * w + float(defaults["cperi"]) * 4 * w)


# the netlist

def test_netlist_of_the_middle_size():
    text = CELLS["rc_comp_m"].subckt().text()

    assert ".subckt rc_comp_m A B VSS" in text
    assert "XR A top VSS sky130_fd_pr__res_xhigh_po w=0.35 l=170" in text
    assert text.count("top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30") == 2
    assert " m=" not in text


def test_middle_size_is_the_otas_compensation():
    block = schematic.find_block("ota")
    _, subckts = schematic.read_netlist(schematic.netlist_text(block, ROOT / block.schematic))
    devices = {instance.name: instance for instance in subckts["ota"].instances}
    cell = CELLS["rc_comp_m"]

    resistor = devices["XRc"]
    assert resistor.model == cell.resistor.flavour
    assert (schematic.parameter_number(resistor.parameters["w"]), schematic.parameter_number(resistor.parameters["l"])) \
        == (cell.w_resistor, cell.l)
    capacitors = [instance for name, instance in devices.items() if name.startswith("XCc")]
    assert len(capacitors) == cell.units
    for instance in capacitors:
        assert instance.model == cell.capacitor.flavour
        assert schematic.parameter_number(instance.parameters["w"]) == cell.w_capacitor
        assert schematic.parameter_number(instance.parameters["l"]) == cell.w_capacitor


@pytest.mark.parametrize("name, share", [("rc_comp_s", 0.25), ("rc_comp_l", 4)])
def test_sizes_take_a_quarter_and_four_times_r_and_c(name, share):
    middle, cell = CELLS["rc_comp_m"], CELLS[name]

    assert cell.l / middle.l == pytest.approx(share)
    assert cell.w_resistor == middle.w_resistor
    assert capacitance(cell) / capacitance(middle) == pytest.approx(share, rel=0.02)


# bad sizes

@pytest.mark.parametrize("changes, message", [
    ({"segments": 0}, "segments must be a whole number"),
    ({"segments": 2.5}, "segments must be a whole number"),
    ({"rows": True}, "rows must be a whole number"),
    ({"segments": 3}, "off the 0.005 um grid"),
    ({"w_capacitor": 30.005}, "from 2 to 30 um"),
    ({"w_resistor": 0.4}, "only at w = 0.35"),
    ({"l": 4}, "from 0.5 um up"),
])
def test_bad_size_is_refused_with_the_cell_and_reason(changes, message):
    values = {"name": "rc_try", "l": 170, "segments": 10, "w_capacitor": 30, "rows": 1, "columns": 2}
    values.update(changes)

    with pytest.raises(BulkdriveError) as error:
        RcComp(**values)

    assert "rc_try" in str(error.value)
    assert message in str(error.value)


# the drawn cell

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_comp")
    for name in SIZES:
        write_layout(name, folder / f"{name}.gds", folder / "devices")
    return folder


def bodies(path, name):
    """Width and length in um of every resistor body of a drawn cell."""
    layout, top = read_top(path, name)
    region = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly.res"]))).merged()
    found = []
    for polygon in region.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append((round(min(box.width(), box.height()), 6), round(max(box.width(), box.height()), 6)))
    return found


@pytest.mark.parametrize("name", SIZES)
def test_drawn_bodies_add_up_to_the_netlist_length(drawn, name):
    cell = CELLS[name]

    found = bodies(drawn / f"{name}.gds", name)

    assert len(found) == cell.segments
    assert {width for width, _ in found} == {cell.w_resistor}
    assert sum(length for _, length in found) == pytest.approx(cell.l)


@pytest.mark.parametrize("name", SIZES)
def test_drawn_plates_are_the_netlist_units(drawn, name):
    cell = CELLS[name]
    layout, top = read_top(drawn / f"{name}.gds", name)

    plates = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"]))).merged()

    assert plates.count() == cell.units
    for polygon in plates.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        assert (round(box.width(), 6), round(box.height(), 6)) == (cell.w_capacitor, cell.w_capacitor)


@pytest.mark.parametrize("name", SIZES)
def test_ports_are_labelled_and_a_on_the_resistor(drawn, name):
    layout, top = read_top(drawn / f"{name}.gds", name)
    labels = set()
    for metal in ("met1", "met4"):
        for shape in top.shapes(layout.layer(*tech.LAYERS[f"{metal}.label"])).each():
            labels.add((metal, shape.text.string))

    assert labels == {("met1", "A"), ("met1", "VSS"), ("met4", "B")}
    assert Nets(layout, top) is not None


def test_ring_check_finds_a_closed_p_ring_on_vss_around_every_device(drawn):
    reports = check_cells(SIZES, drawn)

    for report in reports:
        assert report.problems == []
        assert [(ring.kind, ring.closed, ring.net, ring.around_devices) for ring in report.rings] \
            == [("p+", True, "VSS", True)]


def test_ring_around_the_resistor_alone_is_not_around_every_device(drawn, tmp_path):
    layout, top = read_top(drawn / "rc_comp_m.gds", "rc_comp_m")
    plates = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"])))
    box = plates.bbox()
    moved = box.moved(0, box.height() * 10)
    top.shapes(layout.layer(*tech.LAYERS["capm"])).insert(moved)
    layout.write(str(tmp_path / "rc_comp_m.gds"))

    report = check_cells(["rc_comp_m"], tmp_path)[0]

    assert any("guard ring missing" in problem for problem in report.problems)
