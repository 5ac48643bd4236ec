import klayout.db as db
import pytest

from bulkdrive import draw, schematic, tech
from bulkdrive.checks import centroid
from bulkdrive.checks.centroid import CentroidError, Placement, judge, placement_from_gds
from layouts import draw_bias_array

PITCH = 2.85


def row(*devices):
    """A placement of the devices at one pitch from x = 0, None for a dummy."""
    return Placement(tuple((device, index * PITCH) for index, device in enumerate(devices)), PITCH)


def moved(placement, index, dx):
    slots = list(placement.slots)
    slots[index] = (slots[index][0], slots[index][1] + dx)
    return Placement(tuple(slots), placement.pitch)


# judging a placement

def test_single_units_at_exactly_half_a_pitch_pass():
    assert judge(row(None, "M13", "M01", "M02", "M13", None)) == []


def test_centroid_just_past_half_a_pitch_fails():
    # M01 2 nm further out than half a pitch, which also puts its slot 2 nm off the pitch
    placement = moved(row(None, "M13", "M01", "M02", "M13", None), 2, -0.002)

    problems = judge(placement)

    assert [line for line in problems if line.startswith("M01")] == [
        "M01: unit centroid -1.427 um (-0.501 pitch) from the array's centre, more than half a pitch"]
    assert not [line for line in problems if line.startswith("M02") or line.startswith("M13")]


@pytest.mark.parametrize("off, near", [("M01", "M13"), ("M13", "M01")])
@pytest.mark.parametrize("reverse", [False, True])
def test_only_the_device_past_half_a_pitch_is_named(off, near, reverse):
    # one unit of off 1.5 pitches from the centre, three of near with their centroid 0.5 the other way
    devices = [None, off, near, near, near, None]

    problems = judge(row(*(devices[::-1] if reverse else devices)))

    sign = "+" if reverse else "-"
    assert problems == [f"{off}: unit centroid {sign}4.275 um ({sign}1.500 pitch) from the array's centre, "
                        "more than half a pitch"]


@pytest.mark.parametrize("devices, problem", [
    (("M0", "M0", None), "no dummy at the left end: the slot at 0.000 um holds M0"),
    ((None, "M0", "M0"), "no dummy at the right end: the slot at 5.700 um holds M0"),
])
def test_missing_end_dummy_fails(devices, problem):
    assert judge(row(*devices)) == [problem]


def test_slot_off_the_pitch_fails():
    placement = moved(row(None, "M0", "M0", None), 3, 0.1)

    assert judge(placement) == ["slots 2 and 3 lie 2.950 um apart, not one pitch of 2.850 um"]


@pytest.mark.parametrize("placement, problem", [
    (Placement((), PITCH), "empty placement: no slot"),
    (Placement(((None, 0.0), (None, PITCH)), PITCH), "empty placement: every slot is a dummy"),
    (Placement((("M0", 0.0),), 0.0), "garbled placement: the pitch 0.0 is no positive length"),
    (Placement((("M0", 0.0), "M0"), PITCH), "garbled placement: slot 1 is 'M0', not a device and an x"),
    (Placement((("M0", "left"),), PITCH), "garbled placement: slot 0 lies at 'left', not at a length"),
    (Placement(((None, 0.0), ("M0", 0.0)), PITCH), "garbled placement: slot 1 at 0.000 um does not lie right"),
    ("M0 M13", "garbled placement: 'M0 M13' has no slots and pitch"),
])
def test_empty_or_garbled_placement_fails(placement, problem):
    problems = judge(placement)

    assert len(problems) == 1 and problems[0].startswith(problem)


# reading the GDS

@pytest.fixture(scope="module")
def ota_netlist():
    return schematic.netlist_text(schematic.find_block("ota"))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, ota_netlist):
    return draw_bias_array(tmp_path_factory.mktemp("centroid"), ota_netlist)


def test_drawn_bias_array_is_a_common_centroid(drawn, ota_netlist):
    array, path = drawn

    placement = placement_from_gds(path, ota_netlist, array.name)

    assert [device for device, _ in placement.slots] == array.arrangement()
    assert placement.pitch == pytest.approx(PITCH)
    assert judge(placement) == []


def swapped(path, name, first, second, pitch, output):
    """A flat copy of the cell with the units at x = first and x = second swapped, each moved with
    everything inside its slot. Met2 is only added, so the tracks that cross both slots stay whole."""
    layout = draw.read_gds(path)
    top = layout.cell(name)
    top.flatten(-1, True)
    box = top.bbox()
    slots = [db.Box(draw.dbu(tech.snap(x - pitch / 2)), box.bottom, draw.dbu(tech.snap(x + pitch / 2)), box.top)
             for x in (first, second)]
    shift = draw.dbu(tech.snap(second - first))
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        region = db.Region(shapes)
        pieces = [region & db.Region(slot) for slot in slots]
        moved_in = pieces[0].moved(shift, 0) + pieces[1].moved(-shift, 0)
        info = layout.get_info(index)
        if (info.layer, info.datatype) == tuple(tech.LAYERS["met2"]):
            result = region + moved_in
        else:
            result = region - db.Region(slots[0]) - db.Region(slots[1]) + moved_in
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(result)
        for text in texts:
            shapes.insert(text)
    layout.write(str(output))
    return output


