import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from bulkdrive import sim
from bulkdrive.errors import KitError

CASES = Path(__file__).parent / "cases"
DECK = CASES / "op_mirror.spice"
DUMP = CASES / "op_mirror.txt"


def fake_ngspice(folder, text, code):
    path = folder / f"fake_ngspice_{code}"
    path.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    path.chmod(0o755)
    return str(path)


def printing_ngspice(folder, lines, code=0):
    """A ngspice that prints the lines and exits with code."""
    path = folder / f"printing_ngspice_{code}"
    path.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines) + f"exit {code}\n")
    path.chmod(0o755)
    return str(path)


def case(name):
    return (CASES / name).read_text()


def printed(output, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def two_devices(first, second):
    lines = []
    for name, gm in (("xa", first), ("xb", second)):
        for quantity in sim.QUANTITIES:
            value = gm if quantity == "gm" else 1e-7
            lines.append(f"@m.{name}.msky130_fd_pr__nfet_01v8[{quantity}] = {value:e}")
    return sim.parse_op("\n".join(lines))


def test_committed_dump():
    op = sim.read_op(DUMP)

    assert DUMP.read_text().startswith("# made by `python -m bulkdrive.sim")
    assert op.names() == ["xm1", "xm2", "xm3"]
    assert op["xm3"].full == "m.xm3.msky130_fd_pr__pfet_01v8_lvt"
    assert op["xm3"].flavour == "sky130_fd_pr__pfet_01v8_lvt"
    assert op["xm1"].id == pytest.approx(100e-9, rel=1e-3)
    assert op["xm3"].id == pytest.approx(op["xm2"].id, rel=1e-3)
    assert op["xm1"].vgs == pytest.approx(op["xm1"].vds, abs=1e-4)
    assert op["m.xm2.msky130_fd_pr__nfet_01v8"] is op["xm2"]
    assert 10 < op["xm1"].gm / op["xm1"].id < 40


def test_ngspice_remakes_the_committed_dump(tmp_path):
    made = sim.run_op(DECK.read_text(), tmp_path, corner="tt")
    committed = sim.read_op(DUMP)

    assert made.names() == committed.names()
    for point in committed:
        for quantity in sim.QUANTITIES:
            assert getattr(made[point.name], quantity) == pytest.approx(getattr(point, quantity), rel=1e-5), \
                f"{point.name} {quantity}"


def test_missing_device_fails():
    op = sim.read_op(DUMP)

    with pytest.raises(sim.SimError) as error:
        op["xm9"]

    assert "xm9" in str(error.value)
    assert "xm1, xm2, xm3" in str(error.value)


def test_garbled_line_fails():
    lines = DUMP.read_text().splitlines()
    lines[5] = "@m.xm1.msky130_fd_pr__nfet_01v8[id] = 9.99e-08 A"

    with pytest.raises(sim.SimError) as error:
        sim.parse_op("\n".join(lines), "garbled.txt")

    assert "garbled.txt:6:" in str(error.value)
    assert "9.99e-08 A" in str(error.value)


def test_blank_line_and_missing_quantity_fail():
    lines = DUMP.read_text().splitlines()

    with pytest.raises(sim.SimError, match=":3:"):
        sim.parse_op("\n".join(lines[:2] + [""] + lines[2:]))
    with pytest.raises(sim.SimError, match="xm3.* lacks vth"):
        sim.parse_op("\n".join(lines[:-1]))


@pytest.mark.parametrize("first, second", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_largest_and_smallest(first, second):
    op = two_devices(first, second)
    big, small = ("xa", "xb") if first > second else ("xb", "xa")

    assert sim.largest(op, "gm").name == big
    assert sim.smallest(op, "gm").name == small


def test_unknown_quantity_fails():
    with pytest.raises(sim.SimError, match="gmx"):
        sim.largest(two_devices(1, 2), "gmx")


def test_unknown_corner_fails():
    assert sim.lib_line("ss").endswith("sky130.lib.spice ss")

    with pytest.raises(KitError) as error:
        sim.lib_line("nokit")

    assert "nokit" in str(error.value)


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")

    with pytest.raises(KitError, match="nokit"):
        sim.lib_line("tt")


def test_devices_inside_subcircuits():
    deck = "\n".join([
        "* nested",
        ".subckt inv a y vdd",
        "XMn y a 0 0 sky130_fd_pr__nfet_01v8 w = 1 l={2 * 0.5}",
        "m1 y a vdd vdd pmodel w=1 l=1",
        ".ends",
        "x1 a y vdd inv",
        "xm9 d g 0 0",
        "+ sky130_fd_pr__nfet_01v8_lvt w=1 l=1",
        ".end",
    ])

    assert sim.mos_devices(deck) == [
        ("x1.xmn", "m.x1.xmn.msky130_fd_pr__nfet_01v8"),
        ("x1.m1", "m.x1.m1"),
        ("xm9", "m.xm9.msky130_fd_pr__nfet_01v8_lvt"),
    ]
    assert [sim.instance_name(full) for _, full in sim.mos_devices(deck)] == ["x1.xmn", "x1.m1", "xm9"]


def test_quoted_expressions_of_xschem_lines_are_parameters():
    deck = "\n".join([
        "* xschem",
        ".subckt ota a b vdd",
        "XM1 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'",
        "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' mult=1 m=1",
        ".ends",
        "xdut a b vdd ota",
        ".end",
    ])

    assert sim.mos_devices(deck) == [("xdut.xm1", "m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt")]


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(sim.SimError, match="not found"):
        sim.run("* empty\n.end\n", tmp_path, "/nonexistent/ngspice")


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(sim.SimError, match="exited with 3"):
        sim.run("* empty\n.end\n", tmp_path, fake_ngspice(tmp_path, "some output", 3))


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    " .meas dc vx when v(d)=5 failed!",
    "ERROR, library file x.spice, section definition nokit not found",
])
def test_error_line_fails(tmp_path, line):
    with pytest.raises(sim.SimError) as error:
        sim.run("* empty\n.end\n", tmp_path, fake_ngspice(tmp_path, line, 0))

    assert line.strip() in str(error.value)
    assert (tmp_path / ".spiceinit").read_text() == sim.SPICEINIT


