from pathlib import Path

import pytest

from bulkdrive import cascode, sim
from bulkdrive.errors import BulkdriveError

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches" / "primitives" / "cascode.sp").read_text()
KIT = (ROOT / "tests" / "cases" / "cascode_kit.spice").read_text()

QUANTITIES = ("gm", "gmbs", "gds", "id", "vgs", "vds", "vth")
FULL = "m.{instance}.{device}.msky130_fd_pr__nfet_01v8_lvt"

# Two units in each row and a dummy, with the lower row's drain and source in the other order
# in one unit, as extraction may give them.
CELLS = """.subckt cascode_m D G X S B
Xupper_0 D G X B sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=1
Xupper_1 X G D B sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=1
Xlower_0 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xlower_1 S G X B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
Xdummy_0 B B B B sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
.ends cascode_m
"""
SMALL_BENCH = """* two instances
xm drain gate inner 0 0 cascode_m
xlone_m lone lonegate lone 0 0 cascode_m
.end
"""

# Each upper unit at gm 100 nS, gmb 20 nS and gds 1 nS, each lower unit at gds 100 nS and
# each lower unit alone at gds 2 nS: ro_upper 500 MOhm, ro_lower 5 MOhm, the composite
# 500 MOhm + 5 MOhm (1 + 240 nS 500 MOhm) = 1105 MOhm, the lower row alone 250 MOhm.
UPPER = {"gm": 100e-9, "gmbs": 20e-9, "gds": 1e-9, "id": 17.7e-9 / 2, "vgs": 0.25, "vds": 0.28, "vth": 0.4}
LOWER = {"gm": 250e-9, "gmbs": 50e-9, "gds": 100e-9, "id": 17.7e-9 / 2, "vgs": 0.27, "vds": 0.03, "vth": 0.4}
LONE = {**LOWER, "gds": 2e-9, "vds": 0.31}
IDLE = {**UPPER, "id": 1e-15, "vds": 0.0}
KNOWN_HAND = 1105e6 / 250e6
LOG = "rout_ratio_s = 3\nrout_ratio_m = 4.4\nrout_ratio_l = 2\n"


def dump_text(devices):
    lines = []
    for (instance, device), values in devices.items():
        for quantity in QUANTITIES:
            lines.append(f"@{FULL.format(instance=instance, device=device)}[{quantity}] = {values[quantity]!r}")
    return "\n".join(lines) + "\n"


def known(changes=None):
    devices = {("xm", "xupper_0"): UPPER, ("xm", "xupper_1"): UPPER,
               ("xm", "xlower_0"): LOWER, ("xm", "xlower_1"): LOWER,
               ("xlone_m", "xupper_0"): IDLE, ("xlone_m", "xupper_1"): IDLE,
               ("xlone_m", "xlower_0"): LONE, ("xlone_m", "xlower_1"): LONE}
    devices.update(changes or {})
    return devices


def point(dump=None, log=LOG, bench=SMALL_BENCH, cells=CELLS):
    op = sim.parse_op(dump_text(known()) if dump is None else dump)
    return cascode.read_point(log, op, bench, cells)


def test_hand_figure_of_a_known_operating_point():
    found = point()

    assert found.upper.ro == pytest.approx(500e6)
    assert found.lower.ro == pytest.approx(5e6)
    assert found.upper.gm + found.upper.gmb == pytest.approx(240e-9)
    assert found.composite == pytest.approx(1105e6)
    assert found.lone == pytest.approx(250e6)
    assert found.hand == pytest.approx(KNOWN_HAND)
    assert found.simulated == 4.4


# Either row doubled or halved, or the rows swapped, moves the hand figure out of the tolerance.
@pytest.mark.parametrize("change", ["upper gds doubled", "lower gds halved", "gmb doubled", "lone gds doubled",
                                    "rows swapped"])
