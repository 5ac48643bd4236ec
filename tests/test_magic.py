import os
import subprocess

import klayout.db as db
import pytest

from bulkdrive import cli, tech
from bulkdrive.errors import CacheError, DeviceError, KitError, MagicError
from bulkdrive.magic import Device, Passive, build_devices, cache_key, cache_paths, magic_version, tcl_script
from bulkdrive.primitives import CELLS

MISSING_MAGIC = "/nonexistent/magic"
VERSION = "8.3.629"


def small_device():
    return Device("pfet_01v8_lvt", 1, 0.5)


def fake_magic(folder, text, code, version=VERSION):
    """A Magic that answers --version and otherwise prints text and exits with code."""
    path = folder / f"fake_magic_{code}_{version}"
    path.write_text(f"#!/bin/sh\nif [ \"$1\" = --version ]; then echo '{version}'; exit 0; fi\n"
                    f"echo '{text}'\nexit {code}\n")
    path.chmod(0o755)
    return str(path)


def stdin_magic(folder):
    """A Magic that reads its stdin to the end only when that stdin is closed, and says which."""
    path = folder / "stdin_magic"
    path.write_text("#!/bin/sh\n"
                    "stdin=$(readlink /proc/self/fd/0)\n"
                    'if [ "$stdin" != /dev/null ]; then echo "stdin is $stdin"; exit 4; fi\n'
                    "cat > /dev/null\n"
                    f'if [ "$1" = --version ]; then echo {VERSION}; exit 0; fi\n'
                    "echo 'read a closed stdin to its end'\n"
                    "exit 3\n")
    path.chmod(0o755)
    return str(path)


def no_drawing_magic(folder):
    return fake_magic(folder, "this Magic draws nothing", 9)


def cached_path(folder, device):
    return cache_paths([device], folder, no_drawing_magic(folder))[device]


def fake_kit(root):
    kit = root / "sky130A"
    for name in tech.KIT_FILES:
        path = kit / name.format(kit="sky130A")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{name}, first release\n")
    return kit


def write_device_gds(path, cell_name, layers=("diff", "poly")):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for name in layers:
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))


