import klayout.db as db
import pytest

from bulkdrive import draw, tech
from bulkdrive.checks import rings
from bulkdrive.checks.rings import CheckError, inspect, smallest_spacing
from bulkdrive.cli import write_layout
from bulkdrive.primitives import CELLS

GRID = tech.GRID
SPACING = tech.RULES["nwell.2a"]

# A gate in um, poly across diffusion, and the inner box of a ring around it.
DIFF = (-1, -1, 1, 1)
POLY = (-0.25, -1.4, 0.25, 1.4)
INNER = (-2, -2, 2, 2)


def gate(cell):
    draw.rect(cell, "diff", *DIFF)
    draw.rect(cell, "poly", *POLY)


def ring_cell(folder, name="ring_test", net="VSS", kind="p", gap=0.0):
    """A gate inside a tap ring whose bottom side is cut by a slot of the given width."""
    layout, top = draw.new_layout(name)
    gate(top)
    x1, y1, x2, y2 = draw.tap_ring(top, kind, *INNER)
    draw.label(top, "met1", net, 0, tech.snap(y1 + draw.RING_WIDTH / 2))
    if gap:
        tap = layout.layer(*tech.LAYERS["tap"])
        slot = db.Region(db.Box(draw.dbu(1.5), draw.dbu(y1), draw.dbu(1.5 + gap), draw.dbu(INNER[1])))
        cut = db.Region(top.shapes(tap)) - slot
        top.shapes(tap).clear()
        top.shapes(tap).insert(cut)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def well(cell, x, width, net):
    """An n-well from x to x + width, tied by an n+ tap with a met1 label."""
    draw.rect(cell, "nwell", x, -2, x + width, 2)
    draw.rect(cell, "tap", x + 0.5, -0.5, x + width - 0.5, 0.5)
    draw.rect(cell, "nsdm", x + 0.375, -0.625, x + width - 0.375, 0.625)
    draw.rect(cell, "licon", x + 0.6, -0.085, x + 0.77, 0.085)
    draw.rect(cell, "li", x + 0.5, -0.5, x + width - 0.5, 0.5)
    draw.rect(cell, "mcon", x + 0.6, -0.085, x + 0.77, 0.085)
    draw.rect(cell, "met1", x + 0.5, -0.5, x + width - 0.5, 0.5)
    draw.label(cell, "met1", net, x + 0.7, 0)


def wells_cell(folder, gaps, name="wells_test"):
    """Wells 3 um wide in a row, with the given gaps between them, tied to W0, W1 and so on."""
    layout, top = draw.new_layout(name)
    x = 0.0
    for index in range(len(gaps) + 1):
        well(top, x, 3, f"W{index}")
        if index < len(gaps):
            x = tech.snap(x + 3 + gaps[index])
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def box(x1, y1, x2, y2):
    return db.Polygon(db.Box(draw.dbu(x1), draw.dbu(y1), draw.dbu(x2), draw.dbu(y2)))


# rings

def test_ring_closed_exactly_is_accepted(tmp_path):
    report = inspect(ring_cell(tmp_path), required=(("p", "VSS"),))

    assert [(r.kind, r.closed, r.net, r.around_devices) for r in report.rings] == [("p+", True, "VSS", True)]
    assert report.problems == []


def test_ring_with_a_gap_of_one_grid_step_is_open_and_fails(tmp_path):
    report = inspect(ring_cell(tmp_path, gap=GRID), required=(("p", "VSS"),))

    assert [r.closed for r in report.rings] == [False]
    assert report.problems == ["guard ring missing: ring_test (no closed p+ ring around its devices)"]


def test_ring_tied_to_the_wrong_net_is_reported(tmp_path):
    report = inspect(ring_cell(tmp_path, net="VDD"), required=(("p", "VSS"),))

    assert report.rings[0].net == "VDD"
    assert report.problems == ["guard ring on the wrong net: ring_test has its p+ ring on VDD, expected VSS"]


def test_ring_of_the_other_kind_does_not_count(tmp_path):
    report = inspect(ring_cell(tmp_path, kind="n"), required=(("p", "VSS"),))

    assert report.rings[0].kind == "n+"
    assert report.problems[0].startswith("guard ring missing: ring_test")


def test_ring_drawn_inside_a_device_cell_is_not_the_guard_ring(tmp_path):
    layout, top = draw.new_layout("outer")
    device = layout.create_cell("device")
    gate(device)
    draw.tap_ring(device, "p", *INNER)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    draw.label(top, "met1", "VSS", 0, -2.2)
    path = tmp_path / "outer.gds"
    layout.write(str(path))

    report = inspect(path, required=(("p", "VSS"),))

    assert report.rings == []
    assert report.device_rings == [("p+", True)]
    assert report.problems[0] == "guard ring missing: outer (no closed p+ ring around its devices)"
    assert "not counted" in report.text()


def test_ring_that_leaves_a_gate_outside_is_not_a_guard_ring(tmp_path):
    layout, top = draw.new_layout("outside")
    gate(top)
    draw.rect(top, "diff", 5, -1, 7, 1)
    draw.rect(top, "poly", 5.75, -1.4, 6.25, 1.4)
    x1, y1, x2, y2 = draw.tap_ring(top, "p", *INNER)
    draw.label(top, "met1", "VSS", 0, tech.snap(y1 + draw.RING_WIDTH / 2))
    path = tmp_path / "outside.gds"
    layout.write(str(path))

    report = inspect(path, required=(("p", "VSS"),))

    assert report.rings[0].closed and not report.rings[0].around_devices
    assert report.problems[0].startswith("guard ring missing: outside")


