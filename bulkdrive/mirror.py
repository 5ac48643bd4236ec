import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import schematic, sim, study
from .errors import BulkdriveError, StudyError
from .primitives import CELLS, ota_mirrors

BENCH = Path("benches/primitives/mirror.sp")
NETLIST = Path("build/netlist/ota.spice")
BUILD = Path("build/mirror")
CORNER = "tt"
TEMP = 27
VDD = 0.6
SIZE = "m"
CELL = f"ratio_mirror_{SIZE}"
FIGURE = f"ratio_error_{SIZE}_pct"
FLAVOUR = "nfet_01v8_lvt"

# A 2 mV higher threshold on the lower A device takes about 5 % off the ratio.
SHIFT = 2e-3

# hand against simulation: 5 % of the simulated figure, and no less than 0.01 points
TOLERANCE = 0.05
FLOOR = 0.01


@dataclass(frozen=True)
class Point:
    """The ratio error of one mirror in percent, simulated and by hand.

    The lower devices share gate and source, so per unit of width their currents differ by
    their drain voltages and their thresholds alone. In the log of the current
    ln(jA / jB) = gds/ID (V_XA - V_XB) - gm/ID (vth_A - vth_B), each ratio the mean of A and
    B, and the error is exp of that, less 1.

    BSIM4's gds is the whole derivative in the drain voltage, DIBL's shift of the threshold
    included, and the vth it reports is taken at the device's own drain voltage, so the
    threshold term would count DIBL a second time. drain_check measures that share on the
    lower unit alone. With the kit's nfet_01v8_lvt the reported vth does not move with the
    drain, so the two terms add as they stand.
    """

    name: str
    simulated: float
    drain_voltage: float
    drain_slope: float
    threshold: float
    threshold_slope: float
    drains: tuple = ()
    gate: float = math.nan

    @property
    def drain_term(self):
        return self.drain_slope * self.drain_voltage

    @property
    def threshold_term(self):
        return -self.threshold_slope * self.threshold

    @property
    def hand(self):
        return 100 * math.expm1(self.drain_term + self.threshold_term)


def agrees(hand, simulated, tolerance=TOLERANCE, floor=FLOOR):
    return abs(hand - simulated) <= max(tolerance * abs(simulated), floor)


def instance_line(bench, cell=CELL):
    """The bench's one instance of a cell, with its name."""
    found = []
    for line in sim._logical_lines(bench):
        if line[0].lower() == "x" and schematic.read_instance(line).model.lower() == cell:
            found.append(line)
    if len(found) != 1:
        raise StudyError(f"the bench holds {len(found)} instances of {cell}, not one")
    return found[0], schematic.read_instance(found[0]).name.lower()


def point_deck(bench, cells, cell=CELL, shift=0.0):
    """The bench with the kit's models, VDD and temperature, with cell in place of the m
    size, the lower A device's threshold raised by shift, and the operating point of the
    size's devices dumped after the bench's op."""
    line, instance = instance_line(bench)
    title, _, body = bench.partition("\n")
    if cell != CELL:
        if body.count(line) != 1:
            raise StudyError(f"cannot put {cell} in place of the bench's line {line!r}")
        body = body.replace(line, re.sub(rf"\b{CELL}\b", cell, line), 1)
    devices = [(name, full) for name, full in sim.mos_devices(cells + "\n" + body)
               if name.startswith(f"{instance}.")]
    shifted = []
    if shift:
        vector = f"@m.{instance}.xlower_a.m{sim.MOS_PREFIX}{FLAVOUR}[delvto]"
        shifted = [f"let shifted = {vector} + {shift!r}", f"alter {vector} = $&shifted"]
    anchor = "\nop\n"
    if body.count(anchor) != 1:
        raise StudyError("the bench has no single 'op' line to dump after")
    body = body.replace(anchor, "\n" + "\n".join([*shifted, "op", *sim.dump_lines(devices)]) + "\n")
    header = [title, sim.lib_line(CORNER), f".temp {TEMP}", f".param vdd={VDD}", cells.strip()]
    return "\n".join(header) + "\n" + body, instance


def read_point(name, output, op, instance):
    simulated = study.parse_values(output, f"{name} run", (FIGURE,), ())[FIGURE]
    lower = [op[f"{instance}.xlower_{side}"] for side in ("a", "b")]
    for device in lower:
        if device.id <= 0:
            raise StudyError(f"{name}: {device.name} carries {device.id:.3e} A, no current to take a ratio of")
    return Point(name=name,
                 simulated=simulated,
                 drain_voltage=lower[0].vds - lower[1].vds,
                 drain_slope=sum(device.gds / device.id for device in lower) / 2,
                 threshold=lower[0].vth - lower[1].vth,
                 threshold_slope=sum(device.gm / device.id for device in lower) / 2,
                 drains=tuple(device.vds for device in lower),
                 gate=lower[0].vgs)


def read_run(name, folder, instance):
    """A point from the log and the op dump that its run left in its folder."""
    log = Path(folder) / sim.LOG
    try:
        output = log.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the log {log} ({error.strerror})")
    return read_point(name, output, sim.read_op(Path(folder) / sim.OP_DUMP), instance)


def run_point(name, bench, cells, folder, cell=CELL, shift=0.0):
    deck, instance = point_deck(bench, cells, cell, shift)
    folder = Path(folder)
    for stale in (sim.OP_DUMP, sim.LOG):
        if (folder / stale).exists():
            (folder / stale).unlink()
    sim.run(deck, folder)
    return read_run(name, folder, instance)


