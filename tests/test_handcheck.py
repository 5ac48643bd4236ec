import dataclasses
from pathlib import Path

import pytest

from bulkdrive import handcheck, schematic, sim
from bulkdrive.errors import BulkdriveError, HandCheckError

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
ROOT = Path(__file__).resolve().parent.parent


def dump(**devices):
    """An op dump of devices given as name=(gm, gmbs, gds), or (gm, gmbs, gds, id)."""
    points = {}
    for name, values in devices.items():
        gm, gmbs, gds, current = (*values, 1e-8)[:4]
        full = f"m.xdut.{name}.m{PFET}"
        points[f"xdut.{name}"] = sim.OpPoint(f"xdut.{name}", full, gm, gmbs, gds, current, 0.3, 0.3, 0.3)
    return sim.OpDump(points)


def devices(*lines):
    return handcheck.mos_devices([".subckt ota inp inn out ibias vdd vss", *lines, ".ends"])


# A common-source stage: xm1 from OUT to VSS driven at its gate, xm2 a load from VDD.
STAGE = devices(f"xm1 out inp vss vss {NFET} w=1 l=1", f"xm2 out bias vdd vdd {PFET} w=1 l=1")


@pytest.mark.parametrize("first, second", [(2e-6, 5e-8), (5e-8, 2e-6)])
def test_common_source_gain(first, second):
    op = dump(xm1=(first, 1e-7, 3e-8), xm2=(1e-6, 2e-7, second))

    voltages, _ = handcheck.small_signal(STAGE, op, grounded=("vdd", "vss", "bias"))

    assert voltages["out"] == pytest.approx(-first / (3e-8 + second), rel=1e-9)


def test_held_output_draws_gm_times_the_input():
    op = dump(xm1=(2e-6, 1e-7, 3e-8), xm2=(1e-6, 2e-7, 5e-8))

    _, sunk = handcheck.small_signal(STAGE, op, grounded=("vdd", "vss", "bias"), held=("out",))

    assert sunk["out"] == pytest.approx(2e-6, rel=1e-9)


def test_driven_output_draws_the_output_conductance():
    op = dump(xm1=(2e-6, 1e-7, 3e-8), xm2=(1e-6, 2e-7, 5e-8))

    _, sunk = handcheck.small_signal(STAGE, op, driven="out", grounded=("vdd", "vss", "bias", "inp"))

    assert sunk["out"] == pytest.approx(8e-8, rel=1e-9)


def test_follower_on_the_bulk_counts_gmbs():
    follower = devices(f"xm1 vdd bias out inp {PFET} w=1 l=1", f"xm2 out bias2 vss vss {NFET} w=1 l=1")
    op = dump(xm1=(2e-6, 5e-7, 3e-8), xm2=(1e-6, 2e-7, 4e-8))

    voltages, _ = handcheck.small_signal(follower, op, grounded=("vdd", "vss", "bias", "bias2"))

    assert voltages["out"] == pytest.approx(5e-7 / (2e-6 + 5e-7 + 3e-8 + 4e-8), rel=1e-9)


def test_current_injected_at_a_device_meets_the_output_conductance():
    op = dump(xm1=(2e-6, 1e-7, 3e-8), xm2=(1e-6, 2e-7, 5e-8))

    voltages, _ = handcheck.solve(STAGE, op, {"inp": 0.0, "bias": 0.0, "vdd": 0.0, "vss": 0.0}, (("xm1", 1e-9),))

    assert voltages["out"] == pytest.approx(-1e-9 / 8e-8, rel=1e-9)


@pytest.mark.parametrize("load, driver", [(1e-6, 3e-8), (3e-8, 1e-6)])
def test_supply_reaches_the_output_through_the_load(load, driver):
    op = dump(xm1=(2e-6, 1e-7, driver), xm2=(load, 2e-7, 5e-8))

    voltages, sunk = handcheck.solve(STAGE, op, {"inp": 0.0, "bias": 0.0, "vdd": 1.0, "vss": 0.0})

    assert voltages["out"] == pytest.approx((load + 5e-8) / (driver + 5e-8), rel=1e-9)
    assert sunk["vdd"] == pytest.approx(driver * voltages["out"], rel=1e-9)


