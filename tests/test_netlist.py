import pytest

from bulkdrive import cli
from bulkdrive.errors import BulkdriveError
from bulkdrive.netlist import Instance, write_atomic
from bulkdrive.primitives import CELLS

FLAVOUR = "sky130_fd_pr__pfet_01v8_lvt"


def test_pair_subckt_ports_in_order():
    lines = CELLS["bulk_pair_m"].subckt().text().splitlines()

    assert ".subckt bulk_pair_m D1 D2 G S B1 B2 VSS" in lines

    instances = [line for line in lines if line.startswith("X")]
    assert instances == [
        f"XM1 D1 G S B1 {FLAVOUR} w=40 l=1 nf=8",
        f"XM2 D2 G S B2 {FLAVOUR} w=40 l=1 nf=8",
    ]
    assert not any(word.startswith(("m=", "mult=")) for line in lines for word in line.split())


@pytest.mark.parametrize("name", ["m", "mult"])
def test_instance_refuses_m(name):
    instance = Instance("M1", ("D", "G", "S", "B"), FLAVOUR, {"w": 1, "l": 0.5, name: 2})

    with pytest.raises(BulkdriveError):
        instance.line()


def test_write_atomic_leaves_nothing_on_failure(tmp_path):
    target = tmp_path / "cell.spice"

    with pytest.raises(TypeError):
        write_atomic(target, 12345)

    assert list(tmp_path.iterdir()) == []


def test_cli_netlist_writes_file(tmp_path):
    out = tmp_path / "netlist" / "bulk_pair_s.spice"

    assert cli.main(["netlist", "bulk_pair_s", "-o", str(out)]) == 0

    assert ".subckt bulk_pair_s D1 D2 G S B1 B2 VSS" in out.read_text().splitlines()
    assert [path.name for path in out.parent.iterdir()] == [out.name]


def test_cli_unknown_cell_fails(tmp_path, capsys):
    out = tmp_path / "bulk_pair_xl.spice"

    assert cli.main(["netlist", "bulk_pair_xl", "-o", str(out)]) == 1

    assert not out.exists()
    assert "bulkdrive: error: unknown cell 'bulk_pair_xl'" in capsys.readouterr().err
