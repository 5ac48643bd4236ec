import math
from pathlib import Path

import pytest

from bulkdrive import loop, schematic, sim, study
from bulkdrive.errors import BulkdriveError, LoopError

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8_lvt"
TT = study.Corner("tt_27", "tt", 27, 0.6)

# Two lower devices drive each other's gate, and each gate net has a diode to VSS, a loop
# whose return ratio at DC is gm7a gm8a / (G7 G8).
LOOP = f"""* two devices in a loop
.subckt ota inp inn out ibias vdd vss
xm7a g8 g7 vss vss {NFET} w=2 l=2
xm8a g7 g8 vss vss {NFET} w=2 l=2
xd7 g7 g7 vss vss {NFET} w=2 l=2
xd8 g8 g8 vss vss {NFET} w=2 l=2
.ends
"""
VALUES = {"xm7a": (2e-6, 0, 1e-8), "xm8a": (3e-6, 0, 2e-8), "xd7": (1e-6, 0, 1e-7), "xd8": (2e-6, 0, 0)}


def dump(values=VALUES):
    points = {}
    for name, (gm, gmbs, gds) in values.items():
        points[f"xdut.{name}"] = sim.OpPoint(f"xdut.{name}", f"m.xdut.{name}.m{NFET}", gm, gmbs, gds,
                                             1e-8, 0.3, 0.3, 0.3)
    return sim.OpDump(points)


def point(figure, nodal=None, corner="sf_85", seed=1, other=0.1):
    nodal = figure if nodal is None else nodal
    return loop.Point(corner, seed, {"m7a": figure, "m8a": other}, {"m7a": nodal, "m8a": other}, 0.0)


def test_nodal_return_ratio_of_two_devices_in_a_loop():
    returns = loop.nodal_returns(LOOP, dump())

    g7 = 1e-6 + 1e-7 + 2e-8
    g8 = 2e-6 + 1e-8
    assert returns["m7a"] == pytest.approx(2e-6 * 3e-6 / (g7 * g8), rel=1e-9)
    assert returns["m8a"] == pytest.approx(returns["m7a"], rel=1e-9)


def test_nodal_return_ratio_without_the_broken_device_fails():
    with pytest.raises(LoopError, match="xm8a"):
        loop.nodal_returns(LOOP.replace("xm8a g7 g8", "xm9 g7 g8"), dump())


def test_nodal_return_ratio_with_a_device_missing_from_the_dump_fails():
    values = dict(VALUES)
    del values["xd8"]

    with pytest.raises(BulkdriveError, match="xd8"):
        loop.nodal_returns(LOOP, dump(values))


@pytest.mark.parametrize("returns, picked", [
    ({"m7a": 0.70, "m8a": 0.54}, ("m7a", 0.70)),
    ({"m7a": 0.54, "m8a": 0.70}, ("m8a", 0.70)),
    ({"m7a": -0.40, "m8a": -0.20}, ("m8a", -0.20)),
])
def test_larger_break_is_picked_in_both_orders(returns, picked):
    assert loop.larger(returns) == picked


def test_larger_of_nothing_fails():
    with pytest.raises(LoopError):
        loop.larger({})


@pytest.mark.parametrize("figures, index", [((0.77, 0.85, 0.74), 1), ((0.85, 0.77, 0.74), 0), ((0.74, 0.77, 0.85), 2)])
def test_peak_is_picked_in_every_order(figures, index):
    points = [point(figure, seed=number) for number, figure in enumerate(figures, 1)]

    assert loop.peak(points) is points[index]


def test_peak_of_nothing_fails():
    with pytest.raises(LoopError):
        loop.peak([])


def test_spread_is_the_sample_standard_deviation():
    mean, sigma = loop.spread([0.7, 0.8, 0.9])

    assert mean == pytest.approx(0.8)
    assert sigma == pytest.approx(0.1)


@pytest.mark.parametrize("values", [[0.8], [], [0.8, 0.8, 0.8]])
def test_spread_of_one_sample_or_of_equal_samples_fails(values):
    with pytest.raises(LoopError):
        loop.spread(values)


@pytest.mark.parametrize("figure, misses", [(0.8999, 0), (0.9, 1), (0.9001, 1), (1.71, 1)])
def test_peak_limit(figure, misses):
    assert len(loop.judge([point(0.5), point(figure)])) == misses


