import re
import subprocess
import sys
from pathlib import Path

import pytest

from bulkdrive import cli
from bulkdrive.errors import SchematicError
from bulkdrive.schematic import (BLOCKS, OTA_UNITS, check_netlist, device_name, read_netlist, resized,
                                 unit_counts, write_netlist)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "blocks/ota/ota.sch"
SIZED = ROOT / "blocks/ota/study/sized.spice"
OTA = BLOCKS["ota"]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    output = tmp_path_factory.mktemp("netlist") / "ota.spice"
    assert cli.main(["netlist", "ota", "-o", str(output)]) == 0
    return output.read_text()


def fake_xschem(folder, text, code):
    path = folder / f"fake_xschem_{code}"
    path.write_text(f"#!/bin/sh\necho '{text}' >&2\nexit {code}\n" if text else f"#!/bin/sh\nexit {code}\n")
    path.chmod(0o755)
    return str(path)


def schematic_copy(folder, edit):
    path = folder / "ota.sch"
    path.write_text(edit(SCHEMATIC.read_text()))
    return path


def is_pin(line, net):
    return line.startswith("C {devices/ipin.sym}") and line.rstrip().endswith(f"lab={net}}}")


def devices(subckt):
    """Each device with its nets, model, and W, L and nf with its units taken together."""
    found = {}
    for instance in subckt.instances:
        nets = tuple(net.lower() for net in instance.nets)
        w, l, nf = (float(instance.parameters.get(key, 1)) for key in ("w", "l", "nf"))
        name = device_name(instance.name).lower()
        if name in found:
            assert found[name][:2] == (nets, instance.model.lower()), instance.name
            assert found[name][2][1] == l, instance.name
            total, _, fingers = found[name][2]
            w, nf = total + w, fingers + nf
        found[name] = (nets, instance.model.lower(), (w, l, nf))
    return found


def test_netlist_holds_the_subckt_line(netlist):
    assert ".subckt ota INP INN OUT IBIAS VDD VSS" in netlist.splitlines()


# The study's sized netlist keeps the lower rows at 11:9, and doc/study/lower-rows.md chose
# them again at 14:11 units of 2/2.
LOWER_ROWS = {"xm7a": 14, "xm8a": 14, "xm7b": 11, "xm8b": 11}


def test_netlist_devices_equal_the_sized_ota_but_for_the_lower_rows(netlist):
    _, made = read_netlist(netlist)
    _, sized = read_netlist(SIZED.read_text())
    expected = devices(sized["ota_sized"])
    for name, count in LOWER_ROWS.items():
        nets, model, (_, l, _) = expected[name]
        expected[name] = (nets, model, (2.0 * count, l, count))

    assert [port.lower() for port in OTA.ports] == list(sized["ota_sized"].ports)
    assert devices(made["ota"]) == expected


def test_every_transistor_is_one_unit_of_its_device(netlist):
    _, subckts = read_netlist(netlist)
    transistors = [instance for instance in subckts["ota"].instances if "fet" in instance.model]

    assert len(transistors) == 110
    for instance in transistors:
        unit = OTA_UNITS[device_name(instance.name)[1:]]
        assert instance.parameters["nf"] == "1", instance.name
        assert float(instance.parameters["w"]) == unit.w, instance.name
        assert float(instance.parameters["l"]) == unit.l, instance.name


def test_unit_counts_of_the_drawn_design(netlist):
    _, subckts = read_netlist(netlist)

    counts = unit_counts(subckts["ota"], OTA_UNITS)

    assert counts["M7a"] == 14 and counts["M7b"] == 11 and counts["M1"] == 8 and counts["M01"] == 1
    assert sum(counts.values()) == 110


UNITS = """.subckt ota INP INN OUT IBIAS VDD VSS
XM7a_1_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 m=1
XM7a_0_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1
+ m=1
XM7b p2 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 m=1
XCc1 c OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
"""
SOME_UNITS = {name: OTA_UNITS[name] for name in ("M7a", "M7b")}


def units_of(text):
    _, subckts = read_netlist(text)
    return unit_counts(subckts["ota"], SOME_UNITS)


def test_unit_counts_count_each_device_and_skip_passives():
    assert units_of(UNITS) == {"M7a": 2, "M7b": 1}


@pytest.mark.parametrize("old, new, problem", [
    ("XM7b p2 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1", "XM7b p2 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=2",
     "XM7b, a unit of M7b \\(2/2 at nf=1\\), has nf=2, not 1 and has w=4, not 2"),
    ("XM7a_1_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2", "XM7a_1_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2.005",
     "XM7a_1_, a unit of M7a .* has w=2.005, not 2"),
    ("XM7a_1_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2", "XM7a_1_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1",
     "XM7a_1_, a unit of M7a .* has l=1, not 2"),
    ("XM7a_1_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8_lvt", "XM7a_1_ p1 g7 VSS VSS sky130_fd_pr__nfet_01v8",
     "XM7a_1_, a unit of M7a .* is a sky130_fd_pr__nfet_01v8, not a sky130_fd_pr__nfet_01v8_lvt"),
    ("L=2 W=2 nf=1 m=1\nXM7a_0_", "L=2 W=2 m=1\nXM7a_0_", "XM7a_1_, a unit of M7a .* has nf=no value, not 1"),
    ("W=2 nf=1\n+ m=1", "W=two nf=1\n+ m=1", "XM7a_0_, a unit of M7a .* has w=two, not 2"),
    ("XM7b p2", "XM15 p2", "XM15 is no unit of a device of ota \\(M7a, M7b\\) \\| ota holds no unit of M7b$"),
])
def test_a_device_that_is_not_its_units_is_refused(old, new, problem):
    assert UNITS.count(old) == 1

    with pytest.raises(SchematicError, match="ota is not written as its drawn units: .*" + problem):
        units_of(UNITS.replace(old, new))


