import re
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .errors import KitError

MODELS = Path("libs.tech/combined/continuous")
RESISTOR_MODEL = MODELS / "models_resistors.spice"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
HEAD_FACTOR = "sw_poly_head_res"
MIM_AREA = "sw_cap_mim_ca"
MIM_GROWTH = "sw_cap_mim_dw"

# The kit's parameter files by corner of the resistors and capacitors, as signoff picks them.
CORNERS = {"typical": "nom", "high": "high", "low": "low"}

# hand against simulation, in parts of the simulated figure
TOLERANCE = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parameter_file(kind, corner, kit=None):
    if corner not in CORNERS:
        raise KitError(f"unknown {kind} corner '{corner}': the kit has {', '.join(CORNERS)}")
    return (kit or tech.pdk_root()) / MODELS / f"parameters_{kind}_{CORNERS[corner]}.spice"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's model file {path} ({error.strerror})")


def corner_value(text, name, source):
    """A parameter written as {nominal+corner_factor*shift}, at corner_factor = 1 as signoff sets it."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}", text, re.MULTILINE)
    if len(found) != 1:
        raise KitError(f"{source}: {len(found)} lines give {name} as {{nominal+corner_factor*shift}}, not one")
    nominal, shift = found[0]
    return float(nominal) + float(shift)


def model_number(text, pattern, what, source):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise KitError(f"{source}: cannot read {what} from the model of {RESISTOR}")
    return found[0]


@dataclass(frozen=True)
class Resistor:
    """The xhigh_po resistor as its model's body and two heads, lengths in um.

    The body is the sheet resistance times L_eff / W_eff and each head is head / (W_eff +
    head_width), with W_eff less crowding (narrow - W) below the narrow width.
    """

    sheet: float
    head: float
    head_factor: float
    head_width: float
    length_loss: float
    width_loss: float
    crowding: float
    narrow: float

    def width(self, w):
        return w - self.width_loss - self.crowding * max(self.narrow - w, 0)

    def body(self, w, l):
        return self.sheet * (l - self.length_loss) / self.width(w)

    def end(self, w):
        return self.head_factor * self.head / (self.width(w) + self.head_width)

    def resistance(self, w, l):
        return self.body(w, l) + 2 * self.end(w)


def resistor(corner="typical", kit=None):
    """The xhigh_po resistor from the kit's resistor model and its parameters at a corner.

    The model also adds 2 sw_polycd to W_eff, a parameter of the FET corners in metres
    (5.5e-9 at ss) against widths in um, so it moves nothing and is left out.
    """
    kit = kit or tech.pdk_root()
    path = kit / RESISTOR_MODEL
    text = read(path)
    block = re.search(rf"^\.subckt\s+{RESISTOR}\s.*?^\.ends\s+{RESISTOR}\b", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise KitError(f"{path}: no subcircuit {RESISTOR}")
    model = block.group(0)
    length_loss = model_number(model, rf"\bleff\s*=\s*\{{l-({NUMBER})\}}", "leff", path)
    width_loss = model_number(model, rf"\bweff\s*=\s*\{{w-({NUMBER})\+2\*sw_polycd\}}", "weff", path)
    head, crowding, narrow, head_width = model_number(
        model, rf"\brhead0\s*=\s*\{{({NUMBER})/\(weff-({NUMBER})\*max\(({NUMBER})-w,0\)\+({NUMBER})\)\}}",
        "rhead0", path)
    body = model_number(model, rf"\brbody0\s*=\s*\{{{SHEET}\*leff/\(weff-({NUMBER})\*max\(({NUMBER})-w,0\)\)\}}",
                        "rbody0", path)
    if body != (crowding, narrow):
        raise KitError(f"{path}: the body and the heads of {RESISTOR} narrow their widths differently")
    parameters = parameter_file("res", corner, kit)
    values = read(parameters)
    return Resistor(sheet=corner_value(values, SHEET, parameters),
                    head=float(head),
                    head_factor=corner_value(values, HEAD_FACTOR, parameters),
                    head_width=float(head_width),
                    length_loss=float(length_loss),
                    width_loss=float(width_loss),
                    crowding=float(crowding),
                    narrow=float(narrow))


@dataclass(frozen=True)
class Mim:
    """The MIM unit as area capacitance, in F/um2, on a plate that grows by growth, in um,
    in W and in L. Expanded, that is an area term, a perimeter term of area * growth / 2 per
    um of edge and a corner term."""

    area: float
    growth: float

    def capacitance(self, w, l, units=1):
        area = self.area * w * l
        perimeter = self.area * self.growth / 2 * 2 * (w + l)
        corners = self.area * self.growth ** 2
        return units * (area + perimeter + corners)


def mim(corner="typical", kit=None):
    """The MIM unit from the kit's capacitor parameters at a corner (the growth given in m)."""
    path = parameter_file("cap", corner, kit)
    text = read(path)
    return Mim(area=corner_value(text, MIM_AREA, path), growth=corner_value(text, MIM_GROWTH, path) * 1e6)


def agrees(hand, simulated, tolerance=TOLERANCE):
    return abs(hand - simulated) <= tolerance * abs(simulated)
