import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bulkdrive import mirror, schematic, sim
from bulkdrive.errors import BulkdriveError

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches" / "primitives" / "mirror.sp").read_text()

QUANTITIES = ("gm", "gmbs", "gds", "id", "vgs", "vds", "vth")
FULL = "m.xm.xlower_{side}.msky130_fd_pr__nfet_01v8_lvt"


def dump_text(devices):
    lines = []
    for side, values in devices.items():
        for quantity in QUANTITIES:
            lines.append(f"@{FULL.format(side=side)}[{quantity}] = {values[quantity]!r}")
    return "\n".join(lines) + "\n"


# Two lower devices at 40 nA and 48 nA: gds/ID 14 and 10 /V, gm/ID 28 and 30 /V, A's drain
# 5 mV below B's and its threshold 1 mV above.
KNOWN = {
    "a": {"gm": 28 * 48e-9, "gmbs": 1e-7, "gds": 14 * 48e-9, "id": 48e-9, "vgs": 0.31, "vds": 0.030, "vth": 0.465},
    "b": {"gm": 30 * 40e-9, "gmbs": 1e-7, "gds": 10 * 40e-9, "id": 40e-9, "vgs": 0.31, "vds": 0.035, "vth": 0.464},
}
KNOWN_HAND = 100 * (math.exp(12 * -0.005 - 29 * 0.001) - 1)
LOG = "ratio_error_s_pct = 0.1\nratio_error_m_pct = -8.4\nratio_error_l_pct = 0.1\n"


def run_folder(tmp_path, dump=None, log=LOG):
    folder = tmp_path / "run"
    folder.mkdir()
    if dump is not None:
        (folder / sim.OP_DUMP).write_text(dump)
    if log is not None:
        (folder / sim.LOG).write_text(log)
    return folder


def test_hand_figure_of_a_known_operating_point(tmp_path):
    point = mirror.read_run("known", run_folder(tmp_path, dump_text(KNOWN)), "xm")

    assert point.drain_voltage == pytest.approx(-0.005)
    assert point.drain_slope == pytest.approx(12)
    assert point.threshold == pytest.approx(0.001)
    assert point.threshold_slope == pytest.approx(29)
    assert point.drain_term == pytest.approx(-0.06)
    assert point.threshold_term == pytest.approx(-0.029)
    assert point.hand == pytest.approx(KNOWN_HAND)
    assert point.simulated == -8.4
    assert point.drains == pytest.approx((0.030, 0.035))


@pytest.mark.parametrize("dump, log", [
    (None, LOG),
    ("@m.xm.xlower_a.msky130_fd_pr__nfet_01v8_lvt[gm] = garbled\n", LOG),
    ("", LOG),
    (dump_text({"a": KNOWN["a"]}), LOG),
    (dump_text(KNOWN).replace("[vth]", "[vdsat]"), LOG),
    (dump_text(KNOWN).rsplit("\n", 2)[0] + "\n", LOG),
    (dump_text(KNOWN), None),
    (dump_text(KNOWN), "ratio_error_s_pct = 0.1\n"),
    (dump_text(KNOWN), "ratio_error_m_pct = nan\n"),
    (dump_text({"a": KNOWN["a"], "b": {**KNOWN["b"], "id": 0.0}}), LOG),
], ids=["no dump", "garbled value", "empty dump", "no side B", "unknown quantity", "truncated",
        "no log", "no figure", "figure not a number", "no current"])
def test_missing_or_garbled_run_fails(tmp_path, dump, log):
    with pytest.raises(BulkdriveError):
        mirror.read_run("broken", run_folder(tmp_path, dump, log), "xm")


@pytest.mark.parametrize("simulated, hand, agree", [
    (-5.0, -5.0 * 1.049, True),
    (-5.0, -5.0 * 1.051, False),
    (-5.0, -5.0 * 0.951, True),
    (-5.0, -5.0 * 0.949, False),
    (5.0, 5.0 * 1.051, False),
    (5.0, 5.0 * 0.949, False),
    (0.0, 0.009, True),
    (0.0, 0.011, False),
    (0.0, -0.009, True),
    (0.0, -0.011, False),
])
def test_agreement_just_inside_and_past_the_tolerance(simulated, hand, agree):
    assert mirror.agrees(hand, simulated) is agree


def check(**changes):
    values = dict(low=0.030, high=0.035, current=0.056, drain_term=0.056, threshold=0.0, threshold_slope=28.0)
    values.update(changes)
    return mirror.DrainCheck(**values)


@pytest.mark.parametrize("changes, holds", [
    ({}, True),
    ({"drain_term": 0.056 * 1.049}, True),
    ({"drain_term": 0.056 * 1.051}, False),
    ({"drain_term": 0.056 * 0.951}, True),
    ({"drain_term": 0.056 * 0.949}, False),
    ({"threshold": 0.009e-2 / 28}, True),
    ({"threshold": 0.011e-2 / 28}, False),
    ({"threshold": -0.009e-2 / 28}, True),
    ({"threshold": -0.011e-2 / 28}, False),
])
def test_drain_check_just_inside_and_past_its_bounds(changes, holds):
    assert check(**changes).holds() is holds


