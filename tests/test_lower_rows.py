import argparse
import shutil
from pathlib import Path

import pytest

from bulkdrive import acceptance, loop, lower_rows
from bulkdrive.errors import BulkdriveError, StudyError
from bulkdrive.lower_rows import Candidate, Figure
from bulkdrive.schematic import OTA_UNITS, read_netlist, unit_counts

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/acceptance"
CONFIG = Path("tests/cases/acceptance/config.toml")

UNITS = """.subckt ota INP INN OUT IBIAS VDD VSS
XM7a_1_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 m=1
XM7a_0_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 m=1
XM7b_0_ p2 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 m=1
XM8a_1_ p2 g8 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 m=1
XM8a_0_ p2 g8 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 m=1
XM8b_0_ p1 g8 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 m=1
.ends
"""


def specification():
    return acceptance.read_specification(CONFIG, ROOT)


def case_values():
    return acceptance.read_values(CASES / "values.csv", specification(), "schematic")


def test_candidate_netlist_sets_both_lower_rows():
    _, subckts = read_netlist(lower_rows.candidate_netlist(UNITS, (12, 10)))

    counts = unit_counts(subckts["ota"], {name: OTA_UNITS[name] for name in ("M7a", "M7b", "M8a", "M8b")})

    assert counts == {"M7a": 12, "M7b": 10, "M8a": 12, "M8b": 10}


def test_figures_take_the_worst_place_of_each_row_and_name_the_misses():
    found, misses = lower_rows.figures(specification(), case_values())

    assert found["gain"] == Figure("gain", 65.0, "ss_m20", pytest.approx(5 / 60))
    assert found["idd"] == Figure("idd", 4.5e-07, "ss_m20", pytest.approx(3.5 / 8))
    assert found["gain_mc"].where == "tt_27 sample 1"
    assert "offset" not in found and "ibulk" not in found
    assert misses == ["ugf has no value at tt_27, ss_m20",
                      "gain_rails is -600 dB at ss_m20 vicm=0.0, outside its limit"]


@pytest.mark.parametrize("first, second, worst", [(61.0, 70.0, "tt_27"), (70.0, 61.0, "ss_m20")])
def test_worst_of_a_least_row_in_both_orders(first, second, worst):
    values = {"gain": {"tt_27": [first], "ss_m20": [second]}}

    found, _ = lower_rows.figures(specification(), values)

    assert found["gain"].value == 61.0 and found["gain"].where == worst


@pytest.mark.parametrize("first, second, worst", [(3e-7, 5e-7, "ss_m20"), (5e-7, 3e-7, "tt_27")])
def test_worst_of_a_greatest_row_in_both_orders(first, second, worst):
    values = {"idd": {"tt_27": [first], "ss_m20": [second]}}

    found, _ = lower_rows.figures(specification(), values)

    assert found["idd"].value == 5e-7 and found["idd"].where == worst
    assert found["idd"].margin == pytest.approx(3 / 8)


@pytest.mark.parametrize("row, value, missed", [("gain", 60.0, False), ("gain", 59.999, True),
                                                ("idd", 8e-7, False), ("idd", 8.001e-7, True)])
def test_a_row_just_past_its_limit_misses(row, value, missed):
    values = {row: {"tt_27": [value], "ss_m20": [value]}}

    _, misses = lower_rows.figures(specification(), values)

    assert any(miss.startswith(f"{row} is") for miss in misses) == missed


def candidate(name, least, holds=True):
    side_a, side_b = (int(part) for part in name.split(":"))
    found = Candidate((side_a, side_b))
    found.figures = {"gain": Figure("gain", 60 * (1 + least), "fs_85", least),
                     "pm": Figure("pm", 90, "ff_85", 0.8)}
    if not holds:
        found.loop_misses = ["sf_85 sample 3: loop gain 0.9100, not below 0.9"]
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_is_the_largest_least_margin_in_both_orders(order):
    candidates = [candidate("11:9", 0.044), candidate("12:10", 0.034)]

    chosen = lower_rows.choose([candidates[index] for index in order])

    assert chosen.name == "11:9"


def test_choice_passes_over_a_candidate_that_misses_the_loop_or_a_row():
    loop_miss = candidate("12:9", 0.062, holds=False)
    row_miss = candidate("10:8", 0.055)
    row_miss.row_misses = ["pm is 45 deg at ff_85, outside its limit"]

    chosen = lower_rows.choose([loop_miss, row_miss, candidate("12:10", 0.034)])

    assert chosen.name == "12:10"


def test_no_holding_candidate_fails():
    with pytest.raises(StudyError, match="no candidate holds"):
        lower_rows.choose([candidate("12:9", 0.062, holds=False)])


