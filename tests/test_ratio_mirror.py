from pathlib import Path

import pytest

from bulkdrive import schematic
from bulkdrive.cli import write_layout
from bulkdrive.errors import BulkdriveError
from bulkdrive.place import centroid, common_centroid
from bulkdrive.primitives import CELLS, Counts, RatioMirror, Sides, Unit, counts_from_netlist, ota_mirrors
from layouts import stripes_by_row

ROOT = Path(__file__).resolve().parent.parent
SIDES = Sides("M7a", "M7b", "M3", "M5")
LOWER = Unit(2, 2)
UPPER = Unit(11, 1)


def netlist(*lines):
    return "\n".join([".subckt ota INP INN OUT IBIAS VDD VSS", *lines, ".ends", ""])


DRAWN = (
    "XM3 x g7 p1 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=33 nf=3 m=1",
    "XM5 g7 g7 p2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=33 nf=3 m=1",
    "XM7a p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=28 nf=14 m=1",
    "XM7b p2 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=22 nf=11 m=1",
)


def drawn_with(name, line):
    return netlist(*[line if text.startswith(f"X{name} ") else text for text in DRAWN])


# the common-centroid row

@pytest.mark.parametrize("count_a", range(1, 17))
@pytest.mark.parametrize("count_b", range(1, 17))
def test_both_sides_share_the_row_centre(count_a, count_b):
    if count_a % 2 and count_b % 2 and min(count_a, count_b) < 3:
        with pytest.raises(BulkdriveError, match=f"no common-centroid row holds {count_a}:{count_b}"):
            common_centroid(count_a, count_b)
        return

    row = common_centroid(count_a, count_b)

    assert (row.count("A"), row.count("B")) == (count_a, count_b)
    assert centroid(row, "A") == pytest.approx(0, abs=1e-12)
    assert centroid(row, "B") == pytest.approx(0, abs=1e-12)
    assert row.count(None) == (1 if count_a % 2 and count_b % 2 else 0)


@pytest.mark.parametrize("counts, row", [
    ((11, 9), "AABABABABB.AABBABABAA"),
    ((9, 11), "ABABABBABB.AABBBABABA"),
    ((3, 3), "ABB.AAB"),
    ((2, 2), "ABBA"),
    ((11, 18), "ABABBABBABBABBABBABBABBABBABA"),
    ((18, 11), "AABAABAABAABABBBABAABAABAABAA"),
    ((14, 11), "AABABAABABABBBABABAABABAA"),
    ((11, 14), "ABABABBABABBABBABABBABABA"),
    ((14, 22), "ABABBABABBABABBABBBBABBABABBABABBABA"),
    ((22, 14), "AABAABABAABABAABABBABAABABAABABAABAA"),
])
def test_rows_of_the_ota_counts(counts, row):
    found = common_centroid(*counts)

    assert "".join(slot or "." for slot in found) == row
    assert centroid(found, "A") == pytest.approx(0, abs=1e-12)
    assert centroid(found, "B") == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("count", [0, -2, 1.5, True, "4"])
def test_count_that_is_no_whole_number_of_units_is_refused(count):
    with pytest.raises(BulkdriveError, match="whole number of units"):
        common_centroid(count, 4)
    with pytest.raises(BulkdriveError, match="whole number of units"):
        common_centroid(4, count)


def test_counts_below_one_unit_are_refused():
    with pytest.raises(BulkdriveError, match="upper B needs a whole number of units of at least 1, not 0"):
        Counts(11, 9, 3, 0)


# counts from the netlist

def test_counts_of_the_drawn_mirror():
    counts = counts_from_netlist(netlist(*DRAWN), "ota", SIDES, LOWER, UPPER, "nfet_01v8_lvt")

    assert counts == Counts(14, 11, 3, 3)


def test_upper_row_changes_alone():
    text = drawn_with("M5", "XM5 g7 g7 p2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=55 nf=5 m=1")

    counts = counts_from_netlist(text, "ota", SIDES, LOWER, UPPER, "nfet_01v8_lvt")

    assert counts == Counts(14, 11, 3, 5)


def test_width_of_one_and_a_half_units_is_refused_with_the_device_name():
    text = drawn_with("M7b", "XM7b p2 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 m=1")

    with pytest.raises(BulkdriveError, match=r"M7b in ota: W=3 um is 1\.5 units of 2/2, not a whole number"):
        counts_from_netlist(text, "ota", SIDES, LOWER, UPPER, "nfet_01v8_lvt")


