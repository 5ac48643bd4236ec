import functools
import math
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
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "capm": (89, 44),
    "urpm": (79, 20),
    "poly.res": (66, 13),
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
    "via2.1a": 0.2,        # via2 size
    "via2.2": 0.2,         # via2 spacing
    "via2.4": 0.04,        # met2 enclosure of via2
    "via2.4a": 0.085,      # met2 enclosure of via2 on two adjacent edges
    "m3.1": 0.3,           # met3 width
    "m3.2": 0.3,           # met3 spacing
    "m3.4": 0.065,         # met3 enclosure of via2
    "via3.1": 0.2,         # via3 size
    "via3.2": 0.2,         # via3 spacing
    "via3.4": 0.06,        # met3 enclosure of via3
    "via3.5": 0.09,        # met3 enclosure of via3 on two adjacent edges
    "m4.1": 0.3,           # met4 width
    "m4.2": 0.3,           # met4 spacing
    "m4.3": 0.065,         # met4 enclosure of via3
    "capm.1": 1.0,         # capm width
    "capm.2a": 0.84,       # capm spacing
    "capm.3": 0.14,        # met3 enclosure of capm
    "capm.8": 0.14,        # capm spacing to via2
    "capm.11": 1.34,       # capm spacing to unrelated met3, as Magic's deck checks it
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


# Passives are drawn by the kit's Magic generators, which exist for fixed widths of the
# resistor alone, so their sizes are checked against each generator's own defaults.
MAGIC_TCL = "libs.tech/magic/{kit}.tcl"


def _braced_words(text):
    """Words of a Tcl list, a braced group being one word."""
    words, depth, current = [], 0, ""
    for char in text:
        if char == "{":
            if depth:
                current += char
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise KitError(f"unbalanced braces in the Tcl list {text!r}")
            if depth:
                current += char
            else:
                words.append(current)
                current = ""
        elif char.isspace() and not depth:
            if current:
                words.append(current)
                current = ""
        elif char != "\\" or depth:
            current += char
    if depth:
        raise KitError(f"unbalanced braces in the Tcl list {text!r}")
    if current:
        words.append(current)
    return words


@functools.lru_cache(maxsize=None)
def _read_defaults(tcl_file):
    text = Path(tcl_file).read_text()
    found = {}
    for match in re.finditer(r"proc sky130::(\w+)_defaults \{\} \{\s*return \{(.*?)\}\s*\}", text, re.S):
        words = _braced_words(match.group(2))
        if len(words) % 2:
            raise KitError(f"{tcl_file}: the defaults of {match.group(1)} are not pairs of key and value")
        found[match.group(1)] = dict(zip(words[0::2], words[1::2]))
    if not found:
        raise KitError(f"{tcl_file}: no device generator defaults found")
    return found


def _generators(tcl_file=None):
    """Every generator's defaults in the kit's Magic file, or in tcl_file if given."""
    path = Path(tcl_file) if tcl_file else pdk_root() / MAGIC_TCL.format(kit=pdk_root().name)
    if not path.is_file():
        raise KitError(f"Magic's device file not found: {path}")
    return _read_defaults(str(path))


def generator_defaults(generator, tcl_file=None):
    """The defaults of one of the kit's Magic generators, as its _defaults procedure returns them."""
    name = full_name(generator)
    table = _generators(tcl_file)
    if name not in table:
        raise DeviceError(f"unknown device '{generator}': the kit has no Magic generator of that name")
    return table[name]


def resistor_generator(flavour, w, tcl_file=None):
    """The generator that draws a resistor of the netlist's name at width w, such as
    sky130_fd_pr__res_xhigh_po_0p35 for sky130_fd_pr__res_xhigh_po at W = 0.35."""
    name = full_name(flavour)
    table = _generators(tcl_file)
    widths = {}
    for generator, values in table.items():
        match = re.fullmatch(re.escape(name) + r"_(\d+)p(\d+)", generator)
        if match and values.get("class") == "resistor":
            widths[float(f"{match.group(1)}.{match.group(2)}")] = generator
    if not widths:
        raise DeviceError(f"unknown device '{flavour}': the kit has no resistor generator of that name")
    for width, generator in widths.items():
        if abs(width - w) < 1e-9:
            return generator
    listed = ", ".join(f"{width:g}" for width in sorted(widths))
    raise DeviceError(f"{flavour}: the kit draws it only at w = {listed} um, not at w = {w:g} um")


def check_passive_size(generator, w, l, tcl_file=None):
    """Refuse a passive's size outside its generator's own range or off the grid."""
    for label, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value or value <= 0:
            raise DeviceError(f"{generator}: {label} = {value!r} must be a positive number")
        if not on_grid(value):
            raise DeviceError(f"{generator}: {label} = {value:g} um is off the {GRID} um grid")
    defaults = generator_defaults(generator, tcl_file)
    for label, value in (("w", w), ("l", l)):
        bounds = {}
        for side in ("min", "max"):
            text = defaults.get(label + side)
            if text is None:
                continue
            try:
                bounds[side] = float(text)
            except ValueError:
                raise KitError(f"{generator}: unreadable {label}{side} = {text!r} in the kit's defaults")
        if "min" not in bounds:
            raise KitError(f"{generator}: the kit's defaults give no {label}min")
        low = bounds["min"]
        high = bounds.get("max", math.inf)
        if not low - 1e-9 <= value <= high + 1e-9:
            span = f"from {low:g} to {high:g} um" if high < math.inf else f"from {low:g} um up"
            raise DeviceError(f"{generator}: {label} = {value:g} um is outside the kit's range, {span}")
