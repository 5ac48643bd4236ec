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

# The same loop written as the schematic writes it, two units of each broken device.
UNITS = f"""* two devices in a loop, as units
.subckt ota inp inn out ibias vdd vss
XM7a_1_ g8 g7 vss vss {NFET} w=2 l=2
XM7a_0_ g8 g7 vss vss {NFET} w=2 l=2
XM8a_1_ g7 g8 vss vss {NFET} w=2 l=2
XM8a_0_ g7 g8 vss vss {NFET} w=2 l=2
xd7 g7 g7 vss vss {NFET} w=2 l=2
xd8 g8 g8 vss vss {NFET} w=2 l=2
.ends
"""
UNIT_VALUES = {f"{device}_{unit}_": tuple(value / 2 for value in VALUES[device])
               for device in ("xm7a", "xm8a") for unit in (1, 0)}
UNIT_VALUES.update(xd7=VALUES["xd7"], xd8=VALUES["xd8"])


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


def test_nodal_return_ratio_of_units_equals_that_of_one_device_each():
    units = loop.nodal_returns(UNITS, dump(UNIT_VALUES))

    assert units == pytest.approx(loop.nodal_returns(LOOP, dump()), rel=1e-9)
    assert units["m7a"] > 0.1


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


def sample_set(mean, sigma, count=loop.SAMPLES):
    """count samples at sf_85 alternating about mean, with sigma as their sample standard deviation."""
    half = sigma * math.sqrt((count - 1) / count)
    return [point(mean + (half if seed % 2 else -half), seed=seed) for seed in range(1, count + 1)]


def raised(samples, seed, figure):
    return [point(figure, seed=seed) if sample.seed == seed else sample for sample in samples]


CORNERS = [point(0.70, corner="tt_27", seed=None), point(0.80, corner="sf_85", seed=None)]
HOLDING = sample_set(0.75, 0.02)


def conditions(samples):
    """Whether every sample, the mean plus three standard deviations and the distance hold."""
    mean, sigma = loop.spread(sample.figure for sample in samples)
    return (max(sample.figure for sample in samples) < 0.9, mean + 3 * sigma < 0.9, (1 - mean) / sigma >= 5)


def test_margin_holds_on_corners_and_samples_inside_it():
    assert conditions(HOLDING) == (True, True, True)
    assert loop.judge(CORNERS, HOLDING) == []


@pytest.mark.parametrize("figure, misses", [(0.8999, 0), (0.9, 1), (0.9001, 1), (1.71, 1)])
def test_peak_limit_at_a_corner(figure, misses):
    corners = [CORNERS[0], point(figure, corner="sf_85", seed=None)]

    found = loop.judge(corners, HOLDING)

    assert found == [f"sf_85: loop gain {figure:.4f}, not below 0.9"] * misses


@pytest.mark.parametrize("figure, held", [(0.9001, False), (0.8999, True)])
def test_every_sample_below_the_limit(figure, held):
    samples = raised(sample_set(0.70, 0.01), 137, figure)

    assert conditions(samples) == (held, True, True)
    misses = loop.judge(CORNERS, samples)
    assert misses == ([] if held else [f"sf_85 sample 137: loop gain {figure:.4f}, not below 0.9"])


@pytest.mark.parametrize("mean, held", [(0.78 + 1e-4, False), (0.78 - 1e-4, True)])
def test_mean_plus_three_standard_deviations_below_the_limit(mean, held):
    samples = sample_set(mean, 0.04)

    assert loop.spread(sample.figure for sample in samples) == pytest.approx((mean, 0.04), rel=1e-12)
    assert conditions(samples) == (True, held, True)
    misses = loop.judge(CORNERS, samples)
    assert len(misses) == (0 if held else 1)
    assert all("plus 3 standard deviations" in miss and "0.9001" in miss for miss in misses)


@pytest.mark.parametrize("mean, held", [(0.70 + 1e-4, False), (0.70 - 1e-4, True)])
def test_mean_five_standard_deviations_below_one(mean, held):
    samples = sample_set(mean, 0.06)

    assert loop.spread(sample.figure for sample in samples) == pytest.approx((mean, 0.06), rel=1e-12)
    assert conditions(samples) == (True, True, held)
    misses = loop.judge(CORNERS, samples)
    assert len(misses) == (0 if held else 1)
    assert all("lies 4.998 standard deviations" in miss and "fewer than 5" in miss for miss in misses)