def test_current_injected_at_an_unknown_device_fails():
    op = dump(xm1=(2e-6, 1e-7, 3e-8), xm2=(1e-6, 2e-7, 5e-8))

    with pytest.raises(HandCheckError, match="xm3"):
        handcheck.solve(STAGE, op, {"inp": 0.0, "bias": 0.0, "vdd": 0.0, "vss": 0.0}, (("xm3", 1e-9),))


def test_device_noise_deck_biases_each_device_at_its_current_from_its_rail():
    lines = [".subckt ota inp inn out ibias vdd vss", f"xm1 out inp vss vss {NFET} w=1 l=1",
             f"xm2 out bias vdd vdd {PFET} w=2 l=1", ".ends"]
    op = dump(xm1=(2e-6, 1e-7, 3e-8), xm2=(1e-6, 2e-7, 5e-8))

    deck = handcheck.device_noise_deck(lines, handcheck.mos_devices(lines), op).splitlines()

    assert f"xn0 d0 g0 0 0 {NFET} w=1 l=1" in deck
    assert "i0 vdd d0 1e-08" in deck
    assert f"xn1 d1 g1 vdd vdd {PFET} w=2 l=1" in deck
    assert "i1 d1 0 1e-08" in deck


def test_offset_shift_follows_the_extra_current_of_the_pmos():
    point = handcheck.Signs(benches={}, hand_gain=-2000.0, hand_common=0.0, hand_supply=0.0, y_supply=0.0,
                            tail_common=0.0, tail_study=0.0, m1_current=5e-8, m1_transfer=1e10)

    assert point.offset_shift(1.25) == pytest.approx(1e10 * -0.25 * 5e-8 / -2000.0, rel=1e-12)
    assert point.offset_shift(1.25) > 0
    assert point.offset_shift(0.75) < 0


def test_floating_net_fails():
    floating = devices(f"xm1 out inp vss vss {NFET} w=1 l=1")
    op = dump(xm1=(0.0, 0.0, 0.0))

    with pytest.raises(HandCheckError, match="no single solution"):
        handcheck.small_signal(floating, op, grounded=("vss",))


def test_missing_device_in_the_dump_fails():
    op = dump(xm1=(2e-6, 1e-7, 3e-8))

    with pytest.raises(sim.SimError, match="xm2"):
        handcheck.small_signal(STAGE, op, grounded=("vdd", "vss", "bias"))


def test_subcircuit_without_ends_fails():
    with pytest.raises(HandCheckError, match="no .ends"):
        handcheck.subckt_lines("* netlist\n.subckt ota a b\nxm1 a b 0 0 nfet\n")


def test_netlist_without_the_cell_fails():
    with pytest.raises(HandCheckError, match="0 subcircuits named ota"):
        handcheck.subckt_lines("* netlist\n.subckt amp a b\n.ends\n")


# The stage of STAGE with xm1 written as two units on the same nets.
UNITS = devices(f"xm1_1_ out inp vss vss {NFET} w=1 l=1 nf=1", f"xm1_0_ out inp vss vss {NFET} w=1 l=1 nf=1",
                f"xm2 out bias vdd vdd {PFET} w=1 l=1")


@pytest.mark.parametrize("first, second", [((2e-6, 1e-7, 3e-8, 4e-8), (5e-7, 4e-7, 1e-9, 2e-9)),
                                           ((5e-7, 4e-7, 1e-9, 2e-9), (2e-6, 1e-7, 3e-8, 4e-8))])
def test_operating_point_of_a_device_is_the_sum_over_its_units(first, second):
    op = dump(xm1_1_=first, xm1_0_=second, xm2=(1e-6, 2e-7, 5e-8))

    point = handcheck.device_point(UNITS, op, "xm1")

    assert dataclasses.astuple(point) == pytest.approx([a + b for a, b in zip(first, second)], rel=1e-12)
    assert handcheck.device_point(UNITS, op, "xm2") == handcheck.Parallel(1e-6, 2e-7, 5e-8, 1e-8)


