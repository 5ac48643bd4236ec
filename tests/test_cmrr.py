import math
import shutil
from pathlib import Path

import pytest

from bulkdrive import cmrr, schematic, study
from bulkdrive.errors import StudyError

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tests/fixtures/cmrr_run"
SIZED = ROOT / "blocks/ota/study/sized.spice"
CANDIDATES = ROOT / "blocks/ota/study/cmrr"
DRAWN = CANDIDATES / "drawn.spice"


def point(gain_db, e=0.0, tail=0.3, n=1.3, cm_ratio=0.0):
    return cmrr.Point(e, 0.3, tail, gain_db, cm_ratio, n)


def test_kit_constants_and_sigma():
    constants = cmrr.mismatch_constants()
    assert constants["pfet_01v8_lvt"] == pytest.approx(1.089e-2)
    device = cmrr.Device("xm1", "pfet_01v8_lvt", 40, 1)
    assert cmrr.sigma(device, constants) == pytest.approx(1.089e-2 / math.sqrt(40))


def test_unknown_flavour_fails():
    with pytest.raises(StudyError, match="xq: the kit gives no threshold mismatch for nokit_fet"):
        cmrr.sigma(cmrr.Device("xq", "nokit_fet", 1, 1), {"pfet_01v8_lvt": 1e-2})


def test_missing_or_empty_globals_fail(tmp_path):
    with pytest.raises(StudyError, match="cannot read the kit's global models"):
        cmrr.mismatch_constants(tmp_path)
    path = tmp_path / cmrr.GLOBALS
    path.parent.mkdir(parents=True)
    path.write_text("* nothing here\n")
    with pytest.raises(StudyError, match="gives no sw_mm_vth0 constant"):
        cmrr.mismatch_constants(tmp_path)


def test_devices_of_the_sized_design():
    found = cmrr.devices(SIZED.read_text(), "ota_sized")
    assert len(found) == 20
    assert cmrr.Device("xm7a", "nfet_01v8_lvt", 22, 2, ("xm7a",)) in found


UNITS = """.subckt ota INP INN OUT IBIAS VDD VSS
XM7a_1_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1
XM7a_0_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1
XM7b p2 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=18 nf=9
.ends
"""


def test_units_make_one_device_of_their_summed_width():
    found = cmrr.devices(UNITS)

    assert found == [cmrr.Device("xm7a", "nfet_01v8_lvt", 5, 2, ("xm7a_1_", "xm7a_0_")),
                     cmrr.Device("xm7b", "nfet_01v8_lvt", 18, 2, ("xm7b",))]


def test_units_of_one_device_that_differ_in_length_are_refused():
    text = UNITS.replace("L=2 W=3", "L=1 W=3")

    with pytest.raises(StudyError, match="xm7a: its units differ in flavour or length"):
        cmrr.devices(text)


def test_shift_goes_to_every_unit():
    device = cmrr.devices(UNITS)[0]

    lines = cmrr.shift_lines(device, 1e-3).splitlines()

    assert len(lines) == 4
    assert lines[2] == "let shifted = @m.xdut.xm7a_0_.msky130_fd_pr__nfet_01v8_lvt[delvto] + 0.001"


@pytest.fixture(scope="module")
def unit_netlist():
    """The schematic's netlist with its lower rows put back at the 11:9 of drawn.spice."""
    text = schematic.netlist_text(schematic.find_block("ota"))
    return schematic.resized(text, {"XM7a": 11, "XM8a": 11, "XM7b": 9, "XM8b": 9})


def test_devices_of_the_netlist_of_units_are_those_written_whole(unit_netlist):
    units = cmrr.devices(unit_netlist)
    whole = cmrr.devices(DRAWN.read_text())

    assert len(units) == 20
    assert [(d.name, d.flavour, d.width, d.length) for d in units] == \
        [(d.name, d.flavour, d.width, d.length) for d in whole]
    assert len(next(d for d in units if d.name == "xm1").units) == 8