@pytest.mark.parametrize("count", [199, 2, 1, 0])
def test_fewer_samples_than_the_margin_needs_miss(count):
    samples = HOLDING[:count]

    assert loop.judge(CORNERS, samples) == [f"sf_85: the margin is judged on {count} distinct samples, fewer than 200"]


def test_repeated_samples_count_once():
    samples = HOLDING[:100] + [point(sample.figure, seed=sample.seed) for sample in HOLDING[:100]]

    assert loop.judge(CORNERS, samples) == ["sf_85: the margin is judged on 100 distinct samples, fewer than 200"]


def test_samples_away_from_the_peak_corner_do_not_count():
    samples = [point(sample.figure, corner="tt_27", seed=sample.seed) for sample in HOLDING]

    misses = loop.judge(CORNERS, samples)

    assert len(misses) == 2
    assert misses[0].startswith("tt_27 sample 1, tt_27 sample 2")
    assert misses[1] == "sf_85: the margin is judged on 0 distinct samples, fewer than 200"


@pytest.mark.parametrize("peak_corner, misses", [("sf_85", 0), ("tt_27", 1)])
def test_peak_over_the_corners_at_the_sampled_corner(peak_corner, misses):
    corners = [point(0.80 if name == peak_corner else 0.70, corner=name, seed=None) for name in ("tt_27", "sf_85")]

    found = loop.judge(corners, HOLDING)

    assert len(found) == misses
    assert all("peaks over the corners at tt_27 (0.8000)" in miss for miss in found)


def test_margin_without_corners_misses():
    assert loop.judge([], HOLDING) == ["no corner was run, so the peak over the corners is not known to lie at sf_85"]


@pytest.mark.parametrize("first, second, top", [(0.85, 0.86, 163), (0.86, 0.85, 37)])
def test_summary_names_the_peak_sample_in_both_orders(first, second, top):
    samples = raised(raised(HOLDING, 37, first), 163, second)

    line = loop.summary(samples)

    assert line.startswith("sf_85: 200 samples, mean ")
    assert line.endswith(f"peak 0.8600 at sample {top}")
    assert loop.peak(samples).seed == top


@pytest.mark.parametrize("nodal, misses", [(0.7 * 1.09, 0), (0.7 * 0.91, 0), (0.7 * 1.11, 1), (0.7 * 0.89, 1)])
def test_nodal_solve_within_ten_percent_of_ac(nodal, misses):
    assert len(loop.judge(CORNERS + [point(0.7, nodal, corner="tt_85", seed=None)], HOLDING)) == misses


@pytest.mark.parametrize("nodal, misses", [(0.7 * 1.09, 0), (0.7 * 1.11, 1)])
def test_nodal_solve_within_ten_percent_of_ac_in_a_sample(nodal, misses):
    samples = HOLDING[:-1] + [point(0.7, nodal, seed=200)]

    assert len(loop.judge(CORNERS, samples)) == misses


def test_broken_netlist_moves_each_gate_and_adds_the_breaks():
    text = loop.broken(LOOP)

    assert f"xm7a g8 g7_break vss vss {NFET} w=2 l=2" in text
    assert f"xm8a g7 g8_break vss vss {NFET} w=2 l=2" in text
    assert f"xd7 g7 g7 vss vss" in text
    body = text.split(".subckt")[1].split(".ends")[0]
    for gate in ("g7", "g8"):
        assert f"vloop_test_{gate} {gate}_break {gate}_closed dc 0 ac 0" in body
        assert f"eloop_close_{gate} {gate}_closed {gate}_held {gate}_copy {gate}_held 1" in body


def test_broken_netlist_moves_the_gate_of_every_unit():
    text = loop.broken(UNITS)

    for unit in ("XM7a_1_", "XM7a_0_"):
        assert f"{unit} g8 g7_break vss vss {NFET} w=2 l=2" in text
    for unit in ("XM8a_1_", "XM8a_0_"):
        assert f"{unit} g7 g8_break vss vss {NFET} w=2 l=2" in text
    assert text.count("_break vss vss") == 4
    assert "xd7 g7 g7 vss vss" in text and "xd8 g8 g8 vss vss" in text


