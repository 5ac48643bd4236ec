import functools
import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import DeviceError, KitError

GRID = 0.005
PREFIX = "sky130_fd_pr__"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
}

# Rule values in um, keyed by the rule names of the sky130 design rule manual.
RULES = {
    "nwell.1": 0.84,       # n-well width
    "nwell.2a": 1.27,      # n-well spacing
    "difftap.1": 0.15,     # tap width
    "difftap.3": 0.27,     # diffusion and tap spacing
    "difftap.10": 0.18,    # n-well enclosure of n+ tap
    "difftap.11": 0.13,    # p+ tap to n-well spacing
    "psd.5b": 0.125,       # psdm enclosure of p+ tap
    "psd.2": 0.38,         # psdm width
    "nsd.5b": 0.125,       # nsdm enclosure of n+ tap
    "licon.1": 0.17,       # contact size
    "licon.2": 0.17,       # contact spacing
    "licon.7": 0.12,       # tap enclosure of contact
    "li.1": 0.17,          # li width
    "li.3": 0.17,          # li spacing
    "li.5": 0.08,          # li enclosure of contact on two adjacent edges
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.1": 0.14,          # met1 width
    "m1.2": 0.14,          # met1 spacing
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon on two adjacent edges
    "via.1a": 0.15,        # via1 size
    "via.2": 0.17,         # via1 spacing
    "via.4a": 0.055,       # met1 enclosure of via1
    "via.5a": 0.085,       # met1 enclosure of via1 on two adjacent edges
    "m2.1": 0.14,          # met2 width
    "m2.2": 0.14,          # met2 spacing
    "m2.4": 0.055,         # met2 enclosure of via1
    "m2.5": 0.085,         # met2 enclosure of via1 on two adjacent edges
}

MODEL_FILE = "libs.tech/combined/continuous/models_fet.spice"

# The kit's release record and the Magic files that hold its device generators.
KIT_FILES = (".config/nodeinfo.json", "libs.tech/magic/{kit}.tcl", "libs.tech/magic/{kit}.tech")


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    if not root.is_dir():
        raise KitError(f"kit not found at {root} (set PDK_ROOT and PDK)")
    return root


def kit_version():
    """A digest of the kit's release record and device generators, which changes with the kit."""
    root = pdk_root()
    digest = hashlib.sha256()
    for pattern in KIT_FILES:
        name = pattern.format(kit=root.name)
        path = root / name
        try:
            data = path.read_bytes()
        except OSError as error:
            raise KitError(f"cannot read {path}, which names the kit's version ({error.strerror})")
        digest.update(name.encode() + b"\0" + data + b"\0")
    return digest.hexdigest()[:16]


def full_name(flavour):
    return flavour if flavour.startswith(PREFIX) else PREFIX + flavour


@dataclass(frozen=True)
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w, l):
        # ngspice takes a bin from its lower bound up to, not including, its upper bound
        eps = 1e-9
        return (self.lmin - eps <= l < self.lmax - eps
                and self.wmin - eps <= w < self.wmax - eps)


@functools.lru_cache(maxsize=None)
def _read_bins(model_file):
    text = Path(model_file).read_text()
    text = re.sub(r"\n\+", " ", text)
    model_of = {}
    bins = {}
    subckt = None
    for line in text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            subckt = match.group(1)
            continue
        if line.lower().startswith(".ends"):
            subckt = None
            continue
        match = re.match(r"M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", line)
        if match and subckt:
            model_of.setdefault(subckt, match.group(1))
            continue
        match = re.match(r"\.model\s+(\S+?)(?:\.\d+)?\s+[np]mos\b", line, re.I)
        if match:
            values = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            present = [k for k in ("lmin", "lmax", "wmin", "wmax") if k in values]
            if present and len(present) < 4:
                raise KitError(f"{model_file}: model {match.group(1)} gives only {', '.join(present)} of its bin")
            if present:
                try:
                    bounds = [float(values[k]) * 1e6 for k in ("lmin", "lmax", "wmin", "wmax")]
                except ValueError:
                    raise KitError(f"{model_file}: unreadable bin bounds in model {match.group(1)}")
                bins.setdefault(match.group(1), []).append(Bin(*bounds))
    if not model_of:
        raise KitError(f"{model_file}: no MOS subcircuit found")
    return {name: tuple(bins.get(model, ())) for name, model in model_of.items()}


def model_bins(flavour, model_file=None):
    """Bins of a MOS flavour, L and W per finger in um, as the kit's model file gives them."""
    name = full_name(flavour)
    path = Path(model_file) if model_file else pdk_root() / MODEL_FILE
    if not path.is_file():
        raise KitError(f"model file not found: {path}")
    table = _read_bins(str(path))
    if name not in table:
        raise DeviceError(f"unknown device '{flavour}': the kit has no MOS flavour of that name")
    if not table[name]:
        raise DeviceError(f"device '{flavour}' has no binned model in {path}")
    return table[name]


def check_size(flavour, w, l, nf=1):
    """Refuse a size that no model bin holds; w is the total width, binned per finger."""
    for label, value in (("w", w), ("l", l), ("nf", nf)):
        if not isinstance(value, (int, float)) or value != value or value <= 0:
            raise DeviceError(f"{flavour}: {label} = {value!r} must be a positive number")
    if int(nf) != nf:
        raise DeviceError(f"{flavour}: nf = {nf} must be a whole number of fingers")
    finger = w / nf
    for label, value in (("w per finger", finger), ("l", l)):
        if not on_grid(value):
            raise DeviceError(f"{flavour}: {label} = {value:g} um is off the {GRID} um grid")
    bins = model_bins(flavour)
    if any(b.holds(finger, l) for b in bins):
        return
    lmin = min(b.lmin for b in bins)
    lmax = max(b.lmax for b in bins)
    wmin = min(b.wmin for b in bins)
    wmax = max(b.wmax for b in bins)
    raise DeviceError(
        f"{flavour}: no model bin holds w per finger {finger:g} um and l {l:g} um; "
        f"the kit models l from {lmin:g} to below {lmax:g} um and w per finger from "
        f"{wmin:g} to below {wmax:g} um")