# wells

def test_wells_one_grid_step_under_the_spacing_are_too_close(tmp_path):
    report = inspect(wells_cell(tmp_path, [tech.snap(SPACING - GRID)]), well_ports=("W0", "W1"))

    assert report.spacing[0] == pytest.approx(1.265, abs=1e-9)
    assert report.problems == ["wells too close: wells_test, W0 to W1 1.265 um, under nwell.2a 1.27 um"]


def test_wells_at_exactly_the_spacing_pass(tmp_path):
    report = inspect(wells_cell(tmp_path, [SPACING]), well_ports=("W0", "W1"))

    assert report.spacing[0] == pytest.approx(1.27, abs=1e-9)
    assert [w.net for w in report.wells] == ["W0", "W1"]
    assert report.problems == []


@pytest.mark.parametrize("gaps, closest", [((1.5, 2.0), ("W0", "W1")), ((2.0, 1.5), ("W1", "W2"))])
def test_smallest_well_spacing_listed_first_or_second(tmp_path, gaps, closest):
    report = inspect(wells_cell(tmp_path, list(gaps)))

    distance, first, second = report.spacing
    assert distance == pytest.approx(1.5, abs=1e-9)
    assert (first.net, second.net) == closest


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_spacing_of_polygons_in_both_orders(order):
    near = [box(0, 0, 1, 1), box(2.2, 0, 3, 1)]
    far = [box(0, 5, 1, 6), box(4, 5, 5, 6)]
    polygons = near + far if order == 0 else far + near

    distance, i, j = smallest_spacing(polygons)

    assert distance == pytest.approx(1200)
    assert {i, j} == ({0, 1} if order == 0 else {2, 3})


def test_spacing_between_corners_is_the_diagonal():
    distance, _, _ = smallest_spacing([box(0, 0, 1, 1), box(1.3, 1.4, 2, 2)])

    assert distance == pytest.approx(500)


def test_well_tied_to_no_port_is_reported(tmp_path):
    report = inspect(wells_cell(tmp_path, [2.0]), well_ports=("W0", "B2"))

    assert report.problems == ["well missing: wells_test has no n-well tied to B2"]


# bad input

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        inspect(tmp_path / "absent.gds")


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")

    with pytest.raises(CheckError, match="the file is empty"):
        inspect(path)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream of records" * 4)

    with pytest.raises(CheckError, match="cannot be read as GDS"):
        inspect(path)


def test_gds_with_no_top_cell_fails(tmp_path):
    path = tmp_path / "no_cells.gds"
    layout = db.Layout()
    layout.write(str(path))

    with pytest.raises(CheckError, match="holds no top cell"):
        inspect(path)


def test_gds_with_two_top_cells_fails(tmp_path):
    path = tmp_path / "two.gds"
    layout, top = draw.new_layout("first")
    gate(top)
    gate(layout.create_cell("second"))
    layout.write(str(path))

    with pytest.raises(CheckError, match="2 top cells"):
        inspect(path)


def test_top_cell_with_no_shapes_fails(tmp_path):
    path = tmp_path / "blank.gds"
    layout, top = draw.new_layout("blank")
    layout.write(str(path))

    with pytest.raises(CheckError, match="holds no shapes"):
        inspect(path)


def test_top_cell_of_another_name_fails(tmp_path):
    with pytest.raises(CheckError, match="the top cell is ring_test, expected sub_ring_m"):
        inspect(ring_cell(tmp_path), name="sub_ring_m")


# the command

def test_command_fails_and_names_the_cell_without_its_ring(tmp_path, capsys):
    ring_cell(tmp_path, name="sub_ring_s", gap=GRID)

    assert rings.main(["sub_ring_s", "--gds", str(tmp_path)]) == 1
    assert "guard ring missing: sub_ring_s" in capsys.readouterr().out


def test_command_fails_on_a_missing_gds(tmp_path, capsys):
    assert rings.main(["sub_ring_s", "--gds", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "cannot check: sub_ring_s" in out and "no such GDS file" in out


def test_command_refuses_an_unknown_cell(tmp_path, capsys):
    assert rings.main(["no_such_cell", "--gds", str(tmp_path)]) == 1
    assert "unknown cell 'no_such_cell'" in capsys.readouterr().err


# the library's cells

@pytest.mark.parametrize("name", ["bulk_pair_s", "sub_ring_s", "well_ring_s", "ratio_mirror_s", "ratio_mirror_pmos_m"])
def test_library_cell_passes(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    write_layout(name, path, tmp_path / "devices")
    cell = CELLS[name]

    report = inspect(path, name, cell.guard_rings, cell.well_ports)

    assert report.problems == []
    assert [(r.kind, r.closed, r.net) for r in report.rings] == [(f"{cell.guard_rings[0][0]}+", True,
                                                                 cell.guard_rings[0][1])]


def test_pair_well_spacing_is_the_drawn_gap(tmp_path):
    # By hand, each well's inner edge sits half of nwell.2a from the axis, 0.635 um.
    write_layout("bulk_pair_s", tmp_path / "bulk_pair_s.gds", tmp_path / "devices")

    report = inspect(tmp_path / "bulk_pair_s.gds", "bulk_pair_s")

    distance, first, second = report.spacing
    assert distance == pytest.approx(2 * 0.635, abs=1e-9)
    assert (first.box.right, second.box.left) == (pytest.approx(-0.635), pytest.approx(0.635))
    assert report.device_rings == [("n+", True), ("n+", True)]