@pytest.mark.parametrize("edit, message", [
    (("XM7a_0_ g8 g7 ", "XM7a_0_ g8 g8 "), "XM7a_0_ has its gate on 'g8', not on g7"),
    (("XM8a_0_ g7 g8 vss vss", "XM8a_0_ g7 g8 vss vss\nXM8a_0_ g7 g8 vss vss"), "more than one instance named xm8a_0_"),
])
def test_broken_netlist_refuses_a_unit_it_cannot_break(edit, message):
    with pytest.raises(LoopError, match=message):
        loop.broken(UNITS.replace(*edit))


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


# the margin's runs, with a stand-in for sim.run

# Each gate net has a diode alone, so both breaks return gm7a gm8a / (gm_d7 gm_d8), 0.7003.
MARGIN_VALUES = {"xm7a": (1e-6, 0, 0), "xm8a": (1e-6, 0, 0), "xd7": (1.2e-6, 0, 0), "xd8": (1.19e-6, 0, 0)}


def printed(figure):
    return PRINTED.replace("0.70", f"{figure:.4f}").replace("0.54", f"{figure - 0.1:.4f}")


@pytest.fixture
def margin_runs(tmp_path, monkeypatch):
    """main's margin with a stand-in for sim.run that prints 0.72 at sf_85, 0.70 at the other
    corners, and 0.69 and 0.71 by turns in the samples; outputs maps a seed to what that sample
    prints instead."""
    monkeypatch.chdir(ROOT)
    outputs, runs = {}, []

    def fake_run(deck, folder, ngspice=sim.NGSPICE):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / sim.OP_DUMP).write_text(dump_text(MARGIN_VALUES))
        runs.append(folder.name)
        corner, _, seed = folder.name.partition("_sample_")
        if seed:
            return outputs.get(int(seed), printed(0.69 if int(seed) % 2 else 0.71))
        return printed(0.72 if corner == "sf_85" else 0.70)

    monkeypatch.setattr(loop.sim, "run", fake_run)
    netlist = tmp_path / "loop.spice"
    netlist.write_text(LOOP)

    def margin(*extra):
        return loop.main(["margin", "--netlist", str(netlist), "--build", str(tmp_path / "build"), "-j", "4", *extra])
    return margin, outputs, runs


def test_margin_runs_every_corner_and_200_samples(margin_runs, capsys):
    margin, _, runs = margin_runs

    status = margin()

    out, err = capsys.readouterr()
    assert (status, err) == (0, "")
    corners = study.read_corners(ROOT / loop.LIMITS)
    assert len(corners) == 15
    assert sorted(runs) == sorted([corner.name for corner in corners] + [f"sf_85_sample_{seed}" for seed in range(1, 201)])
    lines = out.splitlines()
    assert len([line for line in lines if ": loop gain " in line]) == 215
    assert "sf_85 sample 200: loop gain 0.7100 (M7a gate 0.7100, M8a gate 0.6100, nodal 0.7003)" in lines
    assert "corners: peak 0.7200 at sf_85" in lines
    assert ("sf_85: 200 samples, mean 0.7000, standard deviation 0.0100, mean plus 3 standard deviations 0.7301, "
            "29.92 standard deviations below 1, peak 0.7100 at sample 2") in lines


def test_margin_names_a_sample_above_the_limit(margin_runs, capsys):
    margin, outputs, _ = margin_runs
    outputs[137] = printed(0.9001)

    assert margin() == 1
    out, err = capsys.readouterr()
    assert "peak 0.9001 at sample 137" in out
    assert err.splitlines() == [
        "bulkdrive.loop: missed: sf_85 sample 137: loop gain 0.9001, not below 0.9",
        "bulkdrive.loop: missed: sf_85 sample 137: the nodal figure 0.7003 lies 22.2% from the AC figure 0.9001, "
        "more than 10%"]


