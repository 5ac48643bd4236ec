import pytest

from bulkdrive import draw, tech
from bulkdrive.errors import BulkdriveError
from bulkdrive.magic import Device, build_devices
from bulkdrive.place import load_device, place_device

NAME = "small_device"

# One finger in um: diffusion, its gate, a tap bar below and met1 for each terminal.
DIFF = (0, 0, 2, 1)
POLY = (0.9, -0.2, 1.1, 1.6)
TAP = (0, -0.6, 2, -0.4)
SOURCE = (0.1, 0, 0.4, 1)
DRAIN = (1.6, 0, 1.9, 1)
GATE_PAD_ABOVE = (0.8, 1.2, 1.2, 1.5)
TAP_BAR = TAP


def write_device(folder, met1, poly=(POLY,)):
    layout, cell = draw.new_layout(NAME)
    draw.rect(cell, "diff", *DIFF)
    draw.rect(cell, "tap", *TAP)
    for box in poly:
        draw.rect(cell, "poly", *box)
    for box in met1:
        draw.rect(cell, "met1", *box)
    path = folder / f"{NAME}.gds"
    layout.write(str(path))
    return path


def place(path):
    layout, top = draw.new_layout("top")
    cell = load_device(layout, path)
    return place_device(top, cell, 0, 0, name="pfet test device")


def test_device_drawn_as_the_generator_draws_it_is_sorted(tmp_path):
    path = write_device(tmp_path, [SOURCE, DRAIN, GATE_PAD_ABOVE, TAP_BAR])

    placed = place(path)

    assert [box.left for box in placed.stripes] == [0.1, 1.6]
    assert [box.bottom for box in placed.gate_pads] == [1.2]
    assert [box.top for box in placed.tap_bars] == [-0.4]


def test_gate_pad_below_the_diffusion_is_refused(tmp_path):
    poly_both_ways = (0.9, -1.6, 1.1, 1.6)
    pad_below = (0.8, -1.5, 1.2, -1.2)
    path = write_device(tmp_path, [SOURCE, DRAIN, GATE_PAD_ABOVE, TAP_BAR, pad_below], poly=(poly_both_ways,))

    with pytest.raises(BulkdriveError) as error:
        place(path)

    assert "pfet test device" in str(error.value)
    assert "gate pad below the diffusion" in str(error.value)


def test_shape_across_the_diffusion_edge_is_refused(tmp_path):
    long_drain = (1.6, 0, 1.9, 1.3)
    path = write_device(tmp_path, [SOURCE, long_drain, GATE_PAD_ABOVE, TAP_BAR])

    with pytest.raises(BulkdriveError) as error:
        place(path)

    assert "pfet test device" in str(error.value)
    assert "crosses the edge of the diffusion" in str(error.value)


def test_shape_one_grid_step_past_the_diffusion_edge_is_refused(tmp_path):
    step = tech.GRID
    drain = (1.6, -step, 1.9, 1)
    path = write_device(tmp_path, [SOURCE, drain, GATE_PAD_ABOVE, TAP_BAR])

    with pytest.raises(BulkdriveError) as error:
        place(path)

    assert "crosses the edge of the diffusion" in str(error.value)


def test_device_without_a_gate_pad_is_refused(tmp_path):
    path = write_device(tmp_path, [SOURCE, DRAIN, TAP_BAR])

    with pytest.raises(BulkdriveError) as error:
        place(path)

    assert "pfet test device" in str(error.value)
    assert "no met1 gate pad" in str(error.value)


def test_met1_above_the_diffusion_off_the_gate_is_refused(tmp_path):
    stray = (0.1, 1.2, 0.5, 1.5)
    path = write_device(tmp_path, [SOURCE, DRAIN, GATE_PAD_ABOVE, TAP_BAR, stray])

    with pytest.raises(BulkdriveError) as error:
        place(path)

    assert "over no gate" in str(error.value)


def test_mirrored_device_keeps_its_stripes_left_to_right(tmp_path):
    path = write_device(tmp_path, [SOURCE, DRAIN, GATE_PAD_ABOVE, TAP_BAR])
    layout, top = draw.new_layout("top")
    cell = load_device(layout, path)

    placed = place_device(top, cell, 0, 0, mirror=True, name="pfet test device")

    assert [box.left for box in placed.stripes] == pytest.approx([-1.9, -0.4])


def test_generator_device_with_bottom_gate_contacts_is_refused(tmp_path):
    options = (("guard", 1), ("topc", 1), ("botc", 1), ("viagb", 100))
    device = Device("pfet_01v8_lvt", 2, 0.5, 2, options)
    paths = build_devices([device], tmp_path)
    layout, top = draw.new_layout("top")
    cell = load_device(layout, paths[device])

    with pytest.raises(BulkdriveError) as error:
        place_device(top, cell, 0, 0, name=device.description)

    assert device.cell_name in str(error.value)
    assert "gate pad below the diffusion" in str(error.value)


def test_flipped_device_has_its_gate_pads_below_the_diffusion(tmp_path):
    path = write_device(tmp_path, [SOURCE, DRAIN, GATE_PAD_ABOVE, TAP_BAR])
    layout, top = draw.new_layout("top")
    cell = load_device(layout, path)

    placed = place_device(top, cell, 0, 0, flip=True, name="pfet test device")

    assert (placed.diff.bottom, placed.diff.top) == (-1, 0)
    assert [(box.bottom, box.top) for box in placed.gate_pads] == [(-1.5, -1.2)]
    assert [box.left for box in placed.stripes] == [0.1, 1.6]
    assert [box.bottom for box in placed.tap_bars] == [0.4]


def test_flipped_and_mirrored_device_is_turned_half_round(tmp_path):
    path = write_device(tmp_path, [SOURCE, DRAIN, GATE_PAD_ABOVE, TAP_BAR])
    layout, top = draw.new_layout("top")
    cell = load_device(layout, path)

    placed = place_device(top, cell, 0, 0, mirror=True, flip=True, name="pfet test device")

    assert (placed.diff.left, placed.diff.bottom, placed.diff.right, placed.diff.top) == (-2, -1, 0, 0)
    assert [box.left for box in placed.stripes] == pytest.approx([-1.9, -0.4])
    assert [(box.bottom, box.top) for box in placed.gate_pads] == [(-1.5, -1.2)]