def test_width_just_off_a_whole_number_is_refused():
    text = drawn_with("M3", "XM3 x g7 p1 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=33.005 nf=3 m=1")

    with pytest.raises(BulkdriveError, match="XM3 in ota: W=33.005 um"):
        counts_from_netlist(text, "ota", SIDES, LOWER, UPPER, "nfet_01v8_lvt")


@pytest.mark.parametrize("line, message", [
    ("XM7a p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=28 nf=14 m=1", "L=1 um, but its unit is 2/2"),
    ("XM7a p1 g7 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=28 nf=14 m=1", "is a sky130_fd_pr__nfet_01v8, not a"),
    ("XM7a p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 nf=14 m=1", "gives no W"),
    ("XM7a p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=wide nf=14 m=1", "W=wide is not a number"),
    ("XM7a p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=28 nf=14 m=2", "m=2; repeat the instance"),
    ("XM7a p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=0 nf=14 m=1", "0 units of 2/2"),
])
def test_device_that_is_not_whole_units_of_the_row_is_refused(line, message):
    with pytest.raises(BulkdriveError, match=message):
        counts_from_netlist(drawn_with("M7a", line), "ota", SIDES, LOWER, UPPER, "nfet_01v8_lvt")


def test_missing_device_is_refused():
    text = netlist(*DRAWN[:3])

    with pytest.raises(BulkdriveError, match="ota holds no device named M7b"):
        counts_from_netlist(text, "ota", SIDES, LOWER, UPPER, "nfet_01v8_lvt")


def test_missing_subcircuit_is_refused():
    with pytest.raises(BulkdriveError, match="no subcircuit ota"):
        counts_from_netlist("* nothing\n", "ota", SIDES, LOWER, UPPER, "nfet_01v8_lvt")


@pytest.fixture(scope="module")
def ota_netlists(tmp_path_factory, patched_schematic):
    folder = tmp_path_factory.mktemp("m7b_double")
    copy = patched_schematic(folder, "ota_m7b_double.patch")
    block = schematic.find_block("ota")
    return schematic.netlist_text(block, ROOT / block.schematic), schematic.netlist_text(block, copy)


def test_ota_mirrors_from_the_drawn_schematic(ota_netlists):
    drawn, _ = ota_netlists

    mirrors = ota_mirrors(drawn)

    assert {name: mirror.counts for name, mirror in mirrors.items()} == {
        "mirror7": Counts(14, 11, 3, 3),
        "mirror8": Counts(14, 11, 3, 3),
        "load": Counts(2, 2, 4, 4),
    }


def test_m7b_double_copy_maps_to_counts_without_a_refusal(ota_netlists):
    _, doubled = ota_netlists

    mirrors = ota_mirrors(doubled)

    assert mirrors["mirror7"].counts == Counts(14, 22, 3, 3)
    assert mirrors["mirror8"].counts == Counts(14, 11, 3, 3)
    assert mirrors["mirror7"].arrangement("lower").count(None) == 2
    assert "Xlower_b XB G S B sky130_fd_pr__nfet_01v8_lvt w=44 l=2 nf=22" in mirrors["mirror7"].subckt().text()


def test_middle_size_carries_the_ota_units_and_lower_counts(ota_netlists):
    drawn, _ = ota_netlists
    mirror7 = ota_mirrors(drawn)["mirror7"]
    cell = CELLS["ratio_mirror_m"]

    assert (cell.flavour, cell.lower, cell.upper) == (mirror7.flavour, mirror7.lower, mirror7.upper)
    assert cell.counts.row("lower") == mirror7.counts.row("lower")


def test_pmos_cell_is_the_ota_load(ota_netlists):
    drawn, _ = ota_netlists
    load = ota_mirrors(drawn)["load"]
    cell = CELLS["ratio_mirror_pmos_m"]

    assert (cell.flavour, cell.lower, cell.upper, cell.counts) == (load.flavour, load.lower, load.upper, load.counts)


# the cells

MIRRORS = ("ratio_mirror_s", "ratio_mirror_m", "ratio_mirror_l", "ratio_mirror_pmos_m")