def two_samples(distance, sigma=0.1):
    """Two samples whose mean lies distance standard deviations of sigma below 1."""
    mean = 1 - distance * sigma
    half = sigma / math.sqrt(2)
    return [point(mean - half, seed=1), point(mean + half, seed=2)]


@pytest.mark.parametrize("distance, misses", [(5.01, 0), (4.99, 1)])
def test_mean_five_standard_deviations_below_one(distance, misses):
    samples = two_samples(distance)

    assert all(sample.figure < loop.PEAK_LIMIT for sample in samples)
    assert len(loop.judge(samples, samples)) == misses


@pytest.mark.parametrize("nodal, misses", [(0.7 * 1.09, 0), (0.7 * 0.91, 0), (0.7 * 1.11, 1), (0.7 * 0.89, 1)])
def test_nodal_solve_within_ten_percent_of_ac(nodal, misses):
    assert len(loop.judge([point(0.7, nodal)])) == misses


def test_broken_netlist_moves_each_gate_and_adds_the_breaks():
    text = loop.broken(LOOP)

    assert f"xm7a g8 g7_break vss vss {NFET} w=2 l=2" in text
    assert f"xm8a g7 g8_break vss vss {NFET} w=2 l=2" in text
    assert f"xd7 g7 g7 vss vss" in text
    body = text.split(".subckt")[1].split(".ends")[0]
    for gate in ("g7", "g8"):
        assert f"vloop_test_{gate} {gate}_break {gate}_closed dc 0 ac 0" in body
        assert f"eloop_close_{gate} {gate}_closed {gate}_held {gate}_copy {gate}_held 1" in body


@pytest.mark.parametrize("edit, message", [
    (("xm7a g8 g7 ", "xm7a g8 g8 "), "not on g7"),
    (("xm7a g8 g7 ", "xm9 g8 g7 "), "xm7a"),
    (("xm8a g7 g8 vss vss", "xm8a g7 g8 vss vss\nxm8a g7 g8 vss vss"), "more than one instance named xm8a"),
    ((".ends", "* no end"), "no .ends"),
    (("subckt ota ", "subckt other "), "0 subcircuits named ota"),
])
def test_broken_netlist_refuses_what_it_cannot_break(edit, message):
    with pytest.raises(LoopError, match=message):
        loop.broken(LOOP.replace(*edit))


def test_deck_leaves_no_token_and_dumps_every_device():
    text = loop.deck(loop.TEMPLATE.read_text(), LOOP, TT, seed=3)

    assert "@" not in text.replace("@m.", "").replace("@e.", "").replace("@v.", "")
    assert ".option seed=3" in text and ".param mc_mm_switch=1" in text
    for name in VALUES:
        assert f"@m.xdut.{name}.m{NFET}[gm]" in text
    assert text.count("ac lin 1 0.001 0.001") == 2


def test_nominal_deck_carries_no_mismatch():
    text = loop.deck(loop.TEMPLATE.read_text(), LOOP, TT)

    assert ".param mc_mm_switch=0" in text and "seed" not in text


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "1"])
def test_seed_that_is_not_a_whole_number_from_one_fails(seed):
    with pytest.raises(BulkdriveError, match="seed"):
        study.models(TT, seed)


# runs through a stand-in for ngspice

def fake_ngspice(folder, printed, dump_text):
    (folder / "printed.txt").write_text(printed)
    script = folder / "fake_ngspice"
    lines = ["#!/bin/sh", f"cat {folder / 'printed.txt'}"]
    if dump_text is not None:
        (folder / "dump.txt").write_text(dump_text)
        lines.append(f"cp {folder / 'dump.txt'} {sim.OP_DUMP}")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    return str(script)


PRINTED = "vout = 0.3001\ne = 0.0002\nreturn_m7a = 0.70\nreturn_m7a_imag = 0.0001\nreturn_m8a = 0.54\nreturn_m8a_imag = 0.0001\n"


def dump_text(values=VALUES):
    lines = []
    for name, (gm, gmbs, gds) in values.items():
        for quantity in sim.QUANTITIES:
            value = {"gm": gm, "gmbs": gmbs, "gds": gds}.get(quantity, 1e-8)
            lines.append(f"@m.xdut.{name}.m{NFET}[{quantity}] = {value:e}")
    return "\n".join(lines) + "\n"


