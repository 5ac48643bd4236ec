from pathlib import Path

import pytest

from bulkdrive import tech
from bulkdrive.errors import DeviceError, KitError

CASES = Path(__file__).parent / "cases"


def test_nvt_refused_at_one_micron():
    with pytest.raises(DeviceError) as error:
        tech.check_size("nfet_03v3_nvt", 5, 1)

    assert "0.5" in str(error.value)
    assert "0.908" in str(error.value)


def test_nvt_one_grid_step_past_lmax():
    with pytest.raises(DeviceError):
        tech.check_size("nfet_03v3_nvt", 5, 0.91)

    tech.check_size("nfet_03v3_nvt", 5, 0.905)


def test_lmin_one_grid_step_below():
    with pytest.raises(DeviceError):
        tech.check_size("pfet_01v8_lvt", 1, 0.345)

    tech.check_size("pfet_01v8_lvt", 1, 0.35)


def test_lmax_is_exclusive():
    # ngspice takes no bin for L equal to the last lmax, so neither may the check.
    with pytest.raises(DeviceError):
        tech.check_size("pfet_01v8_lvt", 1, 20.2)

    tech.check_size("pfet_01v8_lvt", 1, 20.195)


def test_width_per_finger():
    with pytest.raises(DeviceError):
        tech.check_size("pfet_01v8_lvt", 0.415, 0.5)
    tech.check_size("pfet_01v8_lvt", 0.42, 0.5)

    with pytest.raises(DeviceError) as error:
        tech.check_size("pfet_01v8_lvt", 1.66, 0.5, nf=4)
    assert "0.415" in str(error.value)
    tech.check_size("pfet_01v8_lvt", 1.68, 0.5, nf=4)
    tech.check_size("pfet_01v8_lvt", 1.66, 0.5, nf=2)


def test_unknown_flavour_nokit():
    with pytest.raises(DeviceError) as error:
        tech.check_size("nokit", 1, 0.5)

    assert "nokit" in str(error.value)


@pytest.mark.parametrize("label, w, l, nf", [("w", 0, 0.5, 1), ("l", 1, -1, 1), ("nf", 1, 0.5, 0)])
def test_zero_and_negative_sizes(label, w, l, nf):
    with pytest.raises(DeviceError) as error:
        tech.check_size("pfet_01v8_lvt", w, l, nf)

    assert f"{label} = " in str(error.value)


def test_off_grid_length():
    with pytest.raises(DeviceError) as error:
        tech.check_size("pfet_01v8_lvt", 1, 0.3333)

    assert "grid" in str(error.value)


def test_full_name_and_short_name_agree():
    short = "pfet_01v8_lvt"
    full = "sky130_fd_pr__pfet_01v8_lvt"

    assert tech.full_name(short) == full
    assert tech.full_name(full) == full
    assert tech.model_bins(short) == tech.model_bins(full)


def test_bins_from_a_small_model_file():
    bins = tech.model_bins("nfet_01v8", CASES / "models_two_bins.spice")

    assert [(b.lmin, b.lmax, b.wmin, b.wmax) for b in bins] == [
        pytest.approx((0.5, 1, 0.42, 7)),
        pytest.approx((1, 2, 0.42, 7)),
    ]

    assert bins[0].holds(0.42, 0.995)
    assert not bins[0].holds(0.42, 1)
    assert bins[1].holds(0.42, 1)


@pytest.mark.parametrize("name", ["models_garbled.spice", "models_bound_left_out.spice", "models_no_subckt.spice"])
def test_garbled_model_file_fails(name):
    with pytest.raises(KitError) as error:
        tech.model_bins("nfet_01v8", CASES / name)

    assert name in str(error.value)


def test_missing_model_file_fails():
    path = CASES / "models_not_written.spice"
    assert not path.exists()

    with pytest.raises(KitError) as error:
        tech.model_bins("nfet_01v8", path)

    assert str(path) in str(error.value)