def test_a_schematic_with_fingers_in_place_of_units_fails(tmp_path):
    copy = schematic_copy(tmp_path, lambda text: text.replace("{name=M14[1:0]\nW=7\nL=1\nnf=1", "{name=M14\nW=14\nL=1\nnf=2"))
    output = tmp_path / "ota.spice"

    with pytest.raises(SchematicError, match="XM14, a unit of M14 .* has nf=2, not 1 and has w=14, not 7"):
        write_netlist("ota", output, schematic=copy)

    assert not output.exists()


@pytest.mark.parametrize("name, device", [("XM7a_10_", "XM7a"), ("XM7a_0_", "XM7a"), ("XM01", "XM01"),
                                          ("XM7a_1", "XM7a_1"), ("XM7a__", "XM7a__"), ("xm8b_3_", "xm8b")])
def test_device_name_of_a_unit(name, device):
    assert device_name(name) == device


def test_resized_adds_units_numbered_on_and_keeps_continuations():
    text = resized(UNITS, {"XM7a": 4, "XM7b": 2})

    lines = text.splitlines()
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert names == ["XM7a_1_", "XM7a_0_", "XM7a_2_", "XM7a_3_", "XM7b", "XM7b_1_", "XCc1"]
    assert lines[lines.index(next(line for line in lines if line.startswith("XM7a_3_"))) + 1] == "+ m=1"
    assert units_of(text) == {"M7a": 4, "M7b": 2}


def test_resized_drops_units_from_the_end():
    text = resized(UNITS, {"XM7a": 1})

    assert "XM7a_0_" not in text and "XM7a_1_ p1" in text and "+ m=1" not in text
    assert units_of(text) == {"M7a": 1, "M7b": 1}


@pytest.mark.parametrize("counts, problem", [
    ({"XM9": 2}, "holds no unit of XM9"),
    ({"XM7a": 0}, "XM7a needs a whole number of units of at least 1, not 0"),
    ({"XM7a": 2.0}, "not 2.0"),
])
def test_resized_refuses_what_it_cannot_draw(counts, problem):
    with pytest.raises(SchematicError, match=problem):
        resized(UNITS, counts)


def test_resized_without_the_cell_fails():
    with pytest.raises(SchematicError, match="0 subcircuits named ota"):
        resized(UNITS.replace(".subckt ota", ".subckt other"), {"XM7a": 2})


def test_kit_devices_have_m_one(netlist):
    _, subckts = read_netlist(netlist)
    instances = subckts["ota"].instances

    assert all(instance.model.startswith("sky130_fd_pr__") for instance in instances)
    assert all(instance.parameters["m"] == "1" for instance in instances)


def test_kit_device_with_m_two_fails():
    with pytest.raises(SchematicError, match="XM14 .* m=2") as error:
        check_netlist((CASES / "schematic_kit_m2.spice").read_text(), OTA)

    assert "XM13" not in str(error.value)


def test_own_subckt_with_m_fails():
    with pytest.raises(SchematicError, match="XU1 of our own subcircuit unit carries m="):
        check_netlist((CASES / "schematic_own_m.spice").read_text(), OTA)


def test_garbled_instance_fails():
    with pytest.raises(SchematicError, match="'VSS' follows the parameters"):
        check_netlist((CASES / "schematic_garbled.spice").read_text(), OTA)


def test_committed_schematic_is_what_the_script_writes(tmp_path):
    output = tmp_path / "ota.sch"

    subprocess.run([sys.executable, "blocks/ota/schematic.py", "-o", str(output)], cwd=ROOT, check=True)

    assert output.read_bytes() == SCHEMATIC.read_bytes()


def test_schematic_says_it_is_generated():
    first = SCHEMATIC.read_text().splitlines()[0]

    assert first.startswith("v {xschem version=")
    assert "Generated by blocks/ota/schematic.py" in first


def test_missing_schematic_fails_with_its_name(tmp_path):
    missing = tmp_path / "ota.sch"

    with pytest.raises(SchematicError, match=re.escape(f"cannot read the schematic {missing}")):
        write_netlist("ota", tmp_path / "ota.spice", schematic=missing)


