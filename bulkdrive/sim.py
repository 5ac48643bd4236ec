import argparse
import math
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .errors import BulkdriveError, KitError, SimError

NGSPICE = "ngspice"
DECK = "deck.spice"
LOG = "ngspice.log"
OP_DUMP = "op.txt"
LIB_FILE = "libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# An optran step of 0 turns off ngspice's search for an operating point by a transient. That
# search ends at a simulated time, not at a count, and after ngspice's own stepping it reports
# success at 1e12 V on a circuit that has no DC solution (tests/cases/saturating_sink.spice).
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\noptran 1 0 0 0 1 0\n"

# count bounds of every run
# ngspice raises an iteration limit below 100 to 100, so no limit here is set lower.
LEAST_ITERATION_LIMIT = 100
# With ngspice 45 the project's decks reach their operating points in 8 to 46 iterations, but
# the study's pmos_output design needs 145 at sf_m20, and at ss_m20 it reaches its point only
# by gmin stepping. The ibulk bench's DC sweep needs about 12 a point, the device sweeps about 4.
OP_ITERATIONS = 2000
STEP_ITERATIONS = 500
TIME_POINT_ITERATIONS = 100
# Step counts of 2 and up select ngspice's fixed stepping. A count of 1 selects its adaptive
# stepping, which shrinks its steps with no count to end it. Gmin stepping starts at gmin
# times 10 to the power of the count, so 20 steps start the ibulk bench (gmin 1e-18 S) at 100 S.
GMIN_STEPS = 20
SOURCE_STEPS = 20
# The slew bench writes 4,121 time points at tt. ngspice's `stop after` counts the points of
# every analysis, so this is also the longest AC, DC or noise sweep a deck may run.
POINTS = 100_000

BOUND_OPTIONS = ("itl1", "itl2", "itl3", "itl4", "itl5", "itl6", "gminsteps", "srcsteps")
SETTING_COMMANDS = (".option", ".options", ".opt", "option", "options", "set", "unset")
# optran would turn the transient search back on, the breakpoint commands would move or
# drop the point bound, and source would load a circuit without the bounds. A control-language
# loop ends only on a condition of its own.
REFUSED_COMMANDS = ("optran", "stop", "resume", "delete", "source", "while", "dowhile", "goto")

# Lines by which ngspice reports a failed load, a failed analysis or a failed measure while
# still exiting with 0.
ERROR_LINE = re.compile(
    r"^\s*(error\b|error:|warning from checkvalid|.*\bfailed!\s*$|.*simulation interrupted|"
    r".*could not find|.*not found\s*$|.*simulation\(s\) aborted|.*no simulations run|"
    r"doanalyses:|.*condition met: stop)",
    re.IGNORECASE)
