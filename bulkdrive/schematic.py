import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import tech
from .errors import BulkdriveError, KitError, SchematicError
from .netlist import write_atomic

XSCHEM = "xschem"
XSCHEMRC = "libs.tech/xschem/xschemrc"
ROOT = Path(__file__).resolve().parent.parent
SHOWN_LINES = 10
KIT_PREFIX = "sky130_fd_pr__"
KIT_MULTIPLIERS = ("m", "mult", "mf")
OWN_MULTIPLIERS = ("m", "mult")

# xschem keeps only the last of several --tcl options, so all settings go in one.  Without
# top_is_subckt it comments out the .subckt line. A device drawn as M7a[10:0] is written as
# the units XM7a_10_ to XM7a_0_, because ngspice cannot address a device whose name holds a
# bracket.
TCL = "set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}"

# A pin that no label reaches becomes net1, or net1_5_ on the unit 5 of a device of units.
UNNAMED_NET = re.compile(r"^net\d+(_\d+_)?$", re.IGNORECASE)
MISSING_SYMBOL = re.compile(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", re.MULTILINE)
TOKEN = re.compile(r"""(?:[^\s'"{]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")
UNIT_NAME = re.compile(r"^(.+)_(\d+)_$")


@dataclass(frozen=True)
class UnitSize:
    """The one finger, drawn as a device of its own, of which a device is made."""

    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Block:
    name: str
    schematic: Path
    ports: tuple
    units: dict = field(default_factory=dict)


PFET = f"{KIT_PREFIX}pfet_01v8_lvt"
NFET = f"{KIT_PREFIX}nfet_01v8_lvt"

# Every MOS device of the OTA as the units its layout draws: the bias array, the input pair's
# fingers, the mirrors' lower and upper rows, the load and the output device.
OTA_UNITS = {
    **dict.fromkeys(("Mb", "M0", "M01", "M02", "M13"), UnitSize(PFET, 9, 2)),
    **dict.fromkeys(("M1", "M2"), UnitSize(PFET, 5, 1)),
    **dict.fromkeys(("M3", "M4", "M5", "M6"), UnitSize(NFET, 11, 1)),
    **dict.fromkeys(("M7a", "M7b", "M8a", "M8b"), UnitSize(NFET, 2, 2)),
    **dict.fromkeys(("M9", "M10"), UnitSize(PFET, 9, 1)),
    **dict.fromkeys(("M11", "M12"), UnitSize(PFET, 9, 2)),
    "M14": UnitSize(NFET, 7, 1),
}

BLOCKS = {block.name: block for block in (
    Block("ota", Path("blocks/ota/ota.sch"), ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS"), OTA_UNITS),
)}


@dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: dict


@dataclass
class Subckt:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)


def find_block(name):
    if name not in BLOCKS:
        raise SchematicError(f"unknown block '{name}'; the blocks are {', '.join(sorted(BLOCKS))}")
    return BLOCKS[name]


# reading a netlist

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SchematicError(f"cannot read '{stripped}': a continuation with no line before it")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


def read_instance(line):
    """An X line as its name, nets, subcircuit and parameters (keys in lower case)."""
    tokens = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
    positional = []
    parameters = {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
        elif parameters:
            raise SchematicError(f"cannot read '{line}': '{token}' follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise SchematicError(f"cannot read '{line}': an instance needs a name and a subcircuit")
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], parameters)


def read_netlist(text):
    """The top-level instances and the subcircuits (by name in lower case) of a netlist."""
    top = Subckt("", ())
    subckts = {}
    current = top
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SchematicError(f"cannot read '{line}': a .subckt line needs a name")
            ports = tuple(word for word in words[2:] if "=" not in word and word.lower() != "params:")
            current = Subckt(words[1], ports)
            subckts[words[1].lower()] = current
        elif keyword == ".ends":
            current = top
        elif keyword.startswith("x"):
            current.instances.append(read_instance(line))
    return top, subckts


# checks

def parameter_number(value):
    """A parameter's value as a number, quotes and braces dropped; ValueError if it is none."""
    return float(value.strip("'\"{}"))


def is_one(value):
    try:
        return parameter_number(value) == 1
    except ValueError:
        return False


def port_problems(ports, expected):
    problems = []
    missing = [port for port in expected if port not in ports]
    extra = [port for port in ports if port not in expected]
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if missing:
        problems.append("missing " + ", ".join(missing))
    if extra:
        problems.append("extra " + ", ".join(extra))
    if repeated:
        problems.append("repeated " + ", ".join(repeated))
    common = [port for port in dict.fromkeys(ports) if port in expected]
    if common != [port for port in expected if port in ports]:
        problems.append("in the wrong order")
    return problems


def multiplier_problems(instances):
    problems = []
    for instance in instances:
        if instance.model.lower().startswith(KIT_PREFIX):
            for key in KIT_MULTIPLIERS:
                value = instance.parameters.get(key)
                if value is not None and not is_one(value):
                    problems.append(f"{instance.name} ({instance.model}) has {key}={value}, not 1; "
                                    "repeat the instance instead")
        else:
            for key in OWN_MULTIPLIERS:
                if key in instance.parameters:
                    problems.append(f"{instance.name} of our own subcircuit {instance.model} carries {key}=, "
                                    "which ngspice can drop; repeat the instance instead")
    return problems


def device_name(name):
    """The device that a unit instance belongs to: XM7a for XM7a_3_, the name as it is otherwise."""
    match = UNIT_NAME.match(name)
    return match.group(1) if match else name


def is_mos(instance):
    model = instance.model.lower()
    return model.startswith(KIT_PREFIX) and "fet" in model


def unit_counts(subckt, units):
    """The number of units of each device of units, from a subcircuit written as units.

    Every MOS instance must be one unit of its device at nf = 1, and every device of units
    must have one at least; all problems are named at once.
    """
    known = {name.lower(): name for name in units}
    counts = dict.fromkeys(units, 0)
    problems = []
    for instance in subckt.instances:
        if not is_mos(instance):
            continue
        name = device_name(instance.name)
        device = known.get(name[1:].lower() if name[:1] in "xX" else name.lower())
        if device is None:
            problems.append(f"{instance.name} is no unit of a device of {subckt.name} "
                            f"({', '.join(units)})")
            continue
        unit = units[device]
        found = []
        if instance.model.lower() != unit.model.lower():
            found.append(f"is a {instance.model}, not a {unit.model}")
        for key, value in (("nf", 1), ("w", unit.w), ("l", unit.l)):
            text = instance.parameters.get(key)
            try:
                number = None if text is None else parameter_number(text)
            except ValueError:
                number = None
            if number is None or not math.isclose(number, value, rel_tol=0, abs_tol=1e-6):
                shown = "no value" if text is None else text
                found.append(f"has {key}={shown}, not {value:g}")
        if found:
            problems.append(f"{instance.name}, a unit of {device} ({unit.w:g}/{unit.l:g} at nf=1), "
                            + " and ".join(found))
        counts[device] += 1
    missing = [device for device, count in counts.items() if count == 0]
    if missing:
        problems.append(f"{subckt.name} holds no unit of {', '.join(missing)}")
    if problems:
        raise SchematicError(f"{subckt.name} is not written as its drawn units: " + " | ".join(problems))
    return counts


def records(text):
    """The physical lines of a netlist, each line joined with the continuation lines after it."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1].append(line)
        else:
            found.append([line])
    return found


def resized(text, counts, cell="ota"):
    """The netlist with each named device of cell at a new number of units.

    Units past the count are dropped from the end of the device's lines, and new ones are
    copies of its last unit, numbered on from the highest index.
    """
    lines = records(text)
    start = [i for i, record in enumerate(lines) if record[0].split()[:2] and record[0].split()[0].lower() == ".subckt"
             and record[0].split()[1].lower() == cell.lower()]
    if len(start) != 1:
        raise SchematicError(f"the netlist holds {len(start)} subcircuits named {cell}, not one")
    end = next((i for i in range(start[0] + 1, len(lines)) if lines[i][0].split()[:1]
                and lines[i][0].split()[0].lower() == ".ends"), None)
    if end is None:
        raise SchematicError(f"the subcircuit {cell} has no .ends line")

    for device, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SchematicError(f"{device} needs a whole number of units of at least 1, not {count!r}")
        found = [i for i in range(start[0] + 1, end) if lines[i][0].split()[:1]
                 and device_name(lines[i][0].split()[0]).lower() == device.lower()]
        if not found:
            raise SchematicError(f"the subcircuit {cell} holds no unit of {device}")
        indices = []
        for i in found:
            match = UNIT_NAME.match(lines[i][0].split()[0])
            if match is None and len(found) > 1:
                raise SchematicError(f"{lines[i][0].split()[0]} is one of several lines of {device} "
                                     "without a unit index")
            indices.append(int(match.group(2)) if match else 0)
        last = lines[found[-1]]
        name = last[0].split()[0]
        base = device_name(name)
        added = []
        for index in range(max(indices) + 1, max(indices) + 1 + count - len(found)):
            added.append([f"{base}_{index}_" + last[0][len(name):], *last[1:]])
        dropped = set(found[count:])
        lines = lines[:found[-1] + 1] + added + lines[found[-1] + 1:]
        lines = [record for i, record in enumerate(lines) if i not in dropped]
        end += len(added) - len(dropped)
    return "\n".join(line for record in lines for line in record) + "\n"


def check_symbols(text):
    missing = MISSING_SYMBOL.findall(text)
    if missing:
        names = ", ".join(f"{instance} ({symbol})" for instance, symbol in missing)
        raise SchematicError(f"xschem found no symbol for {names}")


def check_netlist(text, block):
    """Refuse a netlist with a missing symbol, without the block's subcircuit and ports, or with a
    multiplier on an instance."""
    check_symbols(text)

    top, subckts = read_netlist(text)
    subckt = subckts.get(block.name.lower())
    if subckt is None:
        raise SchematicError(f"the netlist has no .subckt {block.name} line")

    problems = port_problems(subckt.ports, block.ports)
    if problems:
        raise SchematicError(f".subckt {block.name} has ports {' '.join(subckt.ports)}, expected "
                             f"{' '.join(block.ports)}: " + "; ".join(problems))

    loose = [f"{instance.name} pin {position}" for instance in subckt.instances
             for position, net in enumerate(instance.nets, 1) if UNNAMED_NET.match(net)]
    if loose:
        raise SchematicError(f"unconnected pins in {block.name}: {', '.join(loose)}")

    instances = top.instances + [instance for each in subckts.values() for instance in each.instances]
    problems = multiplier_problems(instances)
    if problems:
        raise SchematicError(" | ".join(problems))
    if block.units:
        unit_counts(subckt, block.units)
    return subckt


# running xschem

def run_xschem(schematic, name, folder, xschem=XSCHEM):
    """Netlist a schematic in a folder of its own, with a fresh HOME there.

    Returns xschem's exit code, its output, and the netlist text or None when it wrote none.
    """
    rcfile = tech.pdk_root() / XSCHEMRC
    if not rcfile.is_file():
        raise KitError(f"the kit has no xschemrc at {rcfile}")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    output = folder / "netlist"
    output.mkdir()
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", TCL,
               "-o", str(output), "-N", f"{name}.spice", str(schematic)]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                env={**os.environ, "HOME": str(home)})
    except FileNotFoundError:
        raise SchematicError(f"xschem not found: '{xschem}' is not on PATH")
    except OSError as error:
        raise SchematicError(f"xschem '{xschem}' cannot be run ({error.strerror})")
    netlist = output / f"{name}.spice"
    text = netlist.read_text() if netlist.is_file() else None
    return result.returncode, result.stdout, text


def netlist_text(block, schematic=None, xschem=XSCHEM):
    """The checked netlist of a block's schematic, or of another schematic held to the block."""
    schematic = Path(schematic) if schematic else ROOT / block.schematic
    try:
        schematic.read_bytes()
    except OSError as error:
        raise SchematicError(f"cannot read the schematic {schematic} ({error.strerror})")

    with tempfile.TemporaryDirectory(prefix="xschem-") as folder:
        code, output, text = run_xschem(schematic.resolve(), block.name, Path(folder), xschem)

    # xschem exits 10 on a missing symbol and says nothing, so the netlist names it first.
    if text is not None:
        check_symbols(text)
    if code != 0:
        lines = output.strip().splitlines()[-SHOWN_LINES:]
        shown = " | ".join(lines) if lines else "it printed nothing"
        raise SchematicError(f"xschem exited with {code} on {schematic}: {shown}")
    if text is None:
        raise SchematicError(f"xschem exited with 0 on {schematic} but wrote no netlist")
    check_netlist(text, block)

    resolved = schematic.resolve()
    source = resolved.relative_to(ROOT) if resolved.is_relative_to(ROOT) else schematic
    return f"* {block.name}, written by bulkdrive.schematic with xschem from {source}\n{text}"


def write_netlist(name, output, schematic=None, xschem=XSCHEM):
    """Write a block's checked netlist whole, or fail and leave no netlist there."""
    block = find_block(name)
    output = Path(output)
    try:
        text = netlist_text(block, schematic, xschem)
    except BulkdriveError:
        # A netlist from an earlier run would pass for this one, so a failure removes it.
        output.unlink(missing_ok=True)
        raise
    write_atomic(output, text)