def test_missing_xschem_fails_with_its_name(tmp_path):
    xschem = str(tmp_path / "xschem")
    output = tmp_path / "ota.spice"

    with pytest.raises(SchematicError, match=re.escape(f"'{xschem}' is not on PATH")):
        write_netlist("ota", output, xschem=xschem)

    assert not output.exists()


def test_failing_xschem_gives_its_output_and_removes_an_older_netlist(tmp_path):
    output = tmp_path / "ota.spice"
    output.write_text(".subckt ota INP INN OUT IBIAS VDD VSS\n.ends\n")

    with pytest.raises(SchematicError, match="exited with 2 .*: xschem: cannot load the schematic"):
        write_netlist("ota", output, xschem=fake_xschem(tmp_path, "xschem: cannot load the schematic", 2))

    assert not output.exists()


def test_xschem_that_cannot_be_run_fails(tmp_path):
    xschem = tmp_path / "xschem"
    xschem.write_text("#!/bin/sh\nexit 0\n")

    with pytest.raises(SchematicError, match=re.escape(f"'{xschem}' cannot be run")):
        write_netlist("ota", tmp_path / "ota.spice", xschem=str(xschem))


def test_silent_failing_xschem_says_so(tmp_path):
    with pytest.raises(SchematicError, match="exited with 1 .*: it printed nothing"):
        write_netlist("ota", tmp_path / "ota.spice", xschem=fake_xschem(tmp_path, "", 1))


def test_xschem_that_writes_nothing_fails(tmp_path):
    output = tmp_path / "ota.spice"

    with pytest.raises(SchematicError, match="wrote no netlist"):
        write_netlist("ota", output, xschem=fake_xschem(tmp_path, "", 0))

    assert not output.exists()


def test_schematic_without_ibias_pin_fails(tmp_path):
    def remove_pin(text):
        return "".join(line for line in text.splitlines(keepends=True) if not is_pin(line, "IBIAS"))

    copy = schematic_copy(tmp_path, remove_pin)
    output = tmp_path / "ota.spice"

    with pytest.raises(SchematicError, match="missing IBIAS$"):
        write_netlist("ota", output, schematic=copy)

    assert not output.exists()


def test_schematic_with_swapped_pins_fails(tmp_path):
    def swap(text):
        lines = text.splitlines(keepends=True)
        first = next(index for index, line in enumerate(lines) if is_pin(line, "INP"))
        second = next(index for index, line in enumerate(lines) if is_pin(line, "INN"))
        lines[first], lines[second] = lines[second], lines[first]
        return "".join(lines)

    copy = schematic_copy(tmp_path, swap)

    with pytest.raises(SchematicError, match="ports INN INP OUT IBIAS VDD VSS, .*: in the wrong order$"):
        write_netlist("ota", tmp_path / "ota.spice", schematic=copy)


def test_schematic_with_a_broken_symbol_fails_naming_the_instance(tmp_path):
    def break_symbol(text):
        return text.replace("sky130_fd_pr/res_xhigh_po.sym", "sky130_fd_pr/nosymbol.sym")

    copy = schematic_copy(tmp_path, break_symbol)
    output = tmp_path / "ota.spice"

    with pytest.raises(SchematicError, match=r"no symbol for Rc \(nosymbol\)"):
        write_netlist("ota", output, schematic=copy)

    assert not output.exists()


@pytest.mark.parametrize("ports, problem", [
    (("INP", "INN", "OUT", "VDD", "VSS"), "missing IBIAS"),
    (("INP", "INN", "OUT", "IBIAS", "VDD", "VSS", "VB"), "extra VB"),
    (("INN", "INP", "OUT", "IBIAS", "VDD", "VSS"), "in the wrong order"),
    (("INP", "INN", "OUT", "IBIAS", "VSS", "VDD"), "in the wrong order"),
    (("INP", "INP", "OUT", "IBIAS", "VDD", "VSS"), "missing INN; repeated INP"),
])
def test_port_problems_are_named(ports, problem):
    text = f".subckt ota {' '.join(ports)}\n.ends\n"

    with pytest.raises(SchematicError, match=problem):
        check_netlist(text, OTA)


def test_netlist_without_the_subckt_fails():
    with pytest.raises(SchematicError, match="no .subckt ota line"):
        check_netlist("**.subckt ota INP INN OUT IBIAS VDD VSS\n**.ends\n", OTA)


def test_cli_lists_the_ota(capsys):
    assert cli.main(["cells"]) == 0

    assert "ota" in capsys.readouterr().out.split()


def test_schematic_with_a_label_off_its_pin_fails_naming_the_pin(tmp_path):
    def move_label(text):
        lines = text.splitlines(keepends=True)
        index = next(i for i, line in enumerate(lines) if line.startswith("C {devices/lab_pin.sym}") and "lab=tail}" in line)
        words = lines[index].split(" ")
        words[2] = str(int(words[2]) + 5)
        lines[index] = " ".join(words)
        return "".join(lines)

    copy = schematic_copy(tmp_path, move_label)

    with pytest.raises(SchematicError, match=r"unconnected pins in ota: XM\w+ pin \d"):
        write_netlist("ota", tmp_path / "ota.spice", schematic=copy)
