import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/ota_benches.toml"
DUT = "tests/cases/ota_ideal.spice"
FILES = ("benches/ota/op.sp", "benches/ota/ac.sp", CONFIG, DUT)
VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# elements of ota_ideal.spice
GM1 = 1e-6
C1 = 159.155e-12
R1 = 100e6
GM2 = 1e-6
RZERO = 5e6
R2 = 5e6
C2 = 2.12207e-12
LOWEST = 1e-3
FLOOR = -600


def response(frequency, gm1=GM1, c1=C1):
    s = 2j * math.pi * frequency
    return gm1 * R1 / (1 + s * R1 * c1) * GM2 * (RZERO + R2 / (1 + s * R2 * C2))


def gain_db(gm1=GM1, c1=C1):
    return 20 * math.log10(abs(response(LOWEST, gm1, c1)))


def project(tmp_path, gm1=GM1, c1=C1, offset=0.0, patch=None):
    folder = tmp_path / "project"
    for name in FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    dut = folder / DUT
    text = dut.read_text()
    assert text.count(".param dut_gm1=") == 1
    text = re.sub(r"^\.param dut_gm1=.*$", f".param dut_gm1={gm1!r} dut_c1={c1!r} dut_offset={offset!r}",
                  text, flags=re.MULTILINE)
    dut.write_text(text)
    if patch:
        subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(CASES / patch)],
                       cwd=folder, check=True, capture_output=True)
    return folder


def run(folder, bench, vicm=None):
    """The figures one run of a bench printed, read from its ngspice log."""
    out = folder / "out"
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt_27", "--out", str(out)]
    if vicm is not None:
        command += ["--at", f"vicm={vicm}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = out / "spec" / bench / ("tt_27" if vicm is None else f"tt_27_vicm_{vicm}") / "run.log"
    assert log.exists(), result.stdout + result.stderr
    values = {}
    for line in log.read_text().splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_gain_ugf_and_phase_margin_of_the_ideal_amplifier(tmp_path):
    ugf = brentq(lambda f: abs(response(f)) - 1, 1e2, 1e6)
    margin = 180 + math.degrees(math.atan2(response(ugf).imag, response(ugf).real))

    values = run(project(tmp_path), "ac")

    assert values["gain_db"] == pytest.approx(gain_db(), abs=0.01)
    assert values["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert 60 < margin < 90


def test_op_prints_the_current_into_vdd(tmp_path):
    values = run(project(tmp_path), "op")

    assert values["idd_a"] == pytest.approx(0.6 / 1e6 + 35e-9, rel=1e-4)


def test_dead_signal_path_prints_the_floored_gain_and_no_ugf(tmp_path):
    values = run(project(tmp_path, gm1=0.0), "ac")

    assert values["gain_db"] == FLOOR
    assert "ugf_hz" not in values
    assert "pm_deg" not in values
    assert values["loop_gain"] == 0


def test_offset_in_a_rail_run_keeps_the_common_mode_and_the_true_gain(tmp_path):
    values = run(project(tmp_path, offset=0.042), "ac", vicm=0.0)

    assert (values["vinp_v"] + values["vinn_v"]) / 2 == pytest.approx(0, abs=1e-4)
    assert values["e_v"] == pytest.approx(0.042, abs=1e-4)
    assert values["gain_db"] == pytest.approx(gain_db(), abs=0.01)


@pytest.mark.parametrize("offset, floored", [(0.042, True), (0.038, False)])
def test_loop_that_moves_inn_alone_floors_the_gain_past_20_mv(tmp_path, offset, floored):
    values = run(project(tmp_path, offset=offset, patch="ac_moves_inn_alone.patch"), "ac", vicm=0.0)

    assert (values["vinp_v"] + values["vinn_v"]) / 2 == pytest.approx(-offset / 2, abs=1e-4)
    if floored:
        assert values["gain_db"] == FLOOR
        assert "ugf_hz" not in values
    else:
        assert values["gain_db"] == pytest.approx(gain_db(), abs=0.01)


# With an offset of 0.35 V the loop runs into its 0.3 V limit, and OUT sits
# A x 50 mV from VDD/2 for a DC gain A.
@pytest.mark.parametrize("gain, floored", [(0.18, False), (0.22, True)])
def test_output_not_held_at_half_the_supply_floors_the_gain(tmp_path, gain, floored):
    gm1 = gain / (R1 * GM2 * (RZERO + R2))

    values = run(project(tmp_path, gm1=gm1, offset=0.35), "ac")

    assert values["vout_v"] == pytest.approx(0.3 - gain * 0.05, abs=1e-5)
    if floored:
        assert values["gain_db"] == FLOOR
    else:
        assert values["gain_db"] == pytest.approx(gain_db(gm1), abs=0.01)


# The loop gain at the lowest frequency is 1000 x A / (w^2 L C - 1), 2.53e-10 A.
@pytest.mark.parametrize("gain, floored", [(3.6e6, False), (4.3e6, True)])
def test_dc_loop_leaves_the_gain_at_the_lowest_frequency_alone(tmp_path, gain, floored):
    gm1 = gain / (R1 * GM2 * (RZERO + R2))

    values = run(project(tmp_path, gm1=gm1), "ac")

    assert values["loop_gain"] == pytest.approx(2.533e-10 * gain, rel=0.01)
    if floored:
        assert values["gain_db"] == FLOOR
    else:
        assert values["gain_db"] == pytest.approx(gain_db(gm1), abs=0.01)


# A first pole at 1/57.29 of the lowest frequency puts the phase there at -89 degrees,
# and at +91 degrees with the inputs swapped.
@pytest.mark.parametrize("sense, floored", [(1, False), (-1, True)])
def test_inverting_amplifier_floors_the_gain(tmp_path, sense, floored):
    c1 = 57.29 / (2 * math.pi * LOWEST * R1)

    values = run(project(tmp_path, gm1=sense * GM1, c1=c1), "ac")

    if floored:
        assert values["gain_db"] == FLOOR
        assert "ugf_hz" not in values
    else:
        assert values["gain_db"] == pytest.approx(gain_db(GM1, c1), abs=0.01)