def test_garbled_width_is_refused():
    text = SIZED.read_text().replace("xm7a p1 g7 vss vss sky130_fd_pr__nfet_01v8_lvt w=22", "xm7a p1 g7 vss vss sky130_fd_pr__nfet_01v8_lvt w=wide")
    with pytest.raises(StudyError, match="xm7a: cannot read a plain W and L"):
        cmrr.devices(text, "ota_sized")


def test_parse_needs_every_figure():
    output = "e = 1e-3\nvout = 0.3\ntail = 0.29\ngain_db = 70\n"
    with pytest.raises(StudyError, match="printed no cm_ratio"):
        cmrr.parse(output, "run")
    assert cmrr.parse(output + "cm_ratio = 2e-4\n", "run")["cm_ratio"] == 2e-4


def test_held_point_just_inside_and_past():
    cmrr.held({"vout": 0.3 + 0.0099, "e": 0.289}, 0.6, "run")
    with pytest.raises(StudyError, match="OUT rests at 0.3101 V"):
        cmrr.held({"vout": 0.3 + 0.0101, "e": 0.0}, 0.6, "run")
    with pytest.raises(StudyError, match="at its limit"):
        cmrr.held({"vout": 0.3, "e": -0.291}, 0.6, "run")


def test_slope_sign_and_size():
    assert cmrr.slope(point(70.0), point(71.0)) == pytest.approx(math.log(10) / 20 / 0.04)
    assert cmrr.slope(point(71.0), point(70.0)) == pytest.approx(-math.log(10) / 20 / 0.04)


def test_hand_slope():
    value = cmrr.hand_slope(point(70.0, tail=0.2935, n=1.284))
    assert value == pytest.approx(-1 / (2 * 1.284 ** 2 * (cmrr.TWICE_FERMI + 0.0065)))
    assert -0.4 < value < -0.3
    with pytest.raises(StudyError, match="past the surface potential"):
        cmrr.hand_slope(point(70.0, tail=1.3))


def test_ranked_puts_the_largest_shift_first_in_either_order():
    small = (cmrr.Device("xa", "pfet_01v8_lvt", 1, 1), 1e-3, 1e-4, 0.0)
    large = (cmrr.Device("xb", "pfet_01v8_lvt", 1, 1), 1e-3, -3e-4, 0.0)
    assert cmrr.ranked([small, large])[0] is large
    assert cmrr.ranked([large, small])[0] is large


def test_rows_of_the_fixture_run():
    table = dict(cmrr.rows(RUN))
    assert table["fs_85"]["cmrr"] == pytest.approx(24.833223)
    assert table["fs_85"]["e"] == pytest.approx(4.2159283e-02)
    assert table["tt_27"]["rail_low"] == pytest.approx(75.806615)
    found = cmrr.samples(RUN)
    assert [value for _, value, _, _ in found] == sorted(value for _, value, _, _ in found)
    assert found[0][0] == "tt_27 sample 1"


