import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import schematic, sim, study
from .errors import BulkdriveError, StudyError

BENCH = Path("benches/primitives/cascode.sp")
CELLS = tuple(Path(f"build/netlist/cascode_{size}.spice") for size in ("s", "m", "l"))
BUILD = Path("build/cascode")
CORNER = "tt"
TEMP = 27
VDD = 0.6
SIZE = "m"
CELL = f"cascode_{SIZE}"
FIGURE = f"rout_ratio_{SIZE}"

# hand against simulation, in parts of the simulated figure
TOLERANCE = 0.05


@dataclass(frozen=True)
class Row:
    """The gm, gmb and gds of one row of a composite, summed over its units, in S."""

    gm: float
    gmb: float
    gds: float

    @property
    def ro(self):
        return 1 / self.gds


@dataclass(frozen=True)
class Point:
    """The output resistance ratio of one size, simulated and by hand.

    With the gate held, the composite's output resistance is
    ro_upper + ro_lower (1 + (gm_upper + gmb_upper) ro_upper), and that of the lower row alone,
    D tied to X, is 1 / gds_lone.
    """

    simulated: float
    upper: Row
    lower: Row
    lone_gds: float

    @property
    def composite(self):
        return self.upper.ro + self.lower.ro * (1 + (self.upper.gm + self.upper.gmb) * self.upper.ro)

    @property
    def lone(self):
        return 1 / self.lone_gds

    @property
    def hand(self):
        return self.composite / self.lone


def agrees(hand, simulated, tolerance=TOLERANCE):
    return abs(hand - simulated) <= tolerance * abs(simulated)


def instances(bench, cell=CELL):
    """The bench's composite of a cell and its lower row alone, the instance with D tied to X."""
    top, _ = schematic.read_netlist(bench)
    found = [instance for instance in top.instances if instance.model.lower() == cell]
    lone = [instance for instance in found if len(instance.nets) == 5 and instance.nets[0] == instance.nets[2]]
    composite = [instance for instance in found if instance not in lone]
    if len(composite) != 1 or len(lone) != 1:
        raise StudyError(f"the bench holds {len(composite)} composites of {cell} and {len(lone)} with D tied "
                         "to X, not one of each")
    return composite[0].name.lower(), lone[0].name.lower()


def rows(cells, cell=CELL):
    """The upper and lower devices of a cell by name, told apart by the nets of their drain
    and source; dummies have every terminal on B."""
    _, subckts = schematic.read_netlist(cells)
    if cell not in subckts:
        raise StudyError(f"the cells hold no subcircuit {cell}")
    subckt = subckts[cell]
    if len(subckt.ports) != 5:
        raise StudyError(f"{cell} has ports {' '.join(subckt.ports)}, not D G X S B")
    drain, _, inner, source, body = (port.lower() for port in subckt.ports)
    upper, lower = [], []
    for device in subckt.instances:
        if not device.model.lower().startswith(sim.MOS_PREFIX) or len(device.nets) != 4:
            raise StudyError(f"{cell}: {device.name} is not a MOS device of the kit")
        ends = {device.nets[0].lower(), device.nets[2].lower()}
        if ends == {drain, inner}:
            upper.append(device.name.lower())
        elif ends == {inner, source}:
            lower.append(device.name.lower())
        elif {net.lower() for net in device.nets} != {body}:
            raise StudyError(f"{cell}: {device.name} lies between {' and '.join(sorted(ends))}, neither row "
                             "nor a dummy on B")
    if not upper or not lower:
        raise StudyError(f"{cell} has {len(upper)} upper and {len(lower)} lower devices")
    return upper, lower


def probe_deck(bench, cells, cell=CELL):
    """The bench with the kit's models, VDD and temperature and the cells, dumping the
    operating point of the size's devices after the bench's op."""
    composite, lone = instances(bench, cell)
    title, _, body = bench.partition("\n")
    devices = [(name, full) for name, full in sim.mos_devices(cells + "\n" + body)
               if name.split(".")[0] in (composite, lone)]
    anchor = "\nop\n"
    if body.count(anchor) != 1:
        raise StudyError("the bench has no single 'op' line to dump after")
    body = body.replace(anchor, "\n" + "\n".join(["op", *sim.dump_lines(devices)]) + "\n")
    header = [title, sim.lib_line(CORNER), f".temp {TEMP}", f".param vdd={VDD}", cells.strip()]
    return "\n".join(header) + "\n" + body