@pytest.mark.parametrize("output, message", [
    (printed(0.69).replace("return_m8a = 0.5900\n", ""), "the bench printed no return_m8a"),
    (printed(0.69).replace("return_m7a = 0.6900", "return_m7a = 0.69.1"), "cannot read return_m7a"),
])
def test_margin_fails_on_a_sample_without_its_figure(margin_runs, capsys, output, message):
    margin, outputs, _ = margin_runs
    outputs[137] = output

    assert margin() == 1
    err = capsys.readouterr().err
    assert "sf_85_sample_137" in err and message in err


@pytest.mark.parametrize("samples", ["199", "40", "2"])
def test_margin_refuses_fewer_than_200_samples_before_any_run(margin_runs, monkeypatch, tmp_path, capsys, samples):
    margin, _, runs = margin_runs
    monkeypatch.setattr(loop, "run_points", lambda *args: pytest.fail("a run started"))

    with pytest.raises(SystemExit) as refused:
        margin("--samples", samples)

    assert refused.value.code != 0
    assert "--samples must be at least 200" in capsys.readouterr().err
    assert runs == [] and not (tmp_path / "build").exists()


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
    assert loop.judge([result], []) == [
        "the loop gain peaks over the corners at tt_27 (%.4f), not at sf_85, where the samples run" % result.figure,
        "sf_85: the margin is judged on 0 distinct samples, fewer than 200"]


def test_study_copy_at_12_5_latches(netlists, monkeypatch):
    monkeypatch.chdir(ROOT)
    _, latched, folder = netlists

    (result,) = loop.run_points(latched.read_text(), [(TT, None)], folder / "latched", 1)

    assert result.figure > 1
    assert result.agreement <= loop.AGREEMENT


def test_margin_misses_on_the_study_copy_at_two_corners(netlists, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    _, latched, folder = netlists
    corners = [loop.find_corner(study.read_corners(loop.LIMITS), name) for name in ("tt_27", "sf_85")]

    misses = loop.margin(latched.read_text(), corners, (), folder / "margin", 2)

    out = capsys.readouterr().out
    assert [line.split(":")[0] for line in out.splitlines()] == ["tt_27", "sf_85", "corners"]
    above = [miss for miss in misses if miss.endswith("not below 0.9")]
    assert [miss.split(":")[0] for miss in above] == ["tt_27", "sf_85"]
    assert "sf_85: the margin is judged on 0 distinct samples, fewer than 200" in misses


@pytest.mark.parametrize("peak_corner, misses", [("sf_85", 0), ("tt_27", 1)])
def test_report_holds_the_margin_at_the_peak_corner(peak_corner, misses):
    corners = [point(0.80 if name == peak_corner else 0.70, corner=name, seed=None) for name in ("tt_27", "sf_85")]
    sampled = {"tt_27": [point(sample.figure - 0.05, corner="tt_27", seed=sample.seed) for sample in HOLDING],
               "sf_85": raised(HOLDING, 163, 0.79)}

    text, found = loop.report(corners, sampled, "a date at a commit", "netlist.spice")

    assert len(found) == misses
    assert f"The peak over the corners is 0.800 at {peak_corner}." in text
    assert "## Over 200 samples at tt_27" in text and "## Over 200 samples at sf_85" in text
    assert "| greatest loop gain | 0.790, sample 163 |" in text
    assert "| mean plus 3 standard deviations | 0.760 |" in text and "| mean plus 3 standard deviations | 0.811 |" in text
    assert ("The margin holds." in text) == (misses == 0)


@pytest.mark.parametrize("figure, misses", [(0.8999, 0), (0.9001, 1)])
def test_report_judges_the_samples_at_tt_27_against_the_limit(figure, misses):
    sampled = {"tt_27": [point(0.7, corner="tt_27", seed=1), point(figure, corner="tt_27", seed=2)], "sf_85": HOLDING}

    text, found = loop.report(CORNERS, sampled, "a date at a commit", "netlist.spice")

    assert found == [f"tt_27 sample 2: loop gain {figure:.4f}, not below 0.9"] * misses
    assert ("The margin holds." in text) == (misses == 0)


def test_report_on_fewer_samples_misses():
    text, found = loop.report(CORNERS, {"sf_85": HOLDING[:40]}, "a date at a commit", "netlist.spice")

    assert found == ["sf_85: the margin is judged on 40 distinct samples, fewer than 200"]
    assert "- missed: sf_85: the margin is judged on 40 distinct samples, fewer than 200" in text