def test_units_that_do_not_share_their_nets_are_refused():
    split = devices(f"xm1_1_ out inp vss vss {NFET} w=1 l=1 nf=1", f"xm1_0_ other inp vss vss {NFET} w=1 l=1 nf=1")
    op = dump(xm1_1_=(2e-6, 1e-7, 3e-8), xm1_0_=(2e-6, 1e-7, 3e-8))

    with pytest.raises(HandCheckError, match="units of xm1 do not share their nets"):
        handcheck.device_point(split, op, "xm1")


def test_device_with_no_unit_is_refused():
    with pytest.raises(HandCheckError, match="no device xm3"):
        handcheck.device_point(UNITS, dump(xm2=(1e-6, 2e-7, 5e-8)), "xm3")


def test_current_injected_at_a_device_of_units_meets_all_their_conductances():
    op = dump(xm1_1_=(1e-6, 5e-8, 1e-8), xm1_0_=(1e-6, 5e-8, 2e-8), xm2=(1e-6, 2e-7, 5e-8))
    fixed = {"inp": 0.0, "bias": 0.0, "vdd": 0.0, "vss": 0.0}

    whole, _ = handcheck.solve(UNITS, op, fixed, (("xm1", 1e-9),))
    unit, _ = handcheck.solve(UNITS, op, fixed, (("xm1_0_", 1e-9),))

    assert whole["out"] == pytest.approx(-1e-9 / 8e-8, rel=1e-9)
    assert unit["out"] == pytest.approx(whole["out"], rel=1e-12)


def test_noise_of_a_device_takes_every_unit():
    check = compensation(2.5e5)
    check.noise_terms = {"xm1_1_": 3e-6, "xm1_0_": 4e-6, "xm2": 12e-6, "xm3": 1.0}

    assert check.noise_of(("xm1",)) == pytest.approx(5e-6, rel=1e-12)
    assert check.noise_of(("xm1", "xm2")) == pytest.approx(13e-6, rel=1e-12)
    with pytest.raises(HandCheckError, match="no noise term of xm4"):
        check.noise_of(("xm1", "xm4"))


UNIT_NETLIST = f""".subckt ota INP INN OUT IBIAS VDD VSS
XM1_1_ p1 INP tail INN {PFET} L=1 W=5 nf=1
XM1_0_ p1 INP tail INN {PFET} L=1 W=5 nf=1
XM2_1_ p2 INP tail INP {PFET} L=1 W=5 nf=1
XM2_0_ p2 INP tail INP {PFET} L=1 W=5 nf=1
.ends
"""


def test_wider_copy_adds_units_to_m1_alone():
    copy, factor = handcheck.wider(UNIT_NETLIST, "XM1", 3)

    assert factor == 1.5
    names = [line.split()[0] for line in copy.splitlines() if line.startswith("XM")]
    assert names == ["XM1_1_", "XM1_0_", "XM1_2_", "XM2_1_", "XM2_0_"]


def test_wider_copy_of_a_device_written_whole_fails():
    whole = f".subckt ota INP INN OUT IBIAS VDD VSS\nXM1 p1 INP tail INN {PFET} L=1 W=40 nf=8\n.ends\n"

    with pytest.raises(HandCheckError, match="xm1 is not written as units"):
        handcheck.wider(whole)


def test_unequal_capacitor_units_fail():
    lines = [".subckt ota a b", "XRc y c VSS res W=0.35 L=170", "XCc1 c OUT cap W=30 L=30 MF=1",
             "XCc2 c OUT cap W=30 L=20 MF=1", ".ends"]

    with pytest.raises(HandCheckError, match="Cc units differ"):
        handcheck.check_elements(lines)




@pytest.mark.parametrize("phase, sign", [(-179.9, -1), (0.2, 1), (89.0, 1), (91.0, -1)])
def test_signed_gain_follows_the_phase(phase, sign):
    check = handcheck.Check(0, 0, 100.0, phase, 0, 0, 0, 0, 0, 0, 1e-12, 1e6, 1e-6, {}, {}, None, {}, 0, 0, 1)

    assert handcheck.signed_gain(check) == sign * 100.0