def summed(op, instance, names):
    points = [op[f"{instance}.{name}"] for name in names]
    for point in points:
        if point.id <= 0:
            raise StudyError(f"{point.name} carries {point.id:.3e} A, so it is not in its row's current path")
    return Row(sum(point.gm for point in points), sum(point.gmbs for point in points),
               sum(point.gds for point in points))


def read_point(output, op, bench, cells, cell=CELL, figure=FIGURE):
    simulated = study.parse_values(output, f"{cell} run", (figure,), ())[figure]
    composite, lone = instances(bench, cell)
    upper, lower = rows(cells, cell)
    return Point(simulated=simulated,
                 upper=summed(op, composite, upper),
                 lower=summed(op, composite, lower),
                 lone_gds=summed(op, lone, lower).gds)


def read_run(folder, bench, cells, cell=CELL):
    """A point from the log and the op dump that its run left in its folder."""
    log = Path(folder) / sim.LOG
    try:
        output = log.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the log {log} ({error.strerror})")
    return read_point(output, sim.read_op(Path(folder) / sim.OP_DUMP), bench, cells, cell)


def run_point(bench, cells, folder, cell=CELL):
    folder = Path(folder)
    for stale in (sim.OP_DUMP, sim.LOG):
        if (folder / stale).exists():
            (folder / stale).unlink()
    sim.run(probe_deck(bench, cells, cell), folder)
    return read_run(folder, bench, cells, cell)


def report(point, bench=BENCH):
    upper, lower = point.upper, point.lower
    return "\n".join([
        f"Output resistance ratio of {CELL} at {CORNER}, {TEMP} C and {VDD:g} V, from `{bench}`. The hand figure "
        "is ro_upper + ro_lower (1 + (gm_upper + gmb_upper) ro_upper) over 1 / gds of the lower row alone, each "
        "row summed over its units, from the operating point of the same run. Hand and simulation agree within "
        f"{TOLERANCE:.0%} of the simulated figure.", "",
        "| row | gm (nS) | gmb (nS) | gds (nS) | ro (MOhm) |", "|---|---|---|---|---|",
        f"| upper | {upper.gm * 1e9:.3f} | {upper.gmb * 1e9:.3f} | {upper.gds * 1e9:.4f} | {upper.ro / 1e6:.3f} |",
        f"| lower | {lower.gm * 1e9:.3f} | {lower.gmb * 1e9:.3f} | {lower.gds * 1e9:.4f} | {lower.ro / 1e6:.3f} |",
        f"| lower alone | | | {point.lone_gds * 1e9:.4f} | {point.lone / 1e6:.3f} |", "",
        "| composite by hand (MOhm) | ratio by hand | ratio simulated | agree |", "|---|---|---|---|",
        f"| {point.composite / 1e6:.3f} | {point.hand:.4f} | {point.simulated:.4f} | "
        f"{'yes' if agrees(point.hand, point.simulated) else 'no'} |"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.cascode",
                                     description="hand figure of the cascode's output resistance ratio against its bench")
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--cells", nargs="+", default=[str(path) for path in CELLS],
                        help="schematic netlists that hold the three cascode sizes")
    parser.add_argument("--build", default=str(BUILD))
    args = parser.parse_args(argv)
    try:
        bench = Path(args.bench).read_text()
        cells = "\n".join(Path(path).read_text() for path in args.cells)
        point = run_point(bench, cells, args.build)
        print(report(point, args.bench))
        if not agrees(point.hand, point.simulated):
            print(f"bulkdrive.cascode: hand figure {point.hand:.4g} and simulated {point.simulated:.4g} differ",
                  file=sys.stderr)
            return 1
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.cascode: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