def test_copy_with_two_units_swapped_fails(drawn, ota_netlist, tmp_path):
    array, path = drawn
    slots = array.arrangement()
    xs = [(index - (len(slots) - 1) / 2) * PITCH for index in range(len(slots))]
    # the innermost M0 right of the centre, four slots out, where an M13 sits
    inner = next(index for index in range(len(slots) // 2, len(slots)) if slots[index] == "M0")
    assert slots[inner + 4] == "M13"
    copy = swapped(path, array.name, xs[inner], xs[inner + 4], PITCH, tmp_path / "swapped.gds")

    placement = placement_from_gds(copy, ota_netlist, array.name)

    assert [device for device, _ in placement.slots][inner:inner + 5:4] == ["M13", "M0"]
    assert judge(placement) == [
        "M0: unit centroid +1.900 um (+0.667 pitch) from the array's centre, more than half a pitch"]


def relabelled(path, name, old, new, output):
    layout = draw.read_gds(path)
    for index in layout.layer_indexes():
        shapes = layout.cell(name).shapes(index)
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == old:
                shape.text_string = new
    layout.write(str(output))
    return output


def test_missing_file_fails(ota_netlist, tmp_path):
    with pytest.raises(CentroidError, match="no such GDS file"):
        placement_from_gds(tmp_path / "none.gds", ota_netlist, "ota_bias")


def test_garbled_gds_fails(ota_netlist, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all\n" * 10)

    with pytest.raises(CentroidError, match="cannot be read as GDS"):
        placement_from_gds(path, ota_netlist, "ota_bias")


def test_cell_that_is_not_there_fails(drawn, ota_netlist):
    _, path = drawn

    with pytest.raises(CentroidError, match="holds no cell ota \\(top cells: ota_bias\\)"):
        placement_from_gds(path, ota_netlist, "ota")


def test_placement_with_no_ibias_gate_fails(drawn, ota_netlist, tmp_path):
    array, path = drawn
    copy = relabelled(path, array.name, "IBIAS", "BIAS", tmp_path / "no_ibias.gds")

    with pytest.raises(CentroidError, match="no gate of ota_bias is on IBIAS, the bias array's gate"):
        placement_from_gds(copy, ota_netlist, array.name)


def test_unit_draining_on_no_device_net_fails(drawn, ota_netlist, tmp_path):
    array, path = drawn
    copy = relabelled(path, array.name, "tail", "tail2", tmp_path / "tail2.gds")

    with pytest.raises(CentroidError, match="drains on tail2, which is no bias device's"):
        placement_from_gds(copy, ota_netlist, array.name)


def test_unit_whose_gate_is_cut_off_fails(drawn, ota_netlist, tmp_path):
    array, path = drawn
    layout = draw.read_gds(path)
    top = layout.cell(array.name)
    top.flatten(-1, True)
    via1 = top.shapes(draw.layer(layout, "via1"))
    diff = db.Region(top.shapes(draw.layer(layout, "diff"))).bbox()
    # the gate plate's via on the unit right of the centre
    plate = db.Box(0, diff.top, draw.dbu(PITCH), top.bbox().top)
    kept = db.Region(via1) - db.Region(via1).interacting(db.Region(plate))
    via1.clear()
    via1.insert(kept)
    layout.write(str(tmp_path / "cut.gds"))

    with pytest.raises(CentroidError, match="the gate at x = 1.425 um inside the bias array is on an unlabelled "
                                            "net, neither on IBIAS nor a dummy on VDD"):
        placement_from_gds(tmp_path / "cut.gds", ota_netlist, array.name)


# the command

def test_command_passes_the_drawn_array_and_fails_a_missing_file(drawn, tmp_path, capsys):
    array, path = drawn
    netlist = tmp_path / "ota.spice"
    netlist.write_text(schematic.netlist_text(schematic.find_block("ota")))

    assert centroid.main(["--gds", str(path), "--netlist", str(netlist), "--cell", array.name]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "pass"
    assert "   9  M01        -1.425" in out
    assert "M01     -0.500" in out

    assert centroid.main(["--gds", str(tmp_path / "none.gds"), "--netlist", str(netlist)]) == 1
    assert "no such GDS file" in capsys.readouterr().err