def library(netlist_text):
    """The three sizes of the bench and the OTA's mirror 7, as one netlist."""
    mirror7 = ota_mirrors(netlist_text)["mirror7"]
    cells = [CELLS[f"ratio_mirror_{size}"] for size in ("s", "m", "l")] + [mirror7]
    return "\n".join(cell.subckt().text() for cell in cells), mirror7.name


def points(bench, netlist_text, build=BUILD):
    """The m size as drawn, mirror 7 of the OTA in its place, and the m size with SHIFT on lower A."""
    cells, mirror7 = library(netlist_text)
    return [run_point("cell", bench, cells, Path(build) / "cell"),
            run_point(mirror7, bench, cells, Path(build) / mirror7, cell=mirror7),
            run_point("shifted", bench, cells, Path(build) / "shifted", shift=SHIFT)]


@dataclass(frozen=True)
class DrainCheck:
    """One lower unit at two drain voltages and one gate voltage: the change of ln(ID) against
    gds/ID times the step, and the change of the reported vth, which the threshold term would
    count a second time."""

    low: float
    high: float
    current: float
    drain_term: float
    threshold: float
    threshold_slope: float

    @property
    def overlap(self):
        return self.threshold_slope * self.threshold

    def holds(self, tolerance=TOLERANCE, floor=FLOOR):
        return agrees(100 * self.drain_term, 100 * self.current, tolerance, floor) and 100 * abs(self.overlap) <= floor


def drain_check(point, folder):
    """The lower unit of the m size alone at the lower devices' drain and gate voltages of a point."""
    low, high = sorted(point.drains)
    if high - low <= 0:
        raise StudyError(f"{point.name}: the lower devices sit at one drain voltage, so there is no step to check")
    unit = CELLS[CELL].lower
    device = f"{sim.MOS_PREFIX}{FLAVOUR} w={unit.w:g} l={unit.l:g} nf=1"
    deck = "\n".join([f"* lower unit of {CELL} at two drain voltages", f".temp {TEMP}",
                      f"vgate gate 0 {point.gate!r}", f"vlow low 0 {low!r}", f"vhigh high 0 {high!r}",
                      f"xlow low gate 0 0 {device}", f"xhigh high gate 0 0 {device}", ".end"]) + "\n"
    op = sim.run_op(deck, folder, CORNER)
    at_low, at_high = op["xlow"], op["xhigh"]
    if at_low.id <= 0 or at_high.id <= 0:
        raise StudyError("the lower unit carries no current at the point's voltages")
    drain_slope = (at_low.gds / at_low.id + at_high.gds / at_high.id) / 2
    threshold_slope = (at_low.gm / at_low.id + at_high.gm / at_high.id) / 2
    return DrainCheck(low, high, math.log(at_high.id / at_low.id), drain_slope * (high - low),
                      at_high.vth - at_low.vth, threshold_slope)


def report(found, check, bench=BENCH, netlist=NETLIST):
    lines = [f"Ratio error of the m size's mirror at {CORNER}, {TEMP} C and {VDD:g} V, from `{bench}` with "
             f"the cells of `bulkdrive.primitives` and mirror 7 of `{netlist}` in its place. The hand figure "
             "is exp(gds/ID (V_XA - V_XB) - gm/ID (vth_A - vth_B)) - 1 of the lower devices' operating point "
             "in the same run, and its two terms are in percent of the log of the ratio. Hand and simulation "
             f"agree within {TOLERANCE:.0%} of the simulated figure or {FLOOR:g} points.", "",
             "| mirror | V_XA - V_XB (mV) | gds/ID (1/V) | drain term (%) | vth_A - vth_B (mV) | gm/ID (1/V) | "
             "threshold term (%) | by hand (%) | simulated (%) | agree |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for point in found:
        lines.append(f"| {point.name} | {point.drain_voltage * 1e3:+.4f} | {point.drain_slope:.3f} | "
                     f"{point.drain_term * 100:+.4f} | {point.threshold * 1e3:+.4f} | {point.threshold_slope:.2f} | "
                     f"{point.threshold_term * 100:+.4f} | {point.hand:+.4f} | {point.simulated:+.4f} | "
                     f"{'yes' if agrees(point.hand, point.simulated) else 'no'} |")
    lines += ["", "The lower unit alone at the drain and gate voltages of mirror 7 shows whether gds/ID holds the "
              "whole drain dependence and how much of it the reported vth holds as well, which the threshold term "
              "would count a second time.", "",
              "| drain voltages (mV) | change of ln(ID) (%) | gds/ID times the step (%) | change of vth (uV) | "
              "counted twice (%) | holds |", "|---|---|---|---|---|---|",
              f"| {check.low * 1e3:.2f} to {check.high * 1e3:.2f} | {check.current * 100:+.4f} | "
              f"{check.drain_term * 100:+.4f} | {check.threshold * 1e6:+.3f} | {check.overlap * 100:+.5f} | "
              f"{'yes' if check.holds() else 'no'} |"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.mirror",
                                     description="hand figure of the mirror's ratio error against its bench")
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--build", default=str(BUILD))
    args = parser.parse_args(argv)
    try:
        bench = Path(args.bench).read_text()
        netlist_text = Path(args.netlist).read_text()
        found = points(bench, netlist_text, args.build)
        check = drain_check(found[1], Path(args.build) / "drain")
        print(report(found, check, args.bench, args.netlist))
        failed = [point.name for point in found if not agrees(point.hand, point.simulated)]
        if not check.holds():
            failed.append("the drain check")
        if failed:
            print(f"bulkdrive.mirror: hand and simulation differ at {', '.join(failed)}", file=sys.stderr)
            return 1
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.mirror: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