def test_least_margin_without_a_ranked_row_fails():
    with pytest.raises(StudyError, match="12:10: no ranked row"):
        Candidate((12, 10)).least


def fake_signoff(folder, code, values=True):
    script = folder / "fake_signoff"
    lines = ["#!/bin/sh", "out=$(echo \"$@\" | sed 's/.*--out \\([^ ]*\\).*/\\1/')", "mkdir -p $out/spec"]
    if values:
        lines.append(f"cp {CASES / 'values.csv'} $out/spec/values.csv")
    lines += ["echo row gain, met", f"exit {code}"]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    return str(script)


def test_bench_run_with_missed_rows_is_read(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)

    found, misses = lower_rows.run_benches(tmp_path / "ota.spice", tmp_path / "sim", 1, CONFIG,
                                           fake_signoff(tmp_path, 1))

    assert found["gain"].value == 65.0
    assert len(misses) == 2
    assert "row gain, met" in (tmp_path / "sim/sim.log").read_text()


def test_bench_run_that_errs_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)

    with pytest.raises(StudyError, match="exited with 2"):
        lower_rows.run_benches(tmp_path / "ota.spice", tmp_path / "sim", 1, CONFIG, fake_signoff(tmp_path, 2))


def test_bench_run_without_values_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)

    with pytest.raises(BulkdriveError, match="values.csv"):
        lower_rows.run_benches(tmp_path / "ota.spice", tmp_path / "sim", 1, CONFIG,
                               fake_signoff(tmp_path, 0, values=False))


def test_bench_run_with_a_garbled_value_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    garbled = tmp_path / "values.csv"
    garbled.write_text((CASES / "values.csv").read_text().replace("gain,tt_27,70.0", "gain,tt_27,seventy"))
    script = fake_signoff(tmp_path, 0)
    Path(script).write_text(Path(script).read_text().replace(str(CASES / "values.csv"), str(garbled)))

    with pytest.raises(BulkdriveError, match="'seventy' is not a number"):
        lower_rows.run_benches(tmp_path / "ota.spice", tmp_path / "sim", 1, CONFIG, script)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)

    with pytest.raises(StudyError, match="cannot run"):
        lower_rows.run_benches(tmp_path / "ota.spice", tmp_path / "sim", 1, CONFIG, str(tmp_path / "none"))


@pytest.mark.parametrize("text, lower", [("12:10", (12, 10)), ("11:9", (11, 9))])
def test_lower_rows_are_read(text, lower):
    assert lower_rows.parse_lower(text) == lower


@pytest.mark.parametrize("text", ["12", "12:10:3", "twelve:10", "0:9", "12:-1"])
def test_garbled_lower_rows_are_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        lower_rows.parse_lower(text)


def test_report_names_the_choice_and_every_miss():
    points = [loop.Point("sf_85", seed, {"m7a": value}, {"m7a": value}, 0.0)
              for seed, value in enumerate((0.80, 0.84, 0.78), 1)]
    nominal = [loop.Point(name, None, {"m7a": value}, {"m7a": value}, 0.0)
               for name, value in (("tt_27", 0.74), ("sf_85", 0.80))]
    first, second = candidate("11:9", 0.044, holds=False), candidate("12:10", 0.034)
    for each in (first, second):
        each.corners, each.samples = nominal, points

    text = lower_rows.report([first, second], second, ("a date", "a commit"), "ota.spice", 3)

    assert "| 11:9 | 0.800 at sf_85 | 0.840, sample 2 |" in text
    assert "12:10 has the largest least margin, 3.4% on gain" in text
    assert "- 11:9: sf_85 sample 3: loop gain 0.9100, not below 0.9" in text


def test_report_counts_the_samples_over_the_limit_and_lists_the_other_misses():
    points = [loop.Point("sf_85", seed, {"m7a": value}, {"m7a": value}, 0.0)
              for seed, value in enumerate((0.80, 0.91, 0.95, 0.78), 1)]
    nominal = [loop.Point("sf_85", None, {"m7a": 0.80}, {"m7a": 0.80}, 0.0)]
    missed, held = candidate("12:9", 0.062, holds=False), candidate("12:10", 0.034)
    missed.loop_misses = loop.judge(nominal, points)
    for each in (missed, held):
        each.corners, each.samples = nominal, points[:1] + points[3:]
    missed.samples = points

    text = lower_rows.report([missed, held], held, ("a date", "a commit"), "ota.spice", 4)

    assert "- 12:9: 2 of 4 samples at sf_85 at or above 0.9" in text
    assert "sample 2: loop gain" not in text and "sample 3: loop gain" not in text
    assert "- 12:9: sf_85: the margin is judged on 4 distinct samples, fewer than 200" in text
