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