# count bounds

def test_deck_without_a_dc_point_ends_at_the_iteration_limits(tmp_path):
    with pytest.raises(sim.SimError) as error:
        sim.run(case("no_dc_solution.spice"), tmp_path)

    message = str(error.value)
    assert message.startswith(f"ngspice reached the operating-point iteration limit itl1 = {sim.OP_ITERATIONS} "
                              f"with gmin stepping ({sim.GMIN_STEPS} steps) and source stepping "
                              f"({sim.SOURCE_STEPS} steps) of up to itl2 = {sim.STEP_ITERATIONS} iterations each "
                              f"on {tmp_path / sim.DECK}: ")
    log = (tmp_path / sim.LOG).read_text()
    assert "spice3 gmin stepping failed" in log
    assert "source stepping failed" in log
    assert "Transient op" not in log


def test_transient_search_for_an_operating_point_stays_off(tmp_path, monkeypatch):
    deck = case("saturating_sink.spice")

    with pytest.raises(sim.SimError) as error:
        sim.run(deck, tmp_path / "bounded")

    # No bound names the singular matrix, so the run fails with ngspice's own lines.
    assert "matrix is singular" in str(error.value)
    assert "ngspice reached" not in str(error.value)
    assert "Transient op" not in (tmp_path / "bounded" / sim.LOG).read_text()

    monkeypatch.setattr(sim, "SPICEINIT", sim.SPICEINIT.replace("optran 1 0 0 0 1 0\n", ""))
    with pytest.raises(sim.SimError):
        sim.run(deck, tmp_path / "searched")

    assert "Transient op started" in (tmp_path / "searched" / sim.LOG).read_text()