def test_a_factor_of_two_or_a_swap_leaves_the_tolerance(change):
    found = point()
    upper, lower = found.upper, found.lower
    if change == "upper gds doubled":
        upper = cascode.Row(upper.gm, upper.gmb, 2 * upper.gds)
    elif change == "lower gds halved":
        lower = cascode.Row(lower.gm, lower.gmb, lower.gds / 2)
    elif change == "gmb doubled":
        upper = cascode.Row(upper.gm, 2 * upper.gmb, upper.gds)
    elif change == "rows swapped":
        upper, lower = lower, upper
    lone = 2 * found.lone_gds if change == "lone gds doubled" else found.lone_gds
    changed = cascode.Point(found.simulated, upper, lower, lone)
    assert not cascode.agrees(changed.hand, found.hand)


@pytest.mark.parametrize("simulated, hand, agree", [
    (4.0, 4.0 * 1.049, True),
    (4.0, 4.0 * 1.051, False),
    (4.0, 4.0 * 0.951, True),
    (4.0, 4.0 * 0.949, False),
])
def test_agreement_just_inside_and_past_the_tolerance(simulated, hand, agree):
    assert cascode.agrees(hand, simulated) is agree


@pytest.mark.parametrize("dump, log", [
    (dump_text(known()).replace("1e-09", "garbled", 1), LOG),
    (dump_text({key: value for key, value in known().items() if key[0] == "xm"}), LOG),
    (dump_text({key: value for key, value in known().items() if key != ("xm", "xlower_1")}), LOG),
    (dump_text(known()).rsplit("\n", 2)[0] + "\n", LOG),
    (dump_text(known({("xm", "xupper_1"): {**UPPER, "id": 0.0}})), LOG),
    (dump_text(known()), ""),
    (dump_text(known()), "rout_ratio_s = 3\nrout_ratio_l = 2\n"),
    (dump_text(known()), "rout_ratio_m = nan\n"),
], ids=["garbled value", "no lone instance", "a lower unit missing", "truncated", "an upper unit without current",
        "empty log", "no figure of the size", "figure not a number"])
def test_missing_or_garbled_run_fails(dump, log):
    with pytest.raises(BulkdriveError):
        point(dump, log)


@pytest.mark.parametrize("bench", [
    SMALL_BENCH.replace("xlone_m lone lonegate lone", "xlone_m lone lonegate inner2"),
    SMALL_BENCH.replace("xm drain gate inner 0 0 cascode_m\n", ""),
    SMALL_BENCH + "xm2 drain2 gate2 inner2 0 0 cascode_m\n",
], ids=["no lone instance", "no composite", "two composites"])
def test_bench_needs_one_composite_and_one_lone_instance(bench):
    with pytest.raises(BulkdriveError):
        cascode.instances(bench)


@pytest.mark.parametrize("cells", [
    CELLS.replace("Xlower_1 S G X B", "Xlower_1 D G S B"),
    CELLS.replace("Xupper_0 D G X B sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=1\n", "")
         .replace("Xupper_1 X G D B sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=1\n", ""),
    CELLS.replace(".subckt cascode_m D G X S B", ".subckt cascode_m D G S B"),
    CELLS.replace("cascode_m", "cascode_x"),
    CELLS.replace("Xdummy_0 B B B B sky130_fd_pr__nfet_01v8_lvt", "Xdummy_0 B B B B own_nfet"),
], ids=["a unit from D to S", "no upper row", "four ports", "no such cell", "not a kit device"])
def test_cells_that_are_not_a_cascode_fail(cells):
    with pytest.raises(BulkdriveError):
        cascode.rows(cells)


def test_bench_instances():
    assert cascode.instances(BENCH) == ("xm", "xlone_m")


# One run of the bench at tt, 27 C on the kit devices in the form of the library's netlist.
def test_hand_figure_agrees_with_the_bench_on_kit_devices(tmp_path):
    found = cascode.run_point(BENCH, KIT, tmp_path / "run")

    assert cascode.agrees(found.hand, found.simulated), cascode.report(found)
    assert 1 < found.simulated < 10