def test_device_key_depends_on_size():
    one = Device("pfet_01v8_lvt", 1, 0.5)
    same = Device("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.5)
    wider = Device("pfet_01v8_lvt", 2, 0.5)
    longer = Device("pfet_01v8_lvt", 1, 1)

    assert one.key == same.key
    assert len({one.key, wider.key, longer.key}) == 3


def test_cache_key_is_the_same_for_the_same_inputs():
    one = cache_key(small_device(), "kit-a", "8.3.629")
    again = cache_key(Device("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.5), "kit-a", "8.3.629")

    assert one == again


def test_cache_key_changes_with_kit_or_magic():
    device = small_device()
    keys = {
        cache_key(device, "kit-a", "8.3.629"),
        cache_key(device, "kit-b", "8.3.629"),
        cache_key(device, "kit-a", "8.3.630"),
    }

    assert len(keys) == 3


def test_kit_version_changes_when_a_generator_file_changes(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    first = tech.kit_version()

    assert tech.kit_version() == first

    (kit / "libs.tech/magic/sky130A.tcl").write_text("a newer device generator\n")

    assert tech.kit_version() != first


def test_kit_without_its_release_record_fails(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path)
    (kit / ".config/nodeinfo.json").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")

    with pytest.raises(KitError) as error:
        tech.kit_version()

    assert "nodeinfo.json" in str(error.value)


def test_magic_version_is_read(tmp_path):
    assert magic_version(fake_magic(tmp_path, "", 0, version="8.3.700")) == "8.3.700"


def test_garbled_magic_version_fails(tmp_path):
    with pytest.raises(MagicError) as error:
        magic_version(fake_magic(tmp_path, "", 0, version="Magic, some version"))

    assert "Magic, some version" in str(error.value)


def test_missing_magic_version_fails_with_its_name():
    with pytest.raises(MagicError) as error:
        magic_version(MISSING_MAGIC)

    assert MISSING_MAGIC in str(error.value)


def test_newer_magic_does_not_reuse_the_cache(tmp_path):
    device = small_device()
    build_devices([device], tmp_path)
    newer = fake_magic(tmp_path, "newer magic asked to draw", 4, version="9.0.0")

    with pytest.raises(MagicError) as error:
        build_devices([device], tmp_path, magic=newer)

    assert "newer magic asked to draw" in str(error.value)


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

    assert paths[device] == cache_paths([device], tmp_path)[device]
    assert paths[device].is_file()
    assert list((tmp_path / "runs").iterdir()) == []

    # A Magic of the same version that refuses to draw proves that the second call reads the cache only.
    again = build_devices([device], tmp_path, magic=no_drawing_magic(tmp_path))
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
    path = cached_path(tmp_path, device)
    path.write_bytes(b"")

    with pytest.raises(CacheError) as error:
        build_devices([device], tmp_path, magic=no_drawing_magic(tmp_path))

    assert str(path) in str(error.value)


def test_garbled_cached_gds_fails(tmp_path):
    device = small_device()
    path = cached_path(tmp_path, device)
    path.write_text("not a GDS file\n")

    with pytest.raises(CacheError) as error:
        build_devices([device], tmp_path, magic=no_drawing_magic(tmp_path))

    assert str(path) in str(error.value)


def test_cached_gds_of_another_device_fails(tmp_path):
    device = small_device()
    other = Device("pfet_01v8_lvt", 2, 0.5)
    path = cached_path(tmp_path, device)
    write_device_gds(path, other.cell_name)

    with pytest.raises(CacheError) as error:
        build_devices([device], tmp_path, magic=no_drawing_magic(tmp_path))

    assert str(path) in str(error.value)
    assert other.cell_name in str(error.value)


def test_bad_cache_leaves_no_layout(tmp_path):
    cache = tmp_path / "cache"
    cache.mkdir()
    device = CELLS["bulk_pair_s"].device
    cached_path(cache, device).write_text("not a GDS file\n")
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
    assert not cache_paths([device], tmp_path)[device].exists()


def test_magic_runs_with_a_closed_stdin_and_no_time_limit(tmp_path, monkeypatch):
    calls = []
    real_run = subprocess.run

    def recording_run(command, **options):
        calls.append(options)
        return real_run(command, **options)

    monkeypatch.setattr(subprocess, "run", recording_run)
    magic = stdin_magic(tmp_path)

    # Our own stdin becomes a pipe that never ends, so a Magic that inherited it would say so.
    read_end, write_end = os.pipe()
    saved = os.dup(0)
    os.dup2(read_end, 0)
    try:
        version = magic_version(magic)
        with pytest.raises(MagicError) as error:
            build_devices([small_device()], tmp_path / "cache", magic=magic)
    finally:
        os.dup2(saved, 0)
        for descriptor in (saved, read_end, write_end):
            os.close(descriptor)

    assert version == VERSION
    assert "read a closed stdin to its end" in str(error.value)
    assert len(calls) >= 2
    assert all(options["stdin"] is subprocess.DEVNULL for options in calls)
    assert all("timeout" not in options for options in calls)


# passives

RESISTOR_LAYERS = ("poly", "poly.res", "urpm", "met1")
CAPACITOR_LAYERS = ("met3", "capm", "met4")


def resistor():
    return Passive("res_xhigh_po", 0.35, 17, (("nx", 10), ("snake", 0), ("guard", 0)))


def capacitor():
    return Passive("cap_mim_m3_1", 30, 30)


def test_passives_call_their_own_generators():
    script = tcl_script([resistor(), capacitor()])

    assert "sky130::sky130_fd_pr__res_xhigh_po_0p35 {w 0.35 l 17.0 nx 10 snake 0 guard 0}" in script
    assert "sky130::sky130_fd_pr__cap_mim_m3_1 {w 30.0 l 30.0}" in script


@pytest.mark.parametrize("make, layers", [(resistor, RESISTOR_LAYERS), (capacitor, CAPACITOR_LAYERS)])
def test_cached_passive_with_its_layers_is_taken(tmp_path, make, layers):
    device = make()
    path = cached_path(tmp_path, device)
    write_device_gds(path, device.cell_name, layers)

    assert build_devices([device], tmp_path, magic=no_drawing_magic(tmp_path))[device] == path


@pytest.mark.parametrize("make, layers, wrong", [
    (resistor, RESISTOR_LAYERS + ("diff",), "holds diff"),
    (resistor, RESISTOR_LAYERS[1:], "holds no poly"),
    (capacitor, CAPACITOR_LAYERS + ("poly",), "holds poly"),
    (capacitor, ("met3", "met4"), "holds no capm"),
    (capacitor, ("diff", "poly"), "holds no met3"),
])
def test_cached_passive_with_wrong_layers_fails(tmp_path, make, layers, wrong):
    device = make()
    path = cached_path(tmp_path, device)
    write_device_gds(path, device.cell_name, layers)

    with pytest.raises(CacheError) as error:
        build_devices([device], tmp_path, magic=no_drawing_magic(tmp_path))

    assert wrong in str(error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("arguments, message", [
    (("res_xhigh_po", 0.4, 17), "only at w = 0.35"),
    (("cap_mim_m3_1", 30.005, 30), "from 2 to 30 um"),
    (("nokit", 1, 1), "nokit"),
    (("res_nokit", 0.35, 1), "nokit"),
    (("res_xhigh_po", 0.35, 17, (("m", 2),)), "not as an option"),
])
def test_bad_passive_is_refused_with_its_reason(arguments, message):
    with pytest.raises(DeviceError) as error:
        Passive(*arguments)

    assert message in str(error.value)


def test_passive_key_depends_on_size_and_options():
    assert resistor().key != Passive("res_xhigh_po", 0.35, 17, (("nx", 5), ("snake", 0), ("guard", 0))).key
    assert capacitor().key != Passive("cap_mim_m3_1", 15, 15).key


def test_passives_are_drawn_by_magic(tmp_path):
    paths = build_devices([resistor(), capacitor()], tmp_path)

    for device, path in paths.items():
        layout = db.Layout()
        layout.read(str(path))
        assert layout.top_cell().name == device.cell_name