def compensation(resistance, gm14=4e-6):
    return handcheck.Check(0, 0, 0, 0, 0, 0, 0, 0, 1e-6, 0, 10e-12, resistance, gm14, {}, {}, None, {}, 0, 0, 1)


def test_output_pole_and_zero():
    check = compensation(1.25e6 + 2.5e5)

    assert check.output_pole == pytest.approx(4e-6 / (2 * 3.141592653589793 * 15e-12))
    assert check.zero == pytest.approx(1 / (2 * 3.141592653589793 * 10e-12 * 1.25e6))


@pytest.mark.parametrize("resistance, more", [(2.5e5 + 1e6, True), (2.5e5 - 1e5, False)])
def test_zero_in_the_left_half_plane_adds_phase(resistance, more):
    check = compensation(resistance)
    plain = 90 - handcheck.math.degrees(handcheck.math.atan(1e4 / check.output_pole))

    margin = check.hand_margin(1e4)

    assert (margin > plain) == more


def test_resistance_equal_to_one_over_gm14_puts_the_zero_at_infinity():
    check = compensation(2.5e5)

    assert check.hand_margin(1e4) == pytest.approx(90 - handcheck.math.degrees(handcheck.math.atan(1e4 / check.output_pole)))


def test_missing_printed_value_fails():
    with pytest.raises(BulkdriveError, match="hand_gain_db"):
        handcheck.study.parse_values("gain_db = 60\nphase_low_deg = 0.1\n", "run", ("gain_db", "hand_gain_db"),
                                     handcheck.OPTIONAL)


# The imbalance of tests/cases/ota_m1_wider.patch, on the schematic and through the benches.
@pytest.fixture(scope="module")
def netlists(tmp_path_factory, patched_schematic):
    copy = patched_schematic(tmp_path_factory.mktemp("wider"), "ota_m1_wider.patch")
    block = schematic.find_block("ota")
    return schematic.netlist_text(block), schematic.netlist_text(block, copy)


@pytest.fixture(scope="module")
def unbalanced(tmp_path_factory, netlists):
    folder = tmp_path_factory.mktemp("signs")
    benches = {name: (ROOT / path).read_text() for name, path in handcheck.BENCHES.items()}
    drawn = handcheck.signs(netlists[0], "drawn", benches, build=folder / "runs")
    wider = handcheck.signs(netlists[1], "wider", benches, build=folder / "runs")
    return drawn, wider


def instances(text):
    return sorted(line for line in handcheck.subckt_lines(text) if line.lower().startswith("x"))


def test_wider_copy_of_the_hand_check_is_the_patch(netlists):
    drawn, patched = netlists

    copy, factor = handcheck.wider(drawn)

    assert instances(copy) == instances(patched)
    assert factor == 10 / 8


def test_wider_m1_raises_the_offset_as_its_extra_current_says(netlists, unbalanced):
    drawn, wider = unbalanced

    shift = wider.benches["vos_v"] - drawn.benches["vos_v"]
    hand = drawn.offset_shift(handcheck.wider(netlists[0])[1])

    assert hand > 0
    assert hand / 1.5 < shift < hand * 1.5


@pytest.mark.parametrize("ratio", ["cm_ratio", "ps_ratio"])
def test_rejection_ratios_of_the_unbalanced_copy_match_the_nodal_solve(unbalanced, ratio):
    drawn, wider = unbalanced
    hand = {"cm_ratio": wider.hand_cm_ratio, "ps_ratio": wider.hand_ps_ratio}[ratio]

    assert 1 / 1.5 < wider.benches[ratio] / hand < 1.5


def test_wider_m1_moves_the_common_mode_ratio_up(unbalanced):
    drawn, wider = unbalanced

    assert wider.benches["cm_ratio"] - drawn.benches["cm_ratio"] > 0
    assert wider.hand_cm_ratio - drawn.hand_cm_ratio > 0
