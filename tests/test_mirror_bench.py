import re
import subprocess
from pathlib import Path

import pytest

from copies import project_copy

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/mirror_bench.toml"
STAND_IN = "tests/cases/mirror_ideal.spice"
BENCHES = ("mirror", "mirror_pmos")
FILES = ("benches/primitives/mirror.sp", "benches/primitives/mirror_pmos.sp", CONFIG, STAND_IN)
VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")

# the locked mirror_ratio row, copied into both rows of the configuration
BOUND = 2.0
SIZES = ("s", "m", "l")
ROWS = {"mirror": "mirror_ratio", "mirror_pmos": "mirror_pmos_ratio"}

# the benches and the stand-ins
INPUT = 40e-9
VDD = 0.6
RATIO = 14 / 11
LOWER = 1e6
UPPER = 1e3
DRAIN = 1 / 10e6


def project(tmp_path, patch=None, **errors):
    """A copy of the benches and the stand-in, with the stand-in's mirror_error_SIZE=ERROR settings."""
    return project_copy(tmp_path, FILES, STAND_IN, "mirror_error", errors, patch)


def simulate(folder):
    """signoff's output, the verdict of each row, and each bench's printed values in order."""
    out = folder / "out"
    result = subprocess.run(["signoff", "sim", CONFIG, *BENCHES, "--corner", "tt_27", "--out", str(out),
                             "-j", "3"], cwd=folder, capture_output=True, text=True)
    verdicts = {}
    for line in result.stdout.splitlines():
        match = ROW.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)
    printed = {}
    for bench in BENCHES:
        log = out / "spec" / bench / "tt_27" / "run.log"
        printed[bench] = printed_values(log.read_text()) if log.exists() else None
    return result, verdicts, printed


def printed_values(log):
    values = []
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values.append((match.group(1), float(match.group(2))))
    return values


def ratio_errors(values):
    return [value for name, value in values if name == "ratio_error_pct"]


AROUND_THE_BOUND = [(size, error) for size in (*SIZES, "pmos_m") for error in (1.9, 2.1, -1.9, -2.1)]


@pytest.mark.parametrize("size, error", AROUND_THE_BOUND)
def test_each_size_prints_its_known_ratio_and_the_row_judges_it(tmp_path, size, error):
    result, verdicts, printed = simulate(project(tmp_path, **{size: error}))

    bench = "mirror_pmos" if size == "pmos_m" else "mirror"
    sizes = ("pmos_m",) if bench == "mirror_pmos" else SIZES
    expected = [error if each == size else 0.0 for each in sizes]
    assert ratio_errors(printed[bench]) == pytest.approx(expected, abs=1e-6), result.stdout
    if bench == "mirror":
        named = dict(printed[bench])
        assert [named[f"ratio_error_{each}_pct"] for each in SIZES] == pytest.approx(expected, abs=1e-6)
    met = abs(error) < BOUND
    assert verdicts[ROWS[bench]] == ("met" if met else "missed"), result.stdout
    other = "mirror" if bench == "mirror_pmos" else "mirror_pmos"
    assert verdicts[ROWS[other]] == "met", result.stdout
    assert (result.returncode == 0) == met, result.stdout


def test_lost_port_leaves_no_figure_and_the_row_unmeasured(tmp_path):
    result, verdicts, printed = simulate(project(tmp_path, patch="mirror_without_xb_port.patch"))

    assert result.returncode != 0
    assert printed["mirror"] is not None
    assert ratio_errors(printed["mirror"]) == []
    assert verdicts["mirror_ratio"] == "not measured", result.stdout
    assert 'Too many parameters for subcircuit type "ratio_mirror_m"' in result.stdout


# ngspice finds no DC point and falls back to a transient search, which puts the open node
# near 50 kV through its gmin of 1e-12 S and prints a figure that the row refuses.
def test_open_diode_side_does_not_pass(tmp_path):
    result, verdicts, printed = simulate(project(tmp_path, patch="mirror_open_diode.patch"))

    assert result.returncode != 0
    assert verdicts["mirror_ratio"] in ("missed", "not measured"), result.stdout


# The stand-in's 10 MOhm from DA against DB carries (VDD - V(DB)) / 10 MOhm more into DA
# once the bench holds DA at VDD. ngspice's echo gives six digits.
def test_output_held_at_vdd_moves_the_figure_by_the_drain_term(tmp_path):
    result, verdicts, printed = simulate(project(tmp_path, patch="mirror_output_at_vdd.patch"))

    diode = INPUT * (LOWER + UPPER)
    output = RATIO * INPUT + DRAIN * (VDD - diode)
    expected = 100 * (output / INPUT / RATIO - 1)
    s, m, l = ratio_errors(printed["mirror"])
    assert (s, l) == pytest.approx((0.0, 0.0), abs=1e-6)
    assert m == pytest.approx(expected, rel=1e-5)
    assert expected > 100
    assert verdicts["mirror_ratio"] == "missed"
