import math
import re
import subprocess
from pathlib import Path

import pytest
from scipy.optimize import brentq

from copies import project_copy

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/ota_benches.toml"
DUT = "tests/cases/ota_ideal.spice"
FOLLOWER = "tests/cases/ota_follower.spice"
BENCHES = ("op", "ac", "cmrr", "psrr", "noise", "slew", "offset", "ibulk")
FILES = tuple(f"benches/ota/{bench}.sp" for bench in BENCHES) + (CONFIG, DUT, FOLLOWER)
VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# elements of ota_ideal.spice
GM1 = 1e-6
C1 = 159.155e-12
R1 = 100e6
GM2 = 1e-6
RZERO = 5e6
R2 = 5e6
C2 = 2.12207e-12
GAIN = GM1 * R1 * GM2 * (RZERO + R2)
LOWEST = 1e-3
FLOOR = -600

# the benches
VDD = 0.6
SOURCE = 1e3
CLOAD = 15e-12
STEP = 0.4
FOUR_KT = 4 * 1.380649e-23 * 300.15

# A first pole at 1/57.29 of the lowest frequency puts the phase there at -89 degrees,
# and at +91 degrees with the inputs swapped.
C1_SLOW = 57.29 / (2 * math.pi * LOWEST * R1)


def response(frequency, gm1=GM1, c1=C1):
    s = 2j * math.pi * frequency
    return gm1 * R1 / (1 + s * R1 * c1) * GM2 * (RZERO + R2 / (1 + s * R2 * C2))


def gain_db(gm1=GM1, c1=C1):
    return 20 * math.log10(abs(response(LOWEST, gm1, c1)))


def common_mode(common, gm1=GM1, c1=C1):
    """The cmrr bench's figures: its differential run moves INP alone, so it adds half the
    common-mode gain."""
    differential = response(LOWEST, gm1 + common / 2, c1)
    both = response(LOWEST, common, c1)
    return {
        "cm_gain_db": 20 * math.log10(abs(both)),
        "cm_phase_deg": math.degrees(math.atan2(both.imag, both.real)),
        "cm_ratio": (both / differential).real,
        "cmrr_db": 20 * math.log10(abs(differential) / abs(both)),
    }


def supply_rejection(supply, gm1=GM1, c1=C1):
    differential = response(LOWEST, gm1, c1)
    return {
        "ps_gain_db": 20 * math.log10(abs(supply)),
        "ps_ratio": (supply / differential).real,
        "psrr_db": 20 * math.log10(abs(differential) / abs(supply)),
    }


def input_noise(series=1.0, gm1=GM1, c1=C1, common=0.0):
    """Noise at 1 Hz referred to the source on INP: the series resistor and the bench's two
    1 kOhm resistors, r1 as a current into the first stage, rzero and r2 after the second."""
    s = 2j * math.pi
    path = R1 / (1 + s * R1 * c1) * GM2 * (RZERO + R2 / (1 + s * R2 * C2))
    plus = gm1 + common / 2
    minus = -gm1 + common / 2
    first = (series + SOURCE) * plus ** 2 + SOURCE * minus ** 2 + 1 / R1
    second = RZERO + (R2 / (1 + s * R2 * C2)).real
    output = FOUR_KT * (first * abs(path) ** 2 + second)
    return math.sqrt(output) / abs(plus * path)


def project(tmp_path, patch=None, stand_in=DUT, **settings):
    """A copy of the benches and stand-ins, with the stand-in's dut_NAME=VALUE settings."""
    return project_copy(tmp_path, FILES, stand_in, "dut", settings, patch)


