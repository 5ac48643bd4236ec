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


# passives

DEFAULTS = """proc sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults {} {
    return {w 0.350 l 0.50 nx 1 wmin 0.350 lmin 0.50 class resistor \\
		compatible {sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_0p69} \\
		wmax 0.350 snake 0}
}
proc sky130::sky130_fd_pr__res_xhigh_po_0p69_defaults {} {
    return {w 0.690 l 1.00 wmin 0.690 lmin 0.50 class resistor wmax 0.690}
}
proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {
    return {w 2.00 l 2.00 class capacitor lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0}
}
"""


@pytest.fixture
def magic_file(tmp_path):
    path = tmp_path / "kit.tcl"
    path.write_text(DEFAULTS)
    return path


def test_resistor_maps_to_the_generator_of_its_width(magic_file):
    assert tech.resistor_generator("res_xhigh_po", 0.35, magic_file) == "sky130_fd_pr__res_xhigh_po_0p35"
    assert tech.resistor_generator("sky130_fd_pr__res_xhigh_po", 0.69, magic_file) == "sky130_fd_pr__res_xhigh_po_0p69"


def test_resistor_of_the_kit_maps_to_its_fixed_width():
    assert tech.resistor_generator("res_xhigh_po", 0.35) == "sky130_fd_pr__res_xhigh_po_0p35"


def test_resistor_width_without_a_generator_lists_the_widths(magic_file):
    with pytest.raises(DeviceError) as error:
        tech.resistor_generator("res_xhigh_po", 0.5, magic_file)

    assert "0.35, 0.69" in str(error.value)
    assert "0.5" in str(error.value)


def test_unknown_passive_nokit(magic_file):
    with pytest.raises(DeviceError) as error:
        tech.resistor_generator("nokit", 0.35, magic_file)
    assert "nokit" in str(error.value)

    with pytest.raises(DeviceError) as error:
        tech.check_passive_size("nokit", 2, 2, magic_file)
    assert "nokit" in str(error.value)


@pytest.mark.parametrize("w, l", [(1.995, 10), (30.005, 10), (10, 1.995), (10, 30.005)])
def test_capacitor_one_grid_step_outside_its_range(magic_file, w, l):
    with pytest.raises(DeviceError) as error:
        tech.check_passive_size("cap_mim_m3_1", w, l, magic_file)

    assert "from 2 to 30 um" in str(error.value)


@pytest.mark.parametrize("w, l", [(2, 2), (30, 30)])
def test_capacitor_at_the_ends_of_its_range(magic_file, w, l):
    tech.check_passive_size("cap_mim_m3_1", w, l, magic_file)


def test_resistor_length_has_no_upper_bound_and_a_lower_one(magic_file):
    generator = "sky130_fd_pr__res_xhigh_po_0p35"
    tech.check_passive_size(generator, 0.35, 680, magic_file)
    tech.check_passive_size(generator, 0.35, 0.5, magic_file)
    with pytest.raises(DeviceError) as error:
        tech.check_passive_size(generator, 0.35, 0.495, magic_file)
    assert "from 0.5 um up" in str(error.value)


@pytest.mark.parametrize("w, l", [(0.35, 17.0025), (10.001, 10), (0, 10), (10, "10")])
def test_passive_size_off_the_grid_or_not_a_positive_number(magic_file, w, l):
    with pytest.raises(DeviceError):
        tech.check_passive_size("cap_mim_m3_1", w, l, magic_file)


@pytest.mark.parametrize("text", [
    "proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {\n    return {w 2 l}\n}\n",
    "proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {\n    return {w {2 l 2}\n}\n",
    "no generators here\n",
])
def test_garbled_magic_file_fails(tmp_path, text):
    path = tmp_path / "garbled.tcl"
    path.write_text(text)

    with pytest.raises(KitError):
        tech.check_passive_size("cap_mim_m3_1", 2, 2, path)


def test_unreadable_range_fails(tmp_path):
    path = tmp_path / "kit.tcl"
    path.write_text(DEFAULTS.replace("lmax 30.0", "lmax thirty"))

    with pytest.raises(KitError) as error:
        tech.check_passive_size("cap_mim_m3_1", 2, 2, path)

    assert "thirty" in str(error.value)


def test_missing_magic_file_fails(tmp_path):
    with pytest.raises(KitError) as error:
        tech.generator_defaults("cap_mim_m3_1", tmp_path / "none.tcl")

    assert "none.tcl" in str(error.value)