def test_missing_log_or_figure_fails(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    (copy / "spec/cmrr/sf_m20/run.log").unlink()
    with pytest.raises(StudyError, match="cannot read .*sf_m20/run.log"):
        cmrr.rows(copy)
    shutil.copy(RUN / "spec/cmrr/sf_m20/run.log", copy / "spec/cmrr/sf_m20/run.log")
    log = copy / "spec/cmrr/ff_85/run.log"
    log.write_text(log.read_text().replace("cm_phase_deg", "cm_angle"))
    with pytest.raises(StudyError, match="printed no cm_phase_deg"):
        cmrr.rows(copy)


def test_garbled_values_fail(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    values = copy / "spec/values.csv"
    values.write_text(values.read_text().replace("74.782147", "many"))
    with pytest.raises(StudyError, match="values.csv:2: cannot read"):
        cmrr.rows(copy)


def test_one_point_against_the_slope_and_the_hand_slope(tmp_path):
    text = SIZED.read_text().replace("ota_sized", "ota")
    corner = next(c for c in study.read_corners(cmrr.LIMITS) if c.name == "tt_27")
    nominal = cmrr.run_point(text, corner, tmp_path / "nominal")
    low = cmrr.run_point(text, corner, tmp_path / "low", cmrr.VICM - cmrr.STEP)
    high = cmrr.run_point(text, corner, tmp_path / "high", cmrr.VICM + cmrr.STEP)
    measured = cmrr.slope(low, high)
    assert nominal.e * measured == pytest.approx(nominal.cm_ratio, rel=0.2)
    assert cmrr.hand_slope(nominal) == pytest.approx(measured, rel=0.3)


def test_one_device_runs_rank_the_pair_first(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(SIZED.read_text().replace("ota_sized", "ota"))
    nominal, measured, hand, contributions = cmrr.one_device(netlist, "tt_27", 2, tmp_path)
    assert {device.name for device, _, _, _ in contributions[:2]} == {"xm1", "xm2"}
    assert len(contributions) == 20
    report = cmrr.devices_report(nominal, measured, hand, contributions, netlist)
    assert "| M2 | pfet_01v8_lvt | 40/1 | 1.72 |" in report
    assert "| M7a | nfet_01v8_lvt | 22/2 |" in report
    assert "root sum of squares of the shifts of e:" in report


def test_one_device_runs_on_units_shift_every_unit_as_the_device_written_whole(tmp_path, unit_netlist):
    runs = {}
    for name, text in (("units", unit_netlist), ("whole", DRAWN.read_text())):
        netlist = tmp_path / f"{name}.spice"
        netlist.write_text(text)
        nominal, _, _, contributions = cmrr.one_device(netlist, "tt_27", 2, tmp_path / name)
        runs[name] = nominal, {device.name: (spread, moved) for device, spread, _, moved in contributions}

    nominal, units = runs["units"]
    whole = runs["whole"][1]
    assert len(units) == 20
    assert units.keys() == whole.keys()
    for name in ("xm1", "xm2", "xm7a", "xm01"):
        assert units[name][1] == pytest.approx(whole[name][1], rel=0.05), name
    # Raising M1's threshold alone moves e as its well must move to undo it, by 1 / (n - 1).
    spread, moved = units["xm1"]
    hand = spread / (nominal.n - 1)
    assert hand / 1.5 < abs(moved) < hand * 1.5


def test_a_row_left_out_is_read_from_the_logs_unless_the_run_failed(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    values = copy / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("cmrr,")))
    table = dict(cmrr.rows(copy))
    assert table["ss_m20"]["cmrr"] == pytest.approx(57.918704)
    log = copy / "spec/cmrr/ss_m20/run.log"
    log.write_text(log.read_text() + "Error: 1.3e+270, 2 out of range for ^\n")
    assert math.isnan(dict(cmrr.rows(copy))["ss_m20"]["cmrr"])


def load_candidates():
    import importlib.util
    spec = importlib.util.spec_from_file_location("candidates", ROOT / "blocks/ota/study/cmrr/candidates.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_candidates_follow_the_drawn_netlist(tmp_path):
    assert DRAWN.read_text().startswith("* The schematic netlist of commit db6402d")
    assert load_candidates().main(["-o", str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.glob("*.spice"))
    committed = sorted(path.name for path in CANDIDATES.glob("*.spice") if path != DRAWN)
    assert len(committed) == 8
    assert written == committed
    for name in committed:
        assert (tmp_path / name).read_text() == (CANDIDATES / name).read_text(), name


def test_a_candidate_names_only_devices_of_the_netlist():
    candidates = load_candidates()
    with pytest.raises(ValueError, match="the netlist has no device M99"):
        candidates.candidate(".subckt ota a b\nXM1 a b c d sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1\n.ends\n",
                             {"M99": "XM99 a b c d sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1"})


def test_candidates_without_the_drawn_netlist_fail(tmp_path, capsys):
    assert load_candidates().main(["--source", str(tmp_path / "none.spice"), "-o", str(tmp_path)]) == 1
    assert "cannot read the source netlist" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.spice"))
