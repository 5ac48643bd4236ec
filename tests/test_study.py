from pathlib import Path

import pytest

from bulkdrive import study

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

GOOD_OUTPUT = """idd = 3.49e-07
vout = 0.3
e = 5.0e-04
node_tail = 0.297
node_p1 = 0.058
node_p2 = 0.058
node_x = 0.31
node_y = 0.345
node_g7 = 0.312
node_g8 = 0.312
gain_db             =  6.91e+01
phase_deg = 0.1
gain_100hz_db = 45.1
first_stage_db = 37.1
ugf_hz              =  2.314e+04
pm_deg = 79.6
vn_1hz = 1.69e-05
"""


def test_corners_follow_the_lock():
    corners = study.read_corners(ROOT / study.LIMITS)
    assert [c.name for c in corners] == ["tt_27", "ss_m20", "ff_85", "sf_m20", "fs_85"]
    assert (corners[0].res, corners[0].cap) == ("nom", "nom")
    assert (corners[1].process, corners[1].temp, corners[1].res, corners[1].cap) == ("ss", -20, "high", "high")
    assert (corners[3].res, corners[3].cap) == ("high", "low")


def test_unknown_resistor_corner_fails():
    with pytest.raises(study.StudyError, match="res 'mid'"):
        study.read_corners(CASES / "study_corner_bad_res.toml")


def test_limits_without_corners_fail():
    with pytest.raises(study.StudyError, match="no \\[\\[corner\\]\\]"):
        study.read_corners(CASES / "study_no_corner.toml")


def test_corner_without_temperature_fails():
    with pytest.raises(study.StudyError, match="ss_m20"):
        study.read_corners(CASES / "study_corner_no_temp.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_corners(tmp_path / "none.toml")


def test_values_are_read():
    values = study.parse_values(GOOD_OUTPUT, "bench")
    assert values["gain_db"] == pytest.approx(69.1)
    assert values["ugf_hz"] == pytest.approx(23140)
    assert values["node_y"] == pytest.approx(0.345)


def test_missing_crossing_reads_as_none():
    text = GOOD_OUTPUT.replace("ugf_hz              =  2.314e+04\n", "").replace("pm_deg = 79.6\n", "")
    values = study.parse_values(text, "bench")
    assert values["ugf_hz"] is None and values["pm_deg"] is None


def test_missing_required_value_fails():
    with pytest.raises(study.StudyError, match="no gain_db"):
        study.parse_values(GOOD_OUTPUT.replace("gain_db", "gain"), "bench")


def test_garbled_value_fails():
    with pytest.raises(study.StudyError, match="cannot read idd"):
        study.parse_values(GOOD_OUTPUT.replace("3.49e-07", "3.49e-07nA"), "bench")


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_least(values):
    assert study.worst(values, min) == 1.0


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_greatest(values):
    assert study.worst(values, max) == 3.0


def test_worst_of_a_missing_value_is_none():
    assert study.worst([5000.0, None], min) is None


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst([], min)


def test_loop_holds_within_a_millivolt():
    corner = study.Corner("tt_27", "tt", 27, 0.6)
    assert study.held({"vout": 0.3009, "phase_deg": 0.1}, corner)
    assert not study.held({"vout": 0.3011, "phase_deg": 0.1}, corner)
    assert not study.held({"vout": 0.2989, "phase_deg": 0.1}, corner)


@pytest.mark.parametrize("phase, held", [(-89, True), (89, True), (-91, False), (91, False), (-179.9, False)])
def test_point_where_inp_inverts_is_not_held(phase, held):
    corner = study.Corner("tt_27", "tt", 27, 0.6)
    values = {"vout": 0.3, "phase_deg": phase}

    assert study.held(values, corner) == held
    assert study.lost(values, corner) == ("" if held else " (INP inverts)")


def test_bench_leaves_no_token():
    corner = study.read_corners(ROOT / study.LIMITS)[1]
    design = study.DESIGNS[0]
    deck = study.bench((ROOT / study.BENCH).read_text(), (ROOT / design.path).read_text(),
                       design.cell, corner, 0.0, common_mode=False)
    assert "@" not in deck.replace("@m.", "")
    assert ".temp -20" in deck and "parameters_res_high" in deck and "parameters_cap_high" in deck
    assert "vacn inn inn0 dc 0 ac 0" in deck
    assert "print @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]" in deck


def test_unknown_token_fails():
    with pytest.raises(study.StudyError, match="@NOPE@"):
        study.fill("* bench @NOPE@", {})


def test_edit_that_does_not_apply_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("xm1 a b c d nfet\n")
    design = study.Design("variant", path, "cell", (("xm2 a", "xm2 b"),))
    with pytest.raises(study.StudyError, match="occurs 0 times"):
        design.text()


def test_sized_design_runs_at_tt(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    corner = study.read_corners()[0]
    job = study.Job(study.DESIGNS[0], corner, study.MIDDLE, False)
    monkeypatch.setattr(study, "BUILD", tmp_path)
    values, op = study.run_job(job, study.BENCH.read_text())
    assert study.held(values, corner)
    assert values["gain_db"] > 40
    assert op["xdut.xm14"].id > 0


def mos_lines(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and any("fet" in w for w in words):
            yield words


@pytest.mark.parametrize("deck", ["sized.spice", "paper_ratios.spice"])
def test_every_device_inside_its_bin(deck):
    from bulkdrive import tech
    count = 0
    for words in mos_lines(ROOT / study.STUDY / deck):
        flavour = next(w for w in words if w.startswith("sky130_fd_pr__"))
        values = dict(w.split("=") for w in words if "=" in w)
        tech.check_size(flavour, float(values["w"]), float(values["l"]), int(values.get("nf", 1)))
        count += 1
    assert count >= 20
