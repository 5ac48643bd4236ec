import klayout.db as db
import pytest

from bulkdrive import cli, tech
from bulkdrive.errors import CacheError, MagicError
from bulkdrive.magic import Device, build_devices, tcl_script
from bulkdrive.primitives import CELLS

MISSING_MAGIC = "/nonexistent/magic"


def small_device():
    return Device("pfet_01v8_lvt", 1, 0.5)


def fake_magic(folder, text, code):
    path = folder / "fake_magic"
    path.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    path.chmod(0o755)
    return str(path)


def write_device_gds(path, cell_name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for name in ("diff", "poly"):
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))


def test_device_key_depends_on_size():
    one = Device("pfet_01v8_lvt", 1, 0.5)
    same = Device("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.5)
    wider = Device("pfet_01v8_lvt", 2, 0.5)
    longer = Device("pfet_01v8_lvt", 1, 1)

    assert one.key == same.key
    assert len({one.key, wider.key, longer.key}) == 3


def test_tcl_script_calls_gencell_once_per_device():
    devices = [small_device(), Device("pfet_01v8_lvt", 2, 1, nf=2)]

    script = tcl_script(devices)

    calls = [line for line in script.splitlines() if line.startswith("bulkdrive_device ")]
    assert [line.split()[1] for line in calls] == [device.cell_name for device in devices]
    assert all("sky130::sky130_fd_pr__pfet_01v8_lvt" in line for line in calls)
    assert "w 1.0 l 1.0 nf 2" in calls[1]
    assert script.count("magic::gencell_makecell") == 1


def test_build_devices_draws_and_caches(tmp_path):
    device = small_device()

    paths = build_devices([device, device], tmp_path)

    assert paths[device] == tmp_path / f"{device.cell_name}.gds"
    assert paths[device].is_file()
    assert list((tmp_path / "runs").iterdir()) == []

    # A missing Magic proves that the second call reads the cache only.
    again = build_devices([device], tmp_path, magic=MISSING_MAGIC)
    assert again == paths


def test_missing_magic_fails_with_its_name(tmp_path):
    with pytest.raises(MagicError) as error:
        build_devices([small_device()], tmp_path, magic=MISSING_MAGIC)

    assert MISSING_MAGIC in str(error.value)


def test_magic_nonzero_exit_carries_its_message(tmp_path):
    magic = fake_magic(tmp_path, "fake magic lost its licence", 3)

    with pytest.raises(MagicError) as error:
        build_devices([small_device()], tmp_path / "cache", magic=magic)

    assert "fake magic lost its licence" in str(error.value)
    assert "exited with 3" in str(error.value)


def test_magic_script_error_is_not_a_pass(tmp_path):
    magic = fake_magic(tmp_path, 'Error parsing "devices.tcl": boom', 0)

    with pytest.raises(MagicError) as error:
        build_devices([small_device()], tmp_path / "cache", magic=magic)

    assert "boom" in str(error.value)


def test_empty_cached_gds_fails(tmp_path):
    device = small_device()
    path = tmp_path / f"{device.cell_name}.gds"
    path.write_bytes(b"")

    with pytest.raises(CacheError) as error:
        build_devices([device], tmp_path, magic=MISSING_MAGIC)

    assert str(path) in str(error.value)


def test_garbled_cached_gds_fails(tmp_path):
    device = small_device()
    path = tmp_path / f"{device.cell_name}.gds"
    path.write_text("not a GDS file\n")

    with pytest.raises(CacheError) as error:
        build_devices([device], tmp_path, magic=MISSING_MAGIC)

    assert str(path) in str(error.value)


def test_cached_gds_of_another_device_fails(tmp_path):
    device = small_device()
    other = Device("pfet_01v8_lvt", 2, 0.5)
    path = tmp_path / f"{device.cell_name}.gds"
    write_device_gds(path, other.cell_name)

    with pytest.raises(CacheError) as error:
        build_devices([device], tmp_path, magic=MISSING_MAGIC)

    assert str(path) in str(error.value)
    assert other.cell_name in str(error.value)


def test_bad_cache_leaves_no_layout(tmp_path):
    cache = tmp_path / "cache"
    cache.mkdir()
    device = CELLS["bulk_pair_s"].device
    (cache / f"{device.cell_name}.gds").write_text("not a GDS file\n")
    out = tmp_path / "gds" / "bulk_pair_s.gds"
    out.parent.mkdir()

    code = cli.main(["layout", "bulk_pair_s", "-o", str(out), "--cache", str(cache)])

    assert code == 1
    assert list(out.parent.iterdir()) == []


def test_magic_failure_leaves_no_layout(tmp_path):
    magic = fake_magic(tmp_path, "fake magic lost its licence", 3)
    out = tmp_path / "gds" / "bulk_pair_s.gds"
    out.parent.mkdir()

    code = cli.main(["layout", "bulk_pair_s", "-o", str(out), "--cache", str(tmp_path / "cache"),
                     "--magic", magic])

    assert code == 1
    assert list(out.parent.iterdir()) == []


def test_flavour_without_a_generator_carries_magic_message(tmp_path):
    # The kit models nfet_g5v0d16v0_base, but Magic has no generator for it.
    device = Device("nfet_g5v0d16v0_base", 5, 1)

    with pytest.raises(MagicError) as error:
        build_devices([device], tmp_path)

    assert "invalid command name" in str(error.value)
    assert not (tmp_path / f"{device.cell_name}.gds").exists()
