import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import draw, tech
from .errors import BulkdriveError, CacheError, DeviceError, MagicError


class Generated:
    """A device drawn by one of the kit's Magic generators, named by its flavour and parameters."""

    @property
    def key(self):
        text = json.dumps([self.flavour, sorted(self.parameters().items())])
        return hashlib.sha256(text.encode()).hexdigest()[:16]

    @property
    def cell_name(self):
        return f"dev_{self.key}"


@dataclass(frozen=True)
class Device(Generated):
    """One MOS device drawn by Magic's generator. w is the total width over nf fingers."""

    flavour: str
    w: float
    l: float
    nf: int = 1
    options: tuple = field(default=())

    def __post_init__(self):
        object.__setattr__(self, "flavour", tech.full_name(self.flavour))
        tech.check_size(self.flavour, self.w, self.l, self.nf)
        for key, value in self.options:
            if key in ("w", "l", "nf", "m"):
                raise DeviceError(f"{self.flavour}: set {key} as a size, not as an option")
            if not isinstance(value, (int, float)):
                raise DeviceError(f"{self.flavour}: option {key} = {value!r} must be a number")

    @property
    def finger_width(self):
        return tech.snap(self.w / self.nf)

    def parameters(self):
        values = {"w": self.finger_width, "l": tech.snap(self.l), "nf": int(self.nf)}
        values.update(dict(self.options))
        return values

    @property
    def description(self):
        return f"{self.flavour} w={self.w:g} l={self.l:g} nf={self.nf} ({self.cell_name})"

    @property
    def generator(self):
        return self.flavour

    kind = "transistor"
    drawn_layers = ("diff", "poly")
    absent_layers = ()


# Layers a passive's GDS must hold, and layers it must not.
PASSIVE_LAYERS = {
    "resistor": (("poly", "poly.res", "urpm", "met1"), ("diff",)),
    "capacitor": (("met3", "capm", "met4"), ("poly", "diff")),
}


@dataclass(frozen=True)
class Passive(Generated):
    """One resistor or MIM capacitor drawn by the kit's Magic generator, at the netlist's name
    and size. A resistor maps to the generator of its fixed width; nx draws nx bodies side by
    side, each of length l."""

    flavour: str
    w: float
    l: float
    options: tuple = field(default=())

    def __post_init__(self):
        object.__setattr__(self, "flavour", tech.full_name(self.flavour))
        tech.check_passive_size(self.generator, self.w, self.l)
        for key, value in self.options:
            if key in ("w", "l", "m"):
                raise DeviceError(f"{self.flavour}: set {key} as a size, not as an option")
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise DeviceError(f"{self.flavour}: option {key} = {value!r} must be a number")

    @property
    def kind(self):
        short = self.flavour[len(tech.PREFIX):]
        if short.startswith("res_"):
            return "resistor"
        if short.startswith("cap_mim"):
            return "capacitor"
        raise DeviceError(f"unknown device '{self.flavour}': not a resistor or MIM capacitor of the kit")

    @property
    def generator(self):
        if self.kind == "resistor":
            return tech.resistor_generator(self.flavour, self.w)
        return self.flavour

    @property
    def drawn_layers(self):
        return PASSIVE_LAYERS[self.kind][0]

    @property
    def absent_layers(self):
        return PASSIVE_LAYERS[self.kind][1]

    def parameters(self):
        values = {"w": tech.snap(self.w), "l": tech.snap(self.l)}
        values.update(dict(self.options))
        return values

    @property
    def description(self):
        return f"{self.flavour} w={self.w:g} l={self.l:g} ({self.cell_name})"


def _run(command, folder=None):
    # A closed stdin ends Magic at the end of its script, even one that fails before its quit.
    try:
        return subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise MagicError(f"Magic not found: '{command[0]}' is not on PATH")


def magic_version(magic="magic"):
    """Magic's own version string, as `magic --version` prints it."""
    result = _run([magic, "--version"])
    text = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", text):
        raise MagicError(f"'{magic} --version' exited with {result.returncode} and printed "
                         f"{text!r}, not a version such as 8.3.629")
    return text