def test_bench_needs_one_instance_of_the_m_size():
    line, name = mirror.instance_line(BENCH)
    assert name == "xm"
    assert line.split()[-1] == mirror.CELL

    with pytest.raises(BulkdriveError, match="0 instances"):
        mirror.instance_line(BENCH.replace("ratio_mirror_m", "ratio_mirror_x"))
    with pytest.raises(BulkdriveError, match="2 instances"):
        mirror.instance_line(BENCH.replace("ratio_mirror_l", "ratio_mirror_m"))


@pytest.fixture(scope="module")
def ota_netlist():
    return schematic.netlist_text(schematic.find_block("ota"))


def test_deck_puts_the_other_cell_in_the_m_size_and_shifts_lower_a_before_op(ota_netlist):
    cells, mirror7 = mirror.library(ota_netlist)

    deck, instance = mirror.point_deck(BENCH, cells, mirror7, 0.002)

    lines = deck.splitlines()
    assert instance == "xm"
    assert [line for line in lines if line.startswith("xm ")] == ["xm dam xam gm xbm gm 0 0 ota_mirror7"]
    alter = lines.index("alter @m.xm.xlower_a.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted")
    assert lines[alter - 1] == "let shifted = @m.xm.xlower_a.msky130_fd_pr__nfet_01v8_lvt[delvto] + 0.002"
    assert lines[alter + 1] == "op"
    assert all(line.startswith("print @m.xm.") for line in lines[alter + 2:alter + 2 + 6])


@pytest.fixture(scope="module")
def points(tmp_path_factory, ota_netlist):
    build = tmp_path_factory.mktemp("mirror")
    found = {point.name: point for point in mirror.points(BENCH, ota_netlist, build)}
    check = mirror.drain_check(found["ota_mirror7"], build / "drain")
    return found, check


def test_hand_agrees_with_the_bench_at_each_point(points):
    found, check = points

    for point in found.values():
        assert mirror.agrees(point.hand, point.simulated), point
    assert check.holds(), check


def test_cell_copies_its_ratio_and_both_terms_vanish(points):
    cell = points[0]["cell"]

    assert abs(cell.simulated) < mirror.FLOOR
    assert abs(cell.drain_term) < 1e-6
    assert abs(cell.threshold_term) < 1e-6


# The OTA's mirror 7 copies 8 % short of 14/11 by its drain voltages alone, the shortfall of
# a 1:1 upper row that the design review's R36 names, and the shifted cell by its threshold,
# which the dump reports in full.
def test_mirror7_and_the_shifted_cell_miss_by_one_term_each(points):
    found = points[0]
    ota, shifted = found["ota_mirror7"], found["shifted"]

    assert -8.5 < ota.simulated < -7.5
    assert ota.drain_term < -0.05
    assert abs(ota.threshold_term) < 1e-5
    assert shifted.threshold == pytest.approx(mirror.SHIFT, abs=1e-6)
    assert shifted.threshold_term < -0.05
    assert 0 < shifted.drain_term < 0.01


@pytest.mark.parametrize("name, changes", [
    ("ota_mirror7", {"drain_slope": 2}),
    ("ota_mirror7", {"drain_slope": 0.5}),
    ("ota_mirror7", {"drain_voltage": -1}),
    ("shifted", {"threshold_slope": 2}),
    ("shifted", {"threshold_slope": 0.5}),
    ("shifted", {"threshold": -1}),
    ("shifted", {"drain_voltage": -1}),
    ("shifted", {"drain_slope": 2}),
])
def test_factor_of_two_or_swapped_sign_disagrees(points, name, changes):
    point = points[0][name]

    wrong = dataclasses.replace(point, **{key: getattr(point, key) * factor for key, factor in changes.items()})

    assert not mirror.agrees(wrong.hand, wrong.simulated)


def test_lower_unit_reports_no_drain_dependence_of_its_threshold(points):
    check = points[1]

    assert check.high - check.low == pytest.approx(-points[0]["ota_mirror7"].drain_voltage)
    assert abs(check.threshold) < 1e-6
    assert check.drain_term == pytest.approx(check.current, rel=mirror.TOLERANCE)


def test_missing_ngspice_fails(tmp_path, ota_netlist):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(ota_netlist)
    environment = {**os.environ, "PATH": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "bulkdrive.mirror", "--build", str(tmp_path / "build"),
                             "--netlist", str(netlist)], cwd=ROOT, env=environment, capture_output=True, text=True)

    assert result.returncode == 1
    assert "ngspice not found" in result.stderr
    assert result.stdout == ""


def test_missing_bench_fails(tmp_path):
    assert mirror.main(["--bench", str(tmp_path / "none.sp"), "--build", str(tmp_path / "build")]) == 1