@pytest.mark.parametrize("name", MIRRORS)
def test_upper_row_keeps_the_lower_row_ratio(name):
    counts = CELLS[name].counts

    assert counts.upper_a * counts.lower_b == counts.upper_b * counts.lower_a


def test_sizes_keep_the_ratio_and_density_on_a_quarter_and_four_times_the_area():
    small, middle, large = (CELLS[f"ratio_mirror_{size}"] for size in "sml")
    for level in ("lower", "upper"):
        units = [cell.unit(level) for cell in (small, middle, large)]
        assert {unit.w / unit.l for unit in units} == {units[1].w / units[1].l}
        assert units[0].w * units[0].l == pytest.approx(units[1].w * units[1].l / 4)
        assert units[2].w * units[2].l == pytest.approx(units[1].w * units[1].l * 4)
    assert small.counts == middle.counts == large.counts


def test_netlist_of_the_middle_size():
    text = CELLS["ratio_mirror_m"].subckt().text()

    assert text.splitlines()[1:] == [
        ".subckt ratio_mirror_m DA XA DB XB G S B",
        "Xlower_a XA G S B sky130_fd_pr__nfet_01v8_lvt w=28 l=2 nf=14",
        "Xlower_b XB G S B sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=11",
        "Xupper_a DA G XA B sky130_fd_pr__nfet_01v8_lvt w=154 l=1 nf=14",
        "Xupper_b DB G XB B sky130_fd_pr__nfet_01v8_lvt w=121 l=1 nf=11",
        "Xlower_dummies B B B B sky130_fd_pr__nfet_01v8_lvt w=58 l=2 nf=29",
        "Xupper_dummies B B B B sky130_fd_pr__nfet_01v8_lvt w=319 l=1 nf=29",
        ".ends ratio_mirror_m",
    ]


def test_counts_that_no_row_can_hold_are_refused_with_the_cell_and_row():
    with pytest.raises(BulkdriveError, match="ratio_mirror_x, upper row: no common-centroid row holds 1:1"):
        RatioMirror("ratio_mirror_x", "nfet_01v8_lvt", LOWER, UPPER, Counts(2, 2, 1, 1))


def test_flavour_that_is_not_a_mos_is_refused():
    with pytest.raises(BulkdriveError, match="ratio_mirror_x, lower unit: unknown device 'sky130_fd_pr__res_xhigh_po': the kit has no MOS flavour"):
        RatioMirror("ratio_mirror_x", "res_xhigh_po", LOWER, UPPER, Counts(2, 2, 2, 2))


def test_unit_outside_the_kit_bins_is_refused():
    with pytest.raises(BulkdriveError, match="no model bin holds"):
        RatioMirror("ratio_mirror_x", "nfet_01v8_lvt", Unit(0.3, 2), UPPER, Counts(2, 2, 2, 2))


def test_unknown_flavour_is_refused():
    with pytest.raises(BulkdriveError, match="ratio_mirror_x, lower unit: unknown device 'sky130_fd_pr__nokit': the kit has no MOS flavour"):
        RatioMirror("ratio_mirror_x", "nokit", LOWER, UPPER, Counts(2, 2, 2, 2))


# the drawn cell

@pytest.mark.parametrize("name", ["ratio_mirror_s", "ratio_mirror_pmos_m"])
def test_drawn_rows_put_both_sides_on_one_centre(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    write_layout(name, path, tmp_path / "devices")
    counts = CELLS[name].counts

    found = stripes_by_row(path, name)

    rows = sorted({row for _, row in found})
    assert len(rows) == 4
    lower, upper = rows[1], rows[2]
    wanted = {("XA", lower): counts.lower_a, ("XB", lower): counts.lower_b, ("S", lower): counts.lower_a + counts.lower_b,
              ("XA", upper): counts.upper_a, ("XB", upper): counts.upper_b,
              ("DA", upper): counts.upper_a, ("DB", upper): counts.upper_b}
    assert {key: len(found.get(key, [])) for key in wanted} == wanted
    for row, first, second in ((lower, "XA", "XB"), (upper, "DA", "DB"), (upper, "XA", "XB")):
        mean = [sum(found[net, row]) / len(found[net, row]) for net in (first, second)]
        assert mean[0] == pytest.approx(mean[1], abs=1e-6)