ABORTED = re.compile(r"^\s*(\w+) simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)
INTERRUPTED = re.compile(r"^\s*(\w+) simulation interrupted", re.IGNORECASE | re.MULTILINE)
POINT_BOUND = re.compile(r"condition met: stop\s+after\s+\d+", re.IGNORECASE)
ITERATION_LIMIT = re.compile(r"too many iterations without convergence", re.IGNORECASE)
TIMESTEP = re.compile(r"timestep too small; time = (\S+?),", re.IGNORECASE)

QUANTITIES = ("gm", "gmbs", "gds", "id", "vgs", "vds", "vth")
MOS_PREFIX = "sky130_fd_pr__"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DUMP_LINE = re.compile(rf"^@(\S+)\[(\w+)\]\s*=\s*({NUMBER})\s*$")


def lib_line(corner):
    """The kit's .lib line for a process corner, refusing a corner the kit has no section for."""
    path = tech.pdk_root() / LIB_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's model library {path} ({error.strerror})")
    sections = re.findall(r"^\.lib\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if corner not in sections:
        raise KitError(f"unknown corner '{corner}': {path} has sections {', '.join(sections)}")
    return f".lib {path} {corner}"


def with_models(deck, corner):
    """The deck with the kit's .lib line for a corner after its title line."""
    title, _, rest = deck.partition("\n")
    return f"{title}\n{lib_line(corner)}\n{rest}"


def error_lines(output):
    return [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]


@dataclass(frozen=True)
class Bounds:
    """The counts that end a ngspice run.

    op_iterations (itl1) bounds the direct solve of an operating point, step_iterations (itl2)
    each point of a DC sweep and each gmin or source step, time_point_iterations (itl4) each
    try at a transient time point, and points the points that one analysis writes.
    """

    op_iterations: int = OP_ITERATIONS
    step_iterations: int = STEP_ITERATIONS
    gmin_steps: int = GMIN_STEPS
    source_steps: int = SOURCE_STEPS
    time_point_iterations: int = TIME_POINT_ITERATIONS
    points: int = POINTS

    def __post_init__(self):
        for name, value in vars(self).items():
            if isinstance(value, bool) or not isinstance(value, int):
                raise SimError(f"bound {name} = {value!r} is not a whole number")
        for name in ("op_iterations", "step_iterations", "time_point_iterations"):
            if getattr(self, name) < LEAST_ITERATION_LIMIT:
                raise SimError(f"bound {name} = {getattr(self, name)} is below {LEAST_ITERATION_LIMIT}, "
                               f"which ngspice raises to {LEAST_ITERATION_LIMIT}")
        for name in ("gmin_steps", "source_steps"):
            if getattr(self, name) == 1 or getattr(self, name) < 0:
                raise SimError(f"bound {name} = {getattr(self, name)}: a step count is 0 (no stepping) "
                               "or 2 and up; 1 selects ngspice's adaptive stepping, which no count ends")
        if self.points < 1:
            raise SimError(f"bound points = {self.points} is below 1")

    def options_line(self):
        return (f".options itl1={self.op_iterations} itl2={self.step_iterations} "
                f"itl4={self.time_point_iterations} gminsteps={self.gmin_steps} srcsteps={self.source_steps}")

    def control_block(self):
        # stop after N is met at an analysis's Nth point, so one more than the bound lets it write
        # the bound's number of points.
        return f".control\nstop after {self.points + 1}\n.endc"

    def op_phrase(self):
        def stepping(kind, count):
            return f"{kind} stepping ({count} steps)" if count else f"no {kind} stepping"
        return (f"the operating-point iteration limit itl1 = {self.op_iterations} with "
                f"{stepping('gmin', self.gmin_steps)} and {stepping('source', self.source_steps)} "
                f"of up to itl2 = {self.step_iterations} iterations each")


BOUNDS = Bounds()


def _command_lines(deck):
    """Each command of the deck as (line number, text, inside a .control block), with the
    netlist's continuation lines joined to the line they continue."""
    commands = []
    inside = False
    for number, raw in enumerate(deck.splitlines(), 1):
        line = raw.strip()
        word = line.split()[0].lower() if line else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif line.startswith("+") and not inside and commands:
            start, text, _ = commands[-1]
            commands[-1] = (start, f"{text} {line[1:]}", False)
        elif line:
            commands.append((number, line, inside))
    return commands


def check_deck(deck, where):
    """Refuse a deck that sets a bound itself or runs a command that would escape the bounds."""
    for number, line, inside in _command_lines(deck):
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        command = words[0]
        if command in SETTING_COMMANDS and (inside or command.startswith(".")):
            named = [key for key in (word.split("=")[0] for word in words[1:]) if key in BOUND_OPTIONS]
            if named:
                raise SimError(f"the deck for {where}: line {number} sets {named[0]} ({line!r}); sim.run sets the "
                               "count bounds of every run, so a deck sets none of its own (pass bounds= "
                               "to sim.run to change one)")
        elif inside and (command in REFUSED_COMMANDS or (command == "repeat" and len(words) == 1)):
            raise SimError(f"the deck for {where}: line {number} runs '{command}' ({line!r}), which would escape "
                           "the count bounds that sim.run sets")


def bounded(deck, bounds=BOUNDS):
    """The deck with the point bound in a .control block after its title and the other bounds in a
    .options line before its .end, so that they follow any .options of the deck or its files."""
    title, _, rest = deck.partition("\n")
    lines = [title, bounds.control_block(), *rest.rstrip("\n").split("\n")]
    end = next((index for index in range(len(lines) - 1, 0, -1)
                if re.fullmatch(r"\s*\.end\s*", lines[index], re.IGNORECASE)), None)
    if end is None:
        lines.append(bounds.options_line())
    else:
        lines.insert(end, bounds.options_line())
    return "\n".join(lines) + "\n"


def bound_reached(output, bounds=BOUNDS):
    """The bound that ended a run, in words, or None when the output names none."""
    interrupted = INTERRUPTED.search(output)
    if POINT_BOUND.search(output) or interrupted:
        analysis = interrupted.group(1).lower() if interrupted else None
        if analysis == "tran":
            return f"the largest number of transient time points ({bounds.points})"
        where = f" in the {analysis} analysis" if analysis else ""
        return f"the largest number of points of one analysis ({bounds.points}){where}"
    timestep = TIMESTEP.search(output)
    if timestep:
        return (f"the least transient time step (timestep too small at time {timestep.group(1)} s) "
                f"with the time-point iteration limit itl4 = {bounds.time_point_iterations}")
    if ITERATION_LIMIT.search(output):
        aborted = ABORTED.search(output)
        analysis = aborted.group(1).lower() if aborted else None
        if analysis == "dc":
            return (f"the DC sweep iteration limit itl2 = {bounds.step_iterations} at a sweep point and then "
                    + bounds.op_phrase())
        return bounds.op_phrase()
    return None


def run(deck, folder, ngspice=NGSPICE, bounds=BOUNDS):
    """Run a deck in batch mode in its folder, bounded by counts, and return what ngspice printed.

    Fails when the deck sets a bound of its own, when ngspice is missing, exits non-zero or
    prints a line of a failed load, analysis or measure, and names the bound a run reached.
    Output files the deck writes land in the folder.
    """
    folder = Path(folder)
    path = folder / DECK
    check_deck(deck, path)
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(bounded(deck, bounds))
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run([ngspice, "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SimError(f"ngspice not found: '{ngspice}' is not on PATH")
    except PermissionError:
        raise SimError(f"ngspice '{ngspice}' cannot be run (permission denied)")
    output = result.stdout
    (folder / LOG).write_text(output)
    errors = error_lines(output)
    if result.returncode != 0 or errors:
        shown = errors or output.strip().splitlines()[-5:]
        lines = " | ".join(shown[:10]) + (f" | ... {len(shown) - 10} more" if len(shown) > 10 else "")
        reached = bound_reached(output, bounds)
        if reached:
            raise SimError(f"ngspice reached {reached} on {path}: {lines}")
        raise SimError(f"ngspice exited with {result.returncode} on {path}: {lines}")
    return output


# finding the MOS devices of a deck

def _logical_lines(deck):
    lines = []
    for raw in deck.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


def _instance_parts(line):
    """Name, and the subcircuit name of an X line (the last token that is not a parameter)."""
    line = re.sub(r"\{[^}]*\}|'[^']*'", "0", line)
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = [t for t in line.split() if "=" not in t and t.lower() != "params:"]
    return tokens[0].lower(), tokens[-1].lower()


def mos_devices(deck):
    """The MOS devices of a deck as (instance path, ngspice device name), in deck order.

    Finds the kit's MOS subcircuits (sky130_fd_pr__*fet*) and plain M lines, also inside the
    deck's own subcircuits as instantiated from the top level (named like `x1.xm1`).
    """
    subckts = {}
    top = []
    current = None
    for line in _logical_lines(deck):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            subckts[current] = []
        elif word == ".ends":
            current = None
        elif word == ".control":
            current = "#control"
        elif word == ".endc":
            current = None
        elif current == "#control":
            continue
        elif current is not None:
            subckts[current].append(line)
        else:
            top.append(line)

    found = []

    def walk(lines, path, depth):
        if depth > 50:
            raise SimError(f"subcircuits nest more than 50 deep at {'.'.join(path)}")
        for line in lines:
            first = line[0].lower()
            if first == "m":
                name = line.split()[0].lower()
                full = "m." + ".".join(path + [name]) if path else name
                found.append((".".join(path + [name]), full))
            elif first == "x":
                name, subckt = _instance_parts(line)
                if subckt.startswith(MOS_PREFIX) and "fet" in subckt:
                    instance = ".".join(path + [name])
                    found.append((instance, f"m.{instance}.m{subckt}"))
                elif subckt in subckts:
                    walk(subckts[subckt], path + [name], depth + 1)

    walk(top, [], 0)
    return found


def dump_lines(devices, dump=OP_DUMP):
    """Control lines that print the MOS quantities of an operating point to dump."""
    # print, not show: show cuts device names to 21 characters
    if not devices:
        raise SimError("the deck has no MOS device to dump")
    lines = []
    redirect = ">"
    for _, name in devices:
        vectors = " ".join(f"@{name}[{q}]" for q in QUANTITIES)
        lines.append(f"print {vectors} {redirect} {dump}")
        redirect = ">>"
    return lines


def add_op_dump(deck, dump=OP_DUMP, devices=None):
    """The deck with a .control block that runs .op and prints the MOS quantities to dump.

    devices: (instance, ngspice name) pairs; by default every MOS device of the deck.
    """
    if re.search(r"^\s*\.control\b", deck, re.MULTILINE | re.IGNORECASE):
        raise SimError("the deck has its own .control block; give add_op_dump a deck without one")
    devices = mos_devices(deck) if devices is None else devices
    lines = [".control", "set numdgt=7", "op", *dump_lines(devices, dump), ".endc"]
    block = "\n".join(lines) + "\n"
    match = re.search(r"^\s*\.end\s*$", deck, re.MULTILINE | re.IGNORECASE)
    if match:
        return deck[:match.start()] + block + deck[match.start():]
    return deck.rstrip("\n") + "\n" + block + ".end\n"


# reading the dump

@dataclass(frozen=True)
class OpPoint:
    """A MOS device's operating point. Currents in A, conductances in S, voltages in V.

    Values are as BSIM4 reports them, in the device's own polarity, so a conducting pfet has
    positive id, vgs, vds and vth as an nfet does.
    """

    name: str       # the instance name the deck gave, e.g. xm1 or x1.xm1
    full: str       # the ngspice device name, e.g. m.xm1.msky130_fd_pr__nfet_01v8
    gm: float
    gmbs: float
    gds: float
    id: float
    vgs: float
    vds: float
    vth: float

    @property
    def gmb(self):
        return self.gmbs

    @property
    def flavour(self):
        tail = self.full.rsplit(".", 1)[-1]
        return tail[1:] if tail.startswith("m" + MOS_PREFIX) else None


def instance_name(full):
    """xm1 for m.xm1.msky130_fd_pr__nfet_01v8; a plain M device keeps its name."""
    parts = full.split(".")
    if len(parts) >= 3 and parts[0] == "m" and parts[-1].startswith("m" + MOS_PREFIX):
        return ".".join(parts[1:-1])
    if len(parts) >= 2 and parts[0] == "m":
        return ".".join(parts[1:])
    return full


class OpDump:
    """The operating points of a dump, by instance name (or full ngspice name)."""

    def __init__(self, points, source="op dump"):
        self.points = dict(points)
        self.source = source
        self._full = {point.full: point for point in self.points.values()}

    def __getitem__(self, name):
        key = name.lower()
        if key in self.points:
            return self.points[key]
        if key in self._full:
            return self._full[key]
        raise SimError(f"no device '{name}' in {self.source}; it has {', '.join(self.points) or 'none'}")

    def __contains__(self, name):
        return name.lower() in self.points or name.lower() in self._full

    def __iter__(self):
        return iter(self.points.values())

    def __len__(self):
        return len(self.points)

    def names(self):
        return list(self.points)


def parse_op(text, source="op dump"):
    """Read a dump of `print @dev[q] = value` lines; lines starting with # are comments."""
    values = {}
    where = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            continue
        match = DUMP_LINE.match(line)
        if not match:
            raise SimError(f"{source}:{number}: cannot read line {line!r}")
        full, quantity, value = match.group(1).lower(), match.group(2).lower(), float(match.group(3))
        if quantity not in QUANTITIES:
            raise SimError(f"{source}:{number}: unknown quantity '{quantity}' in line {line!r}")
        if not math.isfinite(value):
            raise SimError(f"{source}:{number}: value is not finite in line {line!r}")
        device = values.setdefault(full, {})
        if quantity in device:
            raise SimError(f"{source}:{number}: {full}[{quantity}] given twice, first on line "
                           f"{where[full, quantity]}")
        device[quantity] = value
        where[full, quantity] = number
    if not values:
        raise SimError(f"{source}: holds no device")
    points = {}
    for full, quantities in values.items():
        missing = [q for q in QUANTITIES if q not in quantities]
        if missing:
            raise SimError(f"{source}: device {full} lacks {', '.join(missing)}")
        name = instance_name(full)
        if name in points:
            raise SimError(f"{source}: devices {points[name].full} and {full} both read as '{name}'")
        points[name] = OpPoint(name, full, *(quantities[q] for q in QUANTITIES))
    return OpDump(points, source)


def read_op(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimError(f"cannot read op dump {path} ({error.strerror})")
    return parse_op(text, str(path))


def run_op(deck, folder, corner=None, ngspice=NGSPICE):
    """Run .op on a deck (adding the corner's .lib line if corner is given) and read the dump."""
    if corner is not None:
        deck = with_models(deck, corner)
    folder = Path(folder)
    dump = folder / OP_DUMP
    if dump.exists():
        dump.unlink()
    run(add_op_dump(deck), folder, ngspice)
    if not dump.exists():
        raise SimError(f"ngspice wrote no op dump {dump}")
    return read_op(dump)


def _extreme(op, quantity, pick, magnitude):
    if quantity not in QUANTITIES:
        raise SimError(f"unknown quantity '{quantity}'; the dump has {', '.join(QUANTITIES)}")
    points = list(op)
    if not points:
        raise SimError(f"{op.source} holds no device")
    key = (lambda p: abs(getattr(p, quantity))) if magnitude else (lambda p: getattr(p, quantity))
    return pick(points, key=key)


def largest(op, quantity, magnitude=False):
    """The device with the largest value (or magnitude) of a quantity; the first on a tie."""
    return _extreme(op, quantity, max, magnitude)


def smallest(op, quantity, magnitude=False):
    """The device with the smallest value (or magnitude) of a quantity; the first on a tie."""
    return _extreme(op, quantity, min, magnitude)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.sim",
                                     description="dump the MOS operating point of a deck with ngspice")
    parser.add_argument("deck", help="a deck without .lib line and without .control block")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("-o", "--output", required=True, help="where to write the dump")
    parser.add_argument("--run", default="build/sim/op", help="run folder")
    args = parser.parse_args(argv)
    command = "python -m bulkdrive.sim " + " ".join(shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))
    try:
        deck = Path(args.deck).read_text()
        run_op(deck, args.run, args.corner)
        dump = (Path(args.run) / OP_DUMP).read_text()
        Path(args.output).write_text(f"# made by `{command}` (ngspice -b on the deck with the "
                                     f"{args.corner} .lib line and bulkdrive.sim.add_op_dump)\n" + dump)
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.sim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
