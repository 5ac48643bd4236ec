import klayout.db as db
import pytest

from bulkdrive import draw, tech
from bulkdrive.errors import BulkdriveError

CUT = tech.RULES["licon.1"]
SPACE = tech.RULES["licon.2"]


@pytest.fixture
def cell():
    # A klayout cell dies with its layout, so the layout is held until the test ends.
    layout, top = draw.new_layout("test")
    yield top


def test_off_grid_coordinate_refused(cell):
    with pytest.raises(BulkdriveError):
        draw.dbu(0.0025)

    with pytest.raises(BulkdriveError):
        draw.rect(cell, "met1", 0, 0, 1.0025, 1)

    assert draw.dbu(1.005) == 1005


def test_cut_row_refuses_a_box_too_small(cell):
    with pytest.raises(BulkdriveError):
        draw.cut_row(cell, "licon", 0, 0, 0.1, 1, CUT, SPACE)


def test_cut_row_just_fits(cell):
    assert draw.cut_row(cell, "licon", 0, 0, 0.17, 0.17, CUT, SPACE) == 1

    with pytest.raises(BulkdriveError):
        draw.cut_row(cell, "licon", 0, 0, 0.165, 0.17, CUT, SPACE)
    with pytest.raises(BulkdriveError):
        draw.cut_row(cell, "licon", 0, 0, 0.17, 0.165, CUT, SPACE)

    assert draw.cut_row(cell, "licon", 0, 0, 0.51, 0.17, CUT, SPACE) == 2
    assert draw.cut_row(cell, "licon", 0, 0, 0.505, 0.17, CUT, SPACE) == 1


def test_tap_ring_is_closed(cell):
    outer = draw.tap_ring(cell, "p", 0, 0, 2, 3)

    tap_layer = cell.layout().layer(*tech.LAYERS["tap"])
    tap = db.Region(cell.begin_shapes_rec(tap_layer)).merged()
    polygons = list(tap.each())
    assert len(polygons) == 1
    assert polygons[0].holes() == 1
    assert polygons[0].bbox() == db.Box(*(draw.dbu(value) for value in outer))


def test_via_stack_from_met2_leaves_out_met1_and_via1():
    layout, cell = draw.new_layout("stack")

    pad = draw.via_stack(cell, 1.0, 1.0, bottom="met2")

    assert pad == 0.5
    drawn = {name for name in ("met1", "via1", "met2", "via2", "met3", "via3", "met4")
             if not cell.shapes(draw.layer(layout, name)).is_empty()}
    assert drawn == {"met2", "via2", "met3", "via3", "met4"}


def test_via_stack_refuses_to_start_on_met4():
    layout, cell = draw.new_layout("stack")

    with pytest.raises(BulkdriveError, match="not on met4"):
        draw.via_stack(cell, 1.0, 1.0, bottom="met4")