def cache_key(device, kit, magic):
    """Key of a cached device GDS: the device, the kit that drew it and Magic's version."""
    text = json.dumps([device.flavour, sorted(device.parameters().items()), kit, magic])
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def cache_paths(devices, cache, magic="magic"):
    """Where each device's GDS lies in the cache for the current kit and Magic."""
    kit = tech.kit_version()
    version = magic_version(magic)
    return {device: Path(cache) / f"dev_{cache_key(device, kit, version)}.gds" for device in devices}


def tcl_script(devices):
    lines = [
        "set failed 0",
        "proc bulkdrive_device {name gencell parameters} {",
        "    if {[catch {",
        "        set generated [magic::gencell_makecell $gencell {*}$parameters]",
        "        cellname rename $generated $name",
        "        load $name",
        "        gds write $name.gds",
        "    } message]} {",
        '        puts "bulkdrive device failed: $name: $message"',
        "        set ::failed 1",
        "    }",
        "}",
    ]
    for device in devices:
        parameters = " ".join(f"{k} {v}" for k, v in device.parameters().items())
        lines.append(f"bulkdrive_device {device.cell_name} sky130::{device.generator} {{{parameters}}}")
    lines += ["if {$failed} { exit 1 }", "quit -noprompt", ""]
    return "\n".join(lines)


def check_device_gds(path, device):
    """Refuse a device GDS that is missing, unreadable, empty or of another device."""
    path = Path(path)
    try:
        layout = draw.read_gds(path)
    except BulkdriveError as error:
        raise CacheError(f"device GDS {error}; remove it so that Magic draws it again")
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [device.cell_name]:
        raise CacheError(f"device GDS {path} has top cells {tops}, expected {device.cell_name}; "
                         "remove it so that Magic draws it again")
    top = layout.top_cell()
    for name in device.drawn_layers:
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None or top.begin_shapes_rec(index).at_end():
            raise CacheError(f"device GDS {path} holds no {name}; remove it so that Magic draws it again")
    for name in device.absent_layers:
        index = layout.find_layer(*tech.LAYERS[name])
        if index is not None and not top.begin_shapes_rec(index).at_end():
            raise CacheError(f"device GDS {path} of a {device.kind} holds {name}; "
                             "remove it so that Magic draws it again")
    return path


def run_magic(script, folder, magic="magic"):
    rc_file = tech.pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    script_path = Path(folder) / "devices.tcl"
    script_path.write_text(script)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc_file), script_path.name]
    result = _run(command, folder)
    log = result.stdout
    (Path(folder) / "magic.out").write_text(log)
    messages = [line for line in log.splitlines()
                if line.startswith("bulkdrive device failed") or line.startswith("Error parsing")]
    if result.returncode != 0 or messages:
        tail = messages or log.strip().splitlines()[-5:]
        raise MagicError(f"Magic exited with {result.returncode} in {folder}: " + " | ".join(tail))
    return log


def build_devices(devices, cache, magic="magic"):
    """Return the cached GDS of each device, drawing the missing ones in one Magic run."""
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    unique = list(dict.fromkeys(devices))
    paths = cache_paths(unique, cache, magic)
    missing = [device for device in unique if not paths[device].exists()]
    if missing:
        runs = cache / "runs"
        runs.mkdir(exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="magic-", dir=runs))
        start = time.monotonic()
        run_magic(tcl_script(missing), folder, magic)
        print(f"magic: drew {len(missing)} device(s) in {time.monotonic() - start:.2f} s", file=sys.stderr)
        for device in missing:
            drawn = folder / f"{device.cell_name}.gds"
            if not drawn.exists():
                raise MagicError(f"Magic wrote no GDS for {device.cell_name} in {folder}")
            check_device_gds(drawn, device)
            os.replace(drawn, paths[device])
        shutil.rmtree(folder)
    for device in unique:
        check_device_gds(paths[device], device)
    return paths