def test_transient_search_passes_a_deck_without_a_dc_point(tmp_path):
    # ngspice alone, with its own stepping and its transient search, as sim.run no longer runs it
    (tmp_path / "deck.spice").write_text(case("saturating_sink.spice"))
    (tmp_path / ".spiceinit").write_text(sim.SPICEINIT.replace("optran 1 0 0 0 1 0\n", ""))
    result = subprocess.run([sim.NGSPICE, "-b", "deck.spice"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)

    assert "Transient op finished successfully" in result.stdout + result.stderr
    assert printed(result.stdout, "v(n)") > 1e9


def test_iteration_bound_at_the_need_passes_and_one_below_fails(tmp_path):
    deck = case("slow_newton.spice")
    direct = sim.Bounds(gmin_steps=0, source_steps=0)
    need = int(printed(sim.run(deck, tmp_path / "need", bounds=direct), "Total iterations"))

    # Above ngspice's own floor of 100, so the limit that ends the run is ours.
    assert need > sim.LEAST_ITERATION_LIMIT

    output = sim.run(deck, tmp_path / "inside", bounds=replace(direct, op_iterations=need))

    assert printed(output, "v(n)") == pytest.approx(1, rel=1e-3)

    with pytest.raises(sim.SimError) as error:
        sim.run(deck, tmp_path / "past", bounds=replace(direct, op_iterations=need - 1))

    assert str(error.value).startswith(f"ngspice reached the operating-point iteration limit itl1 = {need - 1} "
                                       "with no gmin stepping and no source stepping")
    assert str(tmp_path / "past" / sim.DECK) in str(error.value)


def test_point_bound_at_the_need_passes_and_one_below_fails(tmp_path):
    deck = case("rc_points.spice")
    need = int(printed(sim.run(deck, tmp_path / "need"), "points"))

    assert need > 100

    output = sim.run(deck, tmp_path / "inside", bounds=sim.Bounds(points=need))

    assert int(printed(output, "points")) == need

    with pytest.raises(sim.SimError) as error:
        sim.run(deck, tmp_path / "past", bounds=sim.Bounds(points=need - 1))

    assert str(error.value).startswith(f"ngspice reached the largest number of points of one analysis "
                                       f"({need - 1}) on {tmp_path / 'past' / sim.DECK}")

    with pytest.raises(sim.SimError) as error:
        sim.run(deck, tmp_path / "further", bounds=sim.Bounds(points=need // 2))

    assert str(error.value).startswith(f"ngspice reached the largest number of transient time points "
                                       f"({need // 2}) on {tmp_path / 'further' / sim.DECK}")


def test_ac_sweep_longer_than_the_point_bound_fails(tmp_path):
    deck = case("rc_ac.spice")

    assert printed(sim.run(deck, tmp_path / "whole"), "points") == 901

    with pytest.raises(sim.SimError) as error:
        sim.run(deck, tmp_path / "cut", bounds=sim.Bounds(points=500))

    assert "the largest number of points of one analysis (500) in the ac analysis" in str(error.value)


def test_runaway_ends_at_the_least_time_step(tmp_path):
    with pytest.raises(sim.SimError) as error:
        sim.run(case("runaway.spice"), tmp_path)

    message = str(error.value)
    assert message.startswith("ngspice reached the least transient time step (timestep too small at time ")
    assert f"with the time-point iteration limit itl4 = {sim.TIME_POINT_ITERATIONS} on {tmp_path / sim.DECK}" \
        in message


def test_dc_sweep_that_loses_its_point_names_both_limits(tmp_path):
    with pytest.raises(sim.SimError) as error:
        sim.run(case("dc_loses_solution.spice"), tmp_path)

    assert str(error.value).startswith(f"ngspice reached the DC sweep iteration limit itl2 = {sim.STEP_ITERATIONS} "
                                       f"at a sweep point and then the operating-point iteration limit "
                                       f"itl1 = {sim.OP_ITERATIONS} ")


def test_deck_carries_the_bounds_after_its_own_options(tmp_path):
    deck = "\n".join(["* own options", "r1 a 0 1k", ".options abstol=1e-16 gmin=1e-18", ".control", "op",
                      ".endc", ".end", ""])
    bounds = sim.Bounds(op_iterations=300, step_iterations=400, gmin_steps=0, source_steps=30,
                        time_point_iterations=150, points=77)

    sim.run(deck, tmp_path, printing_ngspice(tmp_path, ["fine"]), bounds=bounds)

    lines = (tmp_path / sim.DECK).read_text().splitlines()
    assert lines[:4] == ["* own options", ".control", "stop after 78", ".endc"]
    assert lines[-2:] == [".options itl1=300 itl2=400 itl4=150 gminsteps=0 srcsteps=30", ".end"]
    assert lines.index(".options abstol=1e-16 gmin=1e-18") < len(lines) - 2
    assert (tmp_path / ".spiceinit").read_text() == sim.SPICEINIT


@pytest.mark.parametrize("lines, number", [
    ([".options itl1=5000"], 2),
    ([".OPTION GMINSTEPS = 1"], 2),
    ([".options abstol=1e-16", "+ srcsteps=1"], 2),
    ([".control", "option itl4=1000", ".endc"], 3),
    ([".control", "set itl2 = 1000", ".endc"], 3),
    ([".control", "optran 1 1 1 100n 10u 0", ".endc"], 3),
    ([".control", "stop after 10", ".endc"], 3),
    ([".control", "delete all", ".endc"], 3),
    ([".control", "resume", ".endc"], 3),
    ([".control", "source other.spice", ".endc"], 3),
    ([".control", "repeat", "op", "end", ".endc"], 3),
    ([".control", "while 1", "op", "end", ".endc"], 3),
])
def test_deck_that_would_escape_the_bounds_is_refused(tmp_path, lines, number):
    deck = "\n".join(["* escape", "r1 a 0 1k", *lines, ".end"])

    with pytest.raises(sim.SimError) as error:
        sim.run(deck, tmp_path, "/nonexistent/ngspice")

    assert str(error.value).startswith(f"the deck for {tmp_path / sim.DECK}: line {number + 1} ")


def test_deck_own_settings_and_counted_loops_pass(tmp_path):
    deck = "\n".join(["* own settings", "r1 a 0 1k", ".options abstol=1e-16 gmin=1e-18 noopiter",
                      ".control", "set numdgt=7", "repeat 3", "op", "end", ".endc", ".end"])

    assert sim.run(deck, tmp_path, printing_ngspice(tmp_path, ["fine"])).strip() == "fine"


@pytest.mark.parametrize("settings, word", [
    ({"op_iterations": 99}, "below 100"),
    ({"step_iterations": 99}, "below 100"),
    ({"time_point_iterations": 10}, "below 100"),
    ({"gmin_steps": 1}, "adaptive"),
    ({"source_steps": 1}, "adaptive"),
    ({"source_steps": -2}, "0 (no stepping)"),
    ({"points": 0}, "below 1"),
    ({"points": 1.5}, "whole number"),
])
def test_bound_that_ngspice_would_not_hold_is_refused(settings, word):
    with pytest.raises(sim.SimError, match=re.escape(word)):
        sim.Bounds(**settings)


@pytest.mark.parametrize("lines, phrase", [
    (["doAnalyses: Too many iterations without convergence", "op simulation(s) aborted"],
     "ngspice reached the operating-point iteration limit"),
    (["doAnalyses: Too many iterations without convergence", "noise simulation(s) aborted"],
     "ngspice reached the operating-point iteration limit"),
    (["doAnalyses: Too many iterations without convergence", "dc simulation(s) aborted"],
     "ngspice reached the DC sweep iteration limit"),
    (["1 : condition met: stop  after 100001"], "ngspice reached the largest number of points of one analysis"),
    (["doAnalyses: pause requested", "tran simulation interrupted"],
     "ngspice reached the largest number of transient time points"),
    (['doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-20: trouble with node "n"'],
     "ngspice reached the least transient time step (timestep too small at time 1e-06 s)"),
    (["doAnalyses: matrix is singular", "op simulation(s) aborted"], "ngspice exited with 0"),
    (["op simulation(s) aborted"], "ngspice exited with 0"),
])
def test_ngspice_lines_map_to_their_bound(tmp_path, lines, phrase):
    with pytest.raises(sim.SimError) as error:
        sim.run("* empty\n.end\n", tmp_path, printing_ngspice(tmp_path, ["Circuit: * empty", *lines]))

    assert str(error.value).startswith(phrase)
    assert str(tmp_path / sim.DECK) in str(error.value)