def simulate(folder, benches, vicm=None, stand_in=DUT):
    """signoff's output, and each bench's ngspice log, or None where it wrote none."""
    out = folder / "out"
    command = ["signoff", "sim", CONFIG, *benches, "--corner", "tt_27", "--out", str(out),
               "-D", f"stand_in={stand_in}", "-j", "3"]
    if vicm is not None:
        command += ["--at", f"vicm={vicm}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    logs = {}
    for bench in benches:
        where = "tt_27" if vicm is None else f"tt_27_vicm_{vicm}"
        log = out / "spec" / bench / where / "run.log"
        logs[bench] = log.read_text() if log.exists() else None
    return result, logs


def figures(log):
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run(folder, bench, vicm=None, stand_in=DUT):
    """The figures one run of a bench printed, read from its ngspice log."""
    return run_all(folder, [bench], vicm, stand_in)[bench]


def run_all(folder, benches, vicm=None, stand_in=DUT):
    result, logs = simulate(folder, benches, vicm, stand_in)
    for bench in benches:
        assert logs[bench] is not None, result.stdout + result.stderr
    return {bench: figures(logs[bench]) for bench in benches}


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


@pytest.mark.parametrize("sense, floored", [(1, False), (-1, True)])
def test_inverting_amplifier_floors_the_gain(tmp_path, sense, floored):
    values = run(project(tmp_path, gm1=sense * GM1, c1=C1_SLOW), "ac")

    if floored:
        assert values["gain_db"] == FLOOR
        assert "ugf_hz" not in values
    else:
        assert values["gain_db"] == pytest.approx(gain_db(GM1, C1_SLOW), abs=0.01)


@pytest.mark.parametrize("common", [2e-10, -5e-10])
def test_common_mode_gain_of_either_sign(tmp_path, common):
    expected = common_mode(common)

    values = run(project(tmp_path, common=common), "cmrr")

    assert values["cm_gain_db"] == pytest.approx(expected["cm_gain_db"], abs=0.01)
    assert values["cm_phase_deg"] == pytest.approx(expected["cm_phase_deg"], abs=0.01)
    assert values["cm_ratio"] == pytest.approx(expected["cm_ratio"], rel=1e-4)
    assert values["cmrr_db"] == pytest.approx(expected["cmrr_db"], abs=0.01)


@pytest.mark.parametrize("supply", [0.02, -0.05])
def test_gain_from_vdd_of_either_sign(tmp_path, supply):
    expected = supply_rejection(supply)

    values = run(project(tmp_path, supply=supply), "psrr")

    assert values["ps_gain_db"] == pytest.approx(expected["ps_gain_db"], abs=0.01)
    sense = math.cos(math.radians(values["ps_phase_deg"]))
    assert sense == pytest.approx(math.copysign(1, supply))
    assert values["ps_ratio"] == pytest.approx(expected["ps_ratio"], rel=1e-4)
    assert values["psrr_db"] == pytest.approx(expected["psrr_db"], abs=0.01)


def test_noise_of_a_resistor_in_series_with_inp(tmp_path):
    values = run(project(tmp_path, noise=100e3), "noise")

    assert values["vn_raw_1hz"] == pytest.approx(input_noise(100e3), rel=1e-3)
    assert values["vn_1hz"] == values["vn_raw_1hz"]


OPEN_LOOP = ("cmrr", "psrr", "noise")


def assert_floored_or_true(values, floored, common, gm1=GM1, c1=C1):
    """The floors of the cmrr, psrr and noise benches, or their figures for the stand-in."""
    if floored:
        assert values["cmrr"]["cmrr_db"] == FLOOR
        assert values["psrr"]["psrr_db"] == FLOOR
        assert values["noise"]["vn_1hz"] == 1
    else:
        assert values["cmrr"]["cmrr_db"] == pytest.approx(common_mode(common, gm1, c1)["cmrr_db"], abs=0.01)
        assert values["psrr"]["psrr_db"] == pytest.approx(supply_rejection(0.5, gm1, c1)["psrr_db"], abs=0.01)
        assert values["noise"]["vn_1hz"] == pytest.approx(input_noise(gm1=gm1, c1=c1, common=common), rel=1e-3)


@pytest.mark.parametrize("sense, floored", [(1, False), (-1, True)])
def test_inverting_amplifier_floors_the_rejections_and_the_noise(tmp_path, sense, floored):
    common = 2e-10
    noise = input_noise(gm1=sense * GM1, c1=C1_SLOW, common=common)

    values = run_all(project(tmp_path, gm1=sense * GM1, c1=C1_SLOW, common=common),
                     list(OPEN_LOOP))

    for bench in OPEN_LOOP:
        assert values[bench]["phase_low_deg"] == pytest.approx(-89 if sense > 0 else 91, abs=0.01)
    assert values["noise"]["vn_raw_1hz"] == pytest.approx(noise, rel=1e-3)
    assert_floored_or_true(values, floored, common, GM1, C1_SLOW)


# As in the ac test of the held output. The small common-mode gain moves OUT by
# 1e9 x common x 0.125 V, the mean of the sense node and INN.
@pytest.mark.parametrize("gain, floored", [(0.18, False), (0.22, True)])
def test_output_not_held_floors_the_rejections_and_the_noise(tmp_path, gain, floored):
    gm1 = gain / (R1 * GM2 * (RZERO + R2))
    common = 1e-13
    noise = input_noise(gm1=gm1, common=common)

    values = run_all(project(tmp_path, gm1=gm1, offset=0.35, common=common),
                     list(OPEN_LOOP))

    vout = 0.3 - gain * 0.05 + 1e9 * common * 0.125
    for bench in OPEN_LOOP:
        assert values[bench]["vout_v"] == pytest.approx(vout, abs=1e-6)
    assert values["noise"]["vn_raw_1hz"] == pytest.approx(noise, rel=1e-3)
    assert_floored_or_true(values, floored, common, gm1)


# As in the ac test of the loop gain, 2.533e-10 A at the lowest frequency.
@pytest.mark.parametrize("gain, floored", [(3.6e6, False), (4.3e6, True)])
def test_dc_loop_leaves_the_rejections_and_the_noise_alone(tmp_path, gain, floored):
    gm1 = gain / (R1 * GM2 * (RZERO + R2))
    common = 2e-10

    values = run_all(project(tmp_path, gm1=gm1, common=common), list(OPEN_LOOP))

    for bench in OPEN_LOOP:
        assert values[bench]["loop_gain"] == pytest.approx(2.533e-10 * gain, rel=0.01)
    assert_floored_or_true(values, floored, common, gm1)


# As in the ac test of the loop that moves INN alone, at vicm = 0 V.
@pytest.mark.parametrize("offset, floored", [(0.042, True), (0.038, False)])
def test_loop_that_moves_inn_alone_floors_the_rejections_and_the_noise_past_20_mv(tmp_path, offset, floored):
    common = 2e-10
    folder = project(tmp_path, offset=offset, common=common, patch="open_loop_moves_inn_alone.patch")

    values = run_all(folder, list(OPEN_LOOP), vicm=0.0)

    for bench in OPEN_LOOP:
        assert (values[bench]["vinp_v"] + values[bench]["vinn_v"]) / 2 == pytest.approx(-offset / 2, abs=1e-4)
    assert_floored_or_true(values, floored, common)


def slew(current):
    return current / CLOAD / 1000


@pytest.mark.parametrize("rise, fall", [(30e-9, 45e-9), (45e-9, 30e-9)])
def test_slew_of_each_edge_and_the_slower_one(tmp_path, rise, fall):
    values = run(project(tmp_path, stand_in=FOLLOWER, rise=rise, fall=fall), "slew",
                 stand_in=FOLLOWER)

    assert values["slew_rise_v_per_ms"] == pytest.approx(slew(rise), rel=1e-3)
    assert values["slew_fall_v_per_ms"] == pytest.approx(slew(fall), rel=1e-3)
    assert values["slew_v_per_ms"] == pytest.approx(slew(min(rise, fall)), rel=1e-3)


# The follower's closed-loop gain scales the 0.4 V step, and the bench takes a swing from
# 0.32 V to 0.48 V.
@pytest.mark.parametrize("gain, found", [(0.79, False), (0.81, True), (1.19, True), (1.21, False)])
def test_slew_counts_only_a_swing_within_20_percent(tmp_path, gain, found):
    values = run(project(tmp_path, stand_in=FOLLOWER, gain=gain), "slew", stand_in=FOLLOWER)

    assert values["swing_v"] == pytest.approx(STEP * gain, abs=1e-6)
    expected = slew(30e-9) if found else 0
    assert values["slew_rise_v_per_ms"] == pytest.approx(expected, rel=1e-3)
    assert values["slew_fall_v_per_ms"] == pytest.approx(expected, rel=1e-3)
    assert values["slew_v_per_ms"] == pytest.approx(expected, rel=1e-3)


# A ramp that ends just after the bench reads its early level, 1.899 ms after the step,
# moves by the given change in the last 0.1 ms before the next step.
def ramp_current(change):
    return CLOAD * (STEP - change) / 1.899e-3


@pytest.mark.parametrize("rise_change, fall_change", [(1.2e-3, 0.8e-3), (0.8e-3, 1.2e-3)])
def test_slew_counts_only_an_edge_settled_within_1_mv(tmp_path, rise_change, fall_change):
    rise = ramp_current(rise_change)
    fall = ramp_current(fall_change)

    values = run(project(tmp_path, stand_in=FOLLOWER, rise=rise, fall=fall), "slew",
                 stand_in=FOLLOWER)

    assert values["high"] - values["high_early"] == pytest.approx(rise_change, abs=2e-5)
    assert values["low_early"] - values["low_late"] == pytest.approx(fall_change, abs=2e-5)
    rise_expected = 0 if rise_change > 1e-3 else slew(rise)
    fall_expected = 0 if fall_change > 1e-3 else slew(fall)
    assert values["slew_rise_v_per_ms"] == pytest.approx(rise_expected, rel=1e-3)
    assert values["slew_fall_v_per_ms"] == pytest.approx(fall_expected, rel=1e-3)
    assert values["slew_v_per_ms"] == 0


# The stand-in's offset is the input difference that nulls its output, so the follower
# settles that much below INP.
@pytest.mark.parametrize("offset", [0.005, -0.007])
def test_offset_of_either_sign(tmp_path, offset):
    values = run(project(tmp_path, offset=offset), "offset")

    assert values["vos_v"] == pytest.approx(-offset * GAIN / (1 + GAIN), abs=1e-8)


# INP leaks to VSS and INN to VDD, so INN draws its current out, and so does INP with a
# negative conductance. pytest.approx allows 1e-12 by default, as much as these currents,
# so each test sets abs.
@pytest.mark.parametrize("plus, minus", [(-2e-12, 1e-12), (1e-12, 2e-12)])
def test_largest_bulk_current_from_either_input(tmp_path, plus, minus):
    values = run(project(tmp_path, leak_plus=plus, leak_minus=minus), "ibulk")

    assert values["vicm_high_v"] == pytest.approx(VDD, abs=1e-9)
    assert values["ibulk_plus_low_a"] == pytest.approx(0, abs=1e-16)
    assert values["ibulk_plus_high_a"] == pytest.approx(plus * VDD, rel=1e-3, abs=0)
    assert values["ibulk_minus_low_a"] == pytest.approx(-minus * VDD, rel=1e-3, abs=0)
    assert values["ibulk_minus_high_a"] == pytest.approx(0, abs=1e-16)
    largest = max(abs(plus), abs(minus)) * VDD
    assert values["ibulk_max_a"] == pytest.approx(largest, rel=1e-3, abs=0)


JUDGED = {"cmrr": "cmrr_db", "psrr": "psrr_db", "noise": "vn_1hz", "slew": "slew_v_per_ms",
          "offset": "vos_v", "ibulk": "ibulk_max_a"}


@pytest.mark.parametrize("patch, error", [
    ("ota_without_bias_port.patch", 'Too many parameters for subcircuit type "ota"'),
    ("ota_garbled_stage.patch", "Expression err"),
])
def test_broken_stand_in_leaves_no_figure(tmp_path, patch, error):
    result, logs = simulate(project(tmp_path, patch=patch), list(JUDGED))

    assert result.returncode != 0
    lines = {line.split(" ", 1)[0]: line for line in result.stdout.splitlines()
             if " tt_27: " in line}
    for bench, figure in JUDGED.items():
        assert logs[bench] is not None and error in logs[bench]
        assert figure not in figures(logs[bench])
        assert f"{figure}=" not in lines[bench]
