import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bulkdrive import rc, tech
from bulkdrive.errors import BulkdriveError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/rc_bench.toml"
KIT_STAND_IN = "tests/cases/rc_comp_kit.spice"
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# the cells of rc_comp_kit.spice: resistor length, MIM side and count
SIZES = {"s": (42.5, 15, 2), "m": (170, 30, 2), "l": (680, 30, 8)}
WIDTH = 0.35

# the corners of the configuration and the resistor and capacitor corner of each
CORNERS = {"tt_27": "typical", "ss_m20": "high", "ff_85": "low"}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """The rc bench's values on the kit stand-ins, by corner, from one signoff sim run."""
    out = tmp_path_factory.mktemp("rc") / "out"
    result = subprocess.run(["signoff", "sim", CONFIG, "rc", "--corner", ",".join(CORNERS), "--schematic",
                             "-D", f"stand_in={KIT_STAND_IN}", "--out", str(out), "-j", "3"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for corner in CORNERS:
        log = (out / "spec" / "rc" / corner / "run.log").read_text()
        found[corner] = {match.group(1): float(match.group(2))
                         for match in map(VALUE.match, (line.strip() for line in log.splitlines())) if match}
    return found


# Each size against the kit's sheet and head resistance and its MIM area and growth at the
# corner's parameter files. The bench reads R at a frequency where the resistor's own
# capacitance to VSS adds under 0.1 %.
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("size", SIZES)
def test_hand_figures_agree_with_the_bench_on_kit_devices(printed, corner, size):
    length, side, units = SIZES[size]
    resistance = rc.resistor(CORNERS[corner]).resistance(WIDTH, length)
    capacitance = rc.mim(CORNERS[corner]).capacitance(side, side, units)

    simulated = printed[corner]
    assert rc.agrees(resistance, simulated[f"r_{size}_kohm"] * 1e3), (resistance, simulated)
    assert rc.agrees(capacitance, simulated[f"c_{size}_pf"] * 1e-12), (capacitance, simulated)
    assert simulated[f"r_error_{size}_pct"] == pytest.approx(0, abs=1e-6)
    assert simulated[f"c_error_{size}_pct"] == pytest.approx(0, abs=1e-6)


def test_kit_figures_of_the_typical_corner():
    resistor = rc.resistor()
    mim = rc.mim()

    assert resistor.sheet == 2000.0
    assert resistor.head_factor == 1.0
    assert resistor.width(WIDTH) == pytest.approx(0.35 - 0.056 - 0.0672 * 0.34)
    assert mim.area == 2e-15
    assert mim.growth == pytest.approx(0.15)


# The sheet and head resistance go up at the high corner and down at the low one.
def test_corners_move_the_way_they_are_named():
    typical, high, low = (rc.resistor(corner) for corner in ("typical", "high", "low"))
    assert low.sheet < typical.sheet < high.sheet
    assert low.head_factor < typical.head_factor < high.head_factor
    assert rc.mim("low").area < rc.mim().area < rc.mim("high").area


def test_resistor_of_known_figures():
    resistor = rc.Resistor(sheet=1000, head=100, head_factor=1.5, head_width=1, length_loss=0.5, width_loss=0.25,
                           crowding=0.5, narrow=2)
    # W_eff = 1.5 - 0.25 - 0.5 (2 - 1.5) = 1, so the body is 1000 (10.5 - 0.5) and each head 1.5 100 / 2.
    assert resistor.width(1.5) == pytest.approx(1)
    assert resistor.body(1.5, 10.5) == pytest.approx(10000)
    assert resistor.end(1.5) == pytest.approx(75)
    assert resistor.resistance(1.5, 10.5) == pytest.approx(10150)
    assert resistor.width(3) == pytest.approx(2.75)


def test_mim_of_known_figures():
    mim = rc.Mim(area=2e-15, growth=0.5)
    assert mim.capacitance(10, 20, units=3) == pytest.approx(3 * 2e-15 * 10.5 * 20.5)


def test_a_factor_of_two_leaves_the_tolerance():
    resistor = rc.resistor()
    mim = rc.mim()
    length, side, units = SIZES["m"]
    resistance = resistor.resistance(WIDTH, length)
    capacitance = mim.capacitance(side, side, units)

    assert not rc.agrees(dataclasses.replace(resistor, sheet=2 * resistor.sheet).resistance(WIDTH, length),
                         resistance)
    assert not rc.agrees(resistor.resistance(WIDTH, length / 2), resistance)
    assert not rc.agrees(mim.capacitance(side, side, 1), capacitance)
    assert not rc.agrees(rc.Mim(2 * mim.area, mim.growth).capacitance(side, side, units), capacitance)


@pytest.mark.parametrize("hand, agree", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_agreement_just_inside_and_past_the_tolerance(hand, agree):
    assert rc.agrees(hand * 1e6, 1e6) is agree


@pytest.fixture
def kit(tmp_path):
    """A copy of the kit's resistor model and typical parameter files."""
    source = tech.pdk_root() / rc.MODELS
    target = tmp_path / "kit" / rc.MODELS
    target.mkdir(parents=True)
    for name in ("models_resistors.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice"):
        shutil.copy(source / name, target / name)
    return tmp_path / "kit"


def edit(kit, name, old, new):
    path = kit / rc.MODELS / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_copy_of_the_kit_reads_as_the_kit(kit):
    assert rc.resistor(kit=kit) == rc.resistor()
    assert rc.mim(kit=kit) == rc.mim()


@pytest.mark.parametrize("name, old, new", [
    ("parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0", "sw_sky130_fd_pr__res_xhigh_po_rs = {x"),
    ("parameters_res_nom.spice", ".param sw_poly_head_res", "* .param sw_poly_head_res"),
    ("parameters_cap_nom.spice", ".param sw_cap_mim_ca", ".param sw_cap_mim_ca = {1e-15+corner_factor*0}\n.param sw_cap_mim_ca"),
    ("parameters_cap_nom.spice", "sw_cap_mim_dw = {1.5e-07+corner_factor*", "sw_cap_mim_dw = {1.5e-07*corner_factor*"),
    ("models_resistors.spice", "rhead0 = {188.2/(weff", "rhead0 = {188.2*(weff"),
    ("models_resistors.spice", "leff = {l-0.0592}", "leff = {l}"),
    ("models_resistors.spice", "+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672",
     "+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0600"),
    ("models_resistors.spice", ".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  sky130_fd_pr__res_nokit "),
], ids=["sheet garbled", "head factor missing", "area given twice", "growth not a corner sum", "head garbled",
        "length loss missing", "body narrowed apart from the heads", "resistor missing"])
def test_garbled_kit_fails(kit, name, old, new):
    edit(kit, name, old, new)
    reader = rc.mim if name.startswith("parameters_cap") else rc.resistor
    with pytest.raises(BulkdriveError):
        reader(kit=kit)


def test_missing_kit_file_or_corner_fails(kit):
    (kit / rc.MODELS / "parameters_cap_nom.spice").unlink()
    with pytest.raises(BulkdriveError):
        rc.mim(kit=kit)
    with pytest.raises(BulkdriveError):
        rc.resistor("nokit")