def run(tmp_path, printed=PRINTED, dumped=None):
    dumped = dump_text() if dumped is None else dumped
    script = fake_ngspice(tmp_path, printed, dumped if dumped != "missing" else None)
    return loop.run_point(loop.TEMPLATE.read_text(), LOOP, TT, None, tmp_path / "run", script)


def test_run_reads_both_breaks_and_solves_the_dump(tmp_path):
    result = run(tmp_path)

    assert result.ac == {"m7a": 0.70, "m8a": 0.54}
    assert result.figure == 0.70
    assert result.nodal == pytest.approx(loop.nodal_returns(LOOP, dump()))


def test_missing_dump_fails(tmp_path):
    with pytest.raises(BulkdriveError, match="op dump"):
        run(tmp_path, dumped="missing")


def test_garbled_dump_fails(tmp_path):
    with pytest.raises(BulkdriveError, match="cannot read line"):
        run(tmp_path, dumped=dump_text().replace("[gm] = ", "[gm] = x", 1))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(BulkdriveError, match="return_m8a"):
        run(tmp_path, printed=PRINTED.replace("return_m8a = 0.54\n", ""))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(BulkdriveError, match="return_m7a"):
        run(tmp_path, printed=PRINTED.replace("return_m7a = 0.70", "return_m7a = nan"))


@pytest.mark.parametrize("vout, held", [(0.3099, True), (0.3101, False), (0.2901, True), (0.2899, False)])
def test_point_counts_only_with_out_held(tmp_path, vout, held):
    printed = PRINTED.replace("vout = 0.3001", f"vout = {vout}")
    if held:
        assert run(tmp_path, printed).figure == 0.70
    else:
        with pytest.raises(LoopError, match="not held"):
            run(tmp_path, printed)


def test_return_ratio_with_an_imaginary_part_is_not_a_dc_figure(tmp_path):
    with pytest.raises(LoopError, match="imaginary"):
        run(tmp_path, PRINTED.replace("return_m7a_imag = 0.0001", "return_m7a_imag = 0.01"))


def test_unknown_corner_fails():
    with pytest.raises(LoopError, match="nokit_85"):
        loop.find_corner(study.read_corners(ROOT / loop.LIMITS), "nokit_85")


# the drawn design and the study's 12:5 copy

@pytest.fixture(scope="module")
def netlists(tmp_path_factory, patched_schematic):
    folder = tmp_path_factory.mktemp("latch")
    copy = patched_schematic(folder, "ota_lower_row_12_5.patch")
    block = schematic.find_block("ota")
    latched = folder / "latched.spice"
    latched.write_text(schematic.netlist_text(block, copy))
    return schematic.netlist_text(block, ROOT / block.schematic), latched, folder


def test_drawn_design_holds_its_loop_below_one_by_both_methods(netlists, monkeypatch):
    monkeypatch.chdir(ROOT)
    drawn, _, folder = netlists

    (result,) = loop.run_points(drawn, [(TT, None)], folder / "drawn", 1)

    assert 0.3 < result.figure < loop.PEAK_LIMIT
    assert result.agreement <= loop.AGREEMENT
    assert loop.judge([result]) == []


def test_study_copy_at_12_5_latches(netlists, monkeypatch):
    monkeypatch.chdir(ROOT)
    _, latched, folder = netlists

    (result,) = loop.run_points(latched.read_text(), [(TT, None)], folder / "latched", 1)

    assert result.figure > 1
    assert result.agreement <= loop.AGREEMENT


def test_margin_check_fails_on_the_study_copy(netlists, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    _, latched, folder = netlists

    status = loop.main(["margin", "--netlist", str(latched), "--samples", "3", "--build", str(folder / "margin"), "-j", "1"])

    assert status == 1
    assert "not below 0.9" in capsys.readouterr().err


@pytest.mark.parametrize("peak_corner, misses", [("sf_85", 0), ("tt_27", 1)])
def test_report_holds_the_margin_at_the_peak_corner(peak_corner, misses):
    corners = [point(0.80 if name == peak_corner else 0.70, corner=name, seed=None) for name in ("tt_27", "sf_85")]
    sampled = {"sf_85": two_samples(6.0)}

    text, found = loop.report(corners, sampled, "a date at a commit", "netlist.spice")

    assert len(found) == misses
    assert f"The peak over the corners is 0.800 at {peak_corner}." in text
    assert ("All four hold." in text) == (misses == 0)
