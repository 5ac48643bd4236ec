import re
import subprocess

import pytest

from copies import project_copy

RC_CONFIG = "tests/cases/rc_bench.toml"
RC_STAND_IN = "tests/cases/rc_comp_errors.spice"
CASCODE_CONFIG = "tests/cases/cascode_bench.toml"
CASCODE_STAND_IN = "tests/cases/cascode_ideal.spice"
FILES = ("benches/primitives/rc.sp", "benches/primitives/cascode.sp", RC_CONFIG, RC_STAND_IN, CASCODE_CONFIG,
         CASCODE_STAND_IN)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ROW = re.compile(r"^row (\w+), (met|missed|measured|not measured)\b")

# the locked rc_r and rc_c rows, copied into the configuration
BOUND = 5.0
SIZES = ("s", "m", "l")

# the ratios of cascode_ideal.spice
RATIOS = {"s": 42.0, "m": 62.0, "l": 82.0}

# The stand-in scales the kit's devices exactly, and their parasitic capacitance to VSS
# moves the figures read back by less than this.
READ_BACK = 0.01


def project(tmp_path, stand_in, prefix, settings, patch=None):
    return project_copy(tmp_path, FILES, stand_in, prefix, settings, patch)


def simulate(folder, config, bench):
    """signoff's output, the verdict of each row, and the bench's printed values in order."""
    out = folder / "out"
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt_27", "--out", str(out)],
                            cwd=folder, capture_output=True, text=True)
    verdicts = {}
    for line in result.stdout.splitlines():
        match = ROW.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)
    log = out / "spec" / bench / "tt_27" / "run.log"
    printed = None
    if log.exists():
        printed = [match.groups() for match in map(VALUE.match, (line.strip() for line in log.read_text().splitlines()))
                   if match]
    return result, verdicts, printed


def values(printed, name):
    return [float(value) for each, value in printed if each == name]


def named(printed):
    return {name: float(value) for name, value in printed}


# Each size's R and C are set apart at once, R and C never equal, so that a swap of the two,
# or of two sizes, shows. Over the four runs of a size, each side of each bound is met once
# just inside it and missed once just past it.
AROUND_THE_BOUND = [(size, r, c) for size in SIZES
                    for r, c in ((4.9, -5.1), (-4.9, 5.1), (5.1, -4.9), (-5.1, 4.9))]


@pytest.mark.parametrize("size, r_error, c_error", AROUND_THE_BOUND)
def test_rc_prints_each_size_known_errors_and_the_rows_judge_them(tmp_path, size, r_error, c_error):
    folder = project(tmp_path, RC_STAND_IN, "rc_error", {f"r_{size}": r_error, f"c_{size}": c_error})
    result, verdicts, printed = simulate(folder, RC_CONFIG, "rc")

    r_expected = [r_error if each == size else 0.0 for each in SIZES]
    c_expected = [c_error if each == size else 0.0 for each in SIZES]
    assert values(printed, "r_error_pct") == pytest.approx(r_expected, abs=READ_BACK), result.stdout
    assert values(printed, "c_error_pct") == pytest.approx(c_expected, abs=READ_BACK), result.stdout
    by_name = named(printed)
    assert [by_name[f"r_error_{each}_pct"] for each in SIZES] == pytest.approx(r_expected, abs=READ_BACK)
    assert [by_name[f"c_error_{each}_pct"] for each in SIZES] == pytest.approx(c_expected, abs=READ_BACK)
    assert verdicts["rc_r"] == ("met" if abs(r_error) < BOUND else "missed"), result.stdout
    assert verdicts["rc_c"] == ("met" if abs(c_error) < BOUND else "missed"), result.stdout
    assert result.returncode != 0


def test_rc_lost_port_leaves_no_figure_and_the_rows_unmeasured(tmp_path):
    folder = project(tmp_path, RC_STAND_IN, "rc_error", {}, patch="rc_without_vss_port.patch")
    result, verdicts, printed = simulate(folder, RC_CONFIG, "rc")

    assert result.returncode != 0
    assert values(printed, "r_error_pct") == [] and values(printed, "c_error_pct") == []
    assert verdicts == {"rc_r": "not measured", "rc_c": "not measured"}, result.stdout
    assert 'Too many parameters for subcircuit type "rc_comp_m"' in result.stdout


def test_rc_open_capacitor_leaves_the_rows_unmeasured(tmp_path):
    folder = project(tmp_path, RC_STAND_IN, "rc_error", {}, patch="rc_capacitor_open.patch")
    result, verdicts, printed = simulate(folder, RC_CONFIG, "rc")

    assert result.returncode != 0
    assert verdicts == {"rc_r": "not measured", "rc_c": "not measured"}, result.stdout


def test_cascode_prints_each_size_known_ratio(tmp_path):
    result, verdicts, printed = simulate(project(tmp_path, CASCODE_STAND_IN, "cascode", {}), CASCODE_CONFIG,
                                         "cascode")

    expected = [RATIOS[size] for size in SIZES]
    assert values(printed, "rout_ratio") == pytest.approx(expected, rel=1e-5), result.stdout
    by_name = named(printed)
    assert [by_name[f"rout_ratio_{size}"] for size in SIZES] == pytest.approx(expected, rel=1e-5)
    assert verdicts["cascode_rout"] == "measured", result.stdout


@pytest.mark.parametrize("patch", ["cascode_without_x_port.patch", "cascode_lower_open.patch",
                                   "cascode_gate_inverted.patch"])
def test_broken_cascode_leaves_the_row_unmeasured(tmp_path, patch):
    folder = project(tmp_path, CASCODE_STAND_IN, "cascode", {}, patch=patch)
    result, verdicts, printed = simulate(folder, CASCODE_CONFIG, "cascode")

    assert verdicts["cascode_rout"] == "not measured", result.stdout
    if printed:
        assert "rout_ratio_m" not in {name for name, value in printed if value != "nan"}


# With the servo at a rail, the bench still has the other sizes' figures, which must not
# stand in for the m size's.
def test_servo_at_a_rail_prints_nan_for_its_size_alone(tmp_path):
    folder = project(tmp_path, CASCODE_STAND_IN, "cascode", {}, patch="cascode_gate_inverted.patch")
    result, verdicts, printed = simulate(folder, CASCODE_CONFIG, "cascode")

    assert [value for name, value in printed if name == "rout_ratio_m"] == ["nan"]
    assert named(printed)["rout_ratio_s"] == pytest.approx(RATIOS["s"], rel=1e-5)
    assert named(printed)["rout_ratio_l"] == pytest.approx(RATIOS["l"], rel=1e-5)
