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

# xschem keeps only the last of several --tcl options, so both settings go in one.  Without
# top_is_subckt it comments out the .subckt line.
TCL = "set top_is_subckt 1; set undo_type memory"

UNNAMED_NET = re.compile(r"^net\d+$", re.IGNORECASE)
MISSING_SYMBOL = re.compile(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", re.MULTILINE)
TOKEN = re.compile(r"""(?:[^\s'"{]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")


@dataclass(frozen=True)
class Block:
    name: str
    schematic: Path
    ports: tuple


BLOCKS = {block.name: block for block in (
    Block("ota", Path("blocks/ota/ota.sch"), ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")),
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

    # xschem names a pin that no label or wire reaches net1, net2 and so on.
    loose = [f"{instance.name} pin {position}" for instance in subckt.instances
             for position, net in enumerate(instance.nets, 1) if UNNAMED_NET.match(net)]
    if loose:
        raise SchematicError(f"unconnected pins in {block.name}: {', '.join(loose)}")

    instances = top.instances + [instance for each in subckts.values() for instance in each.instances]
    problems = multiplier_problems(instances)
    if problems:
        raise SchematicError(" | ".join(problems))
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
