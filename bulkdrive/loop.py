import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import handcheck, schematic, sim, study
from .errors import BulkdriveError, LoopError
from .netlist import write_atomic
from .provenance import stamp

NETLIST = Path("build/netlist/ota.spice")
TEMPLATE = Path("blocks/ota/study/loop.spice")
LIMITS = Path("signoff/ota-full.limits.toml")
REPORT = Path("doc/study/latch.md")
BUILD = Path("build/loop")
GENERATOR = "make latch (python -m bulkdrive.loop report)"
CELL = "ota"

# The loop of the cross-coupled mirrors is opened for AC alone at the gate of one mirror's
# output device. Where it is opened changes the figure, and opening all the gates of g8 at
# once gives a negative one, so the figure is the larger of these two breaks.
BREAKS = (("xm7a", "g7"), ("xm8a", "g8"))

# margin of the loop
PEAK_LIMIT = 0.9
SIGMAS = 5.0
UPPER_SIGMAS = 3.0
PEAK_CORNER = "sf_85"
SAMPLED_CORNERS = ("tt_27", PEAK_CORNER)
SAMPLES = 200
AGREEMENT = 0.10

HELD_WITHIN = 0.01
FREQUENCY = 1e-3
GROUNDED = ("vdd", "vss", "inp", "inn")


def break_name(gate):
    return f"{gate}_break"


def broken(text, cell=CELL, breaks=BREAKS):
    """The netlist with each broken device's gate, the gates of all its units, on a net of its
    own, and for each break a source that ties that net to the gate's net through DC alone.

    For each gate the subcircuit gains, in front of its .ends line, a buffered copy of the
    gate's net filtered down to DC, a switch that adds the rest back (closed, gain 1, or open,
    gain 0), and an AC source in series. The control block opens one break at a time.
    """
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.split()[:2] and line.split()[0].lower() == ".subckt"
              and line.split()[1].lower() == cell]
    if len(starts) != 1:
        raise LoopError(f"the netlist holds {len(starts)} subcircuits named {cell}, not one")
    end = next((i for i in range(starts[0] + 1, len(lines)) if lines[i].split()[:1]
                and lines[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise LoopError(f"the subcircuit {cell} has no .ends line")

    names = [lines[i].split()[0].lower() for i in range(starts[0] + 1, end) if lines[i].split()[:1]
             and not lines[i].startswith(("+", "*"))]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LoopError(f"the subcircuit {cell} holds more than one instance named {', '.join(repeated)}")

    for device, gate in breaks:
        found = [i for i in range(starts[0] + 1, end) if lines[i].split()[:1]
                 and schematic.device_name(lines[i].split()[0]).lower() == device]
        if not found:
            raise LoopError(f"the subcircuit {cell} holds no device named {device}")
        for i in found:
            words = lines[i].split()
            if len(words) < 3 or words[2].lower() != gate:
                raise LoopError(f"{words[0]} has its gate on '{words[2] if len(words) > 2 else ''}', not on {gate}")
            words[2] = break_name(gate)
            lines[i] = " ".join(words)

    elements = ["* loop breaks, added by bulkdrive.loop"]
    for _, gate in breaks:
        elements += [f"eloop_copy_{gate} {gate}_copy 0 {gate} 0 1",
                     f"lloop_hold_{gate} {gate}_copy {gate}_held 1e12",
                     f"cloop_hold_{gate} {gate}_held 0 1e5",
                     f"eloop_close_{gate} {gate}_closed {gate}_held {gate}_copy {gate}_held 1",
                     f"vloop_test_{gate} {break_name(gate)} {gate}_closed dc 0 ac 0"]
    return "\n".join(lines[:end] + elements + lines[end:]) + "\n"


def control(breaks=BREAKS):
    lines = []
    for device, gate in breaks:
        name = f"return_{device.removeprefix('x')}"
        lines += [f"alter @e.xdut.eloop_close_{gate}[gain] = 0",
                  f"alter @v.xdut.vloop_test_{gate}[acmag] = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let returned = v(xdut.{gate}) / v(xdut.{break_name(gate)})",
                  f"let {name} = real(returned)",
                  f"let {name}_imag = imag(returned)",
                  f'echo "{name} = $&{name}"',
                  f'echo "{name}_imag = $&{name}_imag"',
                  f"alter @e.xdut.eloop_close_{gate}[gain] = 1",
                  f"alter @v.xdut.vloop_test_{gate}[acmag] = 0"]
    return "\n".join(lines)


def figure_names(breaks=BREAKS):
    return tuple(f"return_{device.removeprefix('x')}" for device, _ in breaks)


def deck(template, netlist, corner, seed=None):
    filled = study.fill(template, {
        "MODELS": study.models(corner, seed), "TEMP": f"{corner.temp:g}", "DESIGN": broken(netlist).strip(),
        "VDD": f"{corner.vdd:g}", "VICM": f"{corner.vdd / 2:g}", "DUMP": "* op dump", "BREAKS": control()})
    return filled.replace("* op dump", "\n".join(sim.dump_lines(sim.mos_devices(filled))), 1)


# nodal solve

def nodal_returns(netlist, op, breaks=BREAKS):
    """Each break's return ratio at DC from the operating point's gm, gmbs and gds alone."""
    devices = handcheck.mos_devices(handcheck.subckt_lines(netlist, CELL))
    for device, gate in breaks:
        named = [d for d in devices if schematic.device_name(d.name) == device]
        if not named or any(d.gate != gate for d in named):
            raise LoopError(f"no device {device} with its gate on {gate} in the netlist")

    returns = {}
    for device, gate in breaks:
        opened = [handcheck.Mos(d.name, d.drain, break_name(gate), d.source, d.bulk, d.model)
                  if schematic.device_name(d.name) == device else d for d in devices]
        fixed = {net: 0.0 for net in GROUNDED}
        fixed[break_name(gate)] = 1.0
        voltages, _ = handcheck.solve(opened, op, fixed)
        returns[device.removeprefix("x")] = voltages[gate]
    return returns


# picking

def larger(returns):
    """The break with the larger return ratio, as (name, value); the first on a tie."""
    if not returns:
        raise LoopError("no return ratio to pick from")
    return max(returns.items(), key=lambda item: item[1])


@dataclass(frozen=True)
class Point:
    corner: str
    seed: object
    ac: dict
    nodal: dict
    e: float

    @property
    def where(self):
        return self.corner if self.seed is None else f"{self.corner} sample {self.seed}"

    @property
    def figure(self):
        return larger(self.ac)[1]

    @property
    def nodal_figure(self):
        return larger(self.nodal)[1]

    @property
    def agreement(self):
        """How far the nodal figure lies from the AC figure, as a fraction of the AC figure."""
        return abs(self.nodal_figure / self.figure - 1)


def peak(points):
    """The point with the greatest figure; the first on a tie."""
    points = list(points)
    if not points:
        raise LoopError("no point to pick the peak from")
    return max(points, key=lambda point: point.figure)


def spread(values):
    """Mean and sample standard deviation of the figures over the samples."""
    values = list(values)
    if len(values) < 2:
        raise LoopError(f"{len(values)} samples give no spread; the margin needs at least two")
    sigma = statistics.stdev(values)
    if sigma == 0:
        raise LoopError("the samples do not differ, so the runs carry no mismatch")
    return statistics.fmean(values), sigma


def judge(corners, sampled, others=()):
    """The misses of the loop's margin, as sentences; none when it holds.

    Every figure, at the corners, the samples and any other points, stays below PEAK_LIMIT,
    and the peak over the corners lies at PEAK_CORNER. The samples there number at least
    SAMPLES, their mean plus UPPER_SIGMAS standard deviations stays below PEAK_LIMIT, and
    their mean lies at least SIGMAS standard deviations below 1. At every point the nodal
    figure lies within AGREEMENT of the AC figure.
    """
    corners, sampled = list(corners), list(sampled)
    misses = []
    for point in corners + sampled + list(others):
        if not point.figure < PEAK_LIMIT:
            misses.append(f"{point.where}: loop gain {point.figure:.4f}, not below {PEAK_LIMIT}")
        if not point.agreement <= AGREEMENT:
            misses.append(f"{point.where}: the nodal figure {point.nodal_figure:.4f} lies "
                          f"{point.agreement:.1%} from the AC figure {point.figure:.4f}, more than {AGREEMENT:.0%}")

    if not corners:
        misses.append(f"no corner was run, so the peak over the corners is not known to lie at {PEAK_CORNER}")
    elif peak(corners).corner != PEAK_CORNER:
        worst = peak(corners)
        misses.append(f"the loop gain peaks over the corners at {worst.corner} ({worst.figure:.4f}), not at "
                      f"{PEAK_CORNER}, where the samples run")

    placed = [point for point in sampled if point.corner == PEAK_CORNER and point.seed is not None]
    misplaced = [point.where for point in sampled if point.corner != PEAK_CORNER or point.seed is None]
    if misplaced:
        misses.append(f"{', '.join(misplaced)}: not a sample at {PEAK_CORNER}, where the samples of the margin run")
    seeds = {point.seed for point in placed}
    if len(seeds) < SAMPLES:
        misses.append(f"{PEAK_CORNER}: the margin is judged on {len(seeds)} distinct samples, fewer than {SAMPLES}")

    if len(placed) >= 2:
        mean, sigma = spread(point.figure for point in placed)
        upper = mean + UPPER_SIGMAS * sigma
        distance = (1 - mean) / sigma
        if not upper < PEAK_LIMIT:
            misses.append(f"{PEAK_CORNER}: the mean {mean:.4f} plus {UPPER_SIGMAS:g} standard deviations ({sigma:.4f}) "
                          f"over {len(placed)} samples is {upper:.4f}, not below {PEAK_LIMIT}")
        if not distance >= SIGMAS:
            misses.append(f"{PEAK_CORNER}: the mean {mean:.4f} over {len(placed)} samples lies "
                          f"{distance:.3f} standard deviations ({sigma:.4f}) below 1, fewer than {SIGMAS:g}")
    return misses


def summary(sampled):
    """One line of the samples' statistics and their peak with its sample."""
    mean, sigma = spread(point.figure for point in sampled)
    top = peak(sampled)
    return (f"{top.corner}: {len(sampled)} samples, mean {mean:.4f}, standard deviation {sigma:.4f}, "
            f"mean plus {UPPER_SIGMAS:g} standard deviations {mean + UPPER_SIGMAS * sigma:.4f}, "
            f"{(1 - mean) / sigma:.2f} standard deviations below 1, peak {top.figure:.4f} at sample {top.seed}")


# runs

def run_point(template, netlist, corner, seed, folder, ngspice=sim.NGSPICE):
    output = sim.run(deck(template, netlist, corner, seed), folder, ngspice)
    names = figure_names()
    values = study.parse_values(output, str(Path(folder) / sim.DECK),
                                ("vout", "e") + names + tuple(f"{name}_imag" for name in names), ())
    if abs(values["vout"] - corner.vdd / 2) > HELD_WITHIN:
        raise LoopError(f"{Path(folder) / sim.DECK}: OUT rests at {values['vout']:.4f} V, more than "
                        f"{HELD_WITHIN * 1e3:g} mV from VDD/2, so the bench's point is not held")
    for name in names:
        real, imaginary = values[name], values[f"{name}_imag"]
        if abs(imaginary) > 0.01 * max(abs(real), 1e-3):
            raise LoopError(f"{Path(folder) / sim.DECK}: {name} is {real:g} with an imaginary part of "
                            f"{imaginary:g} at {FREQUENCY:g} Hz, so it is not the DC figure")
    op = sim.read_op(Path(folder) / sim.OP_DUMP)
    ac = {name.removeprefix("return_"): values[name] for name in names}
    return Point(corner.name, seed, ac, nodal_returns(netlist, op), values["e"])


def run_points(netlist, cases, build, jobs):
    """Run (corner, seed) cases, each in its own folder under build."""
    template = TEMPLATE.read_text()

    def one(case):
        corner, seed = case
        folder = Path(build) / (corner.name if seed is None else f"{corner.name}_sample_{seed}")
        dump = folder / sim.OP_DUMP
        if dump.exists():
            dump.unlink()
        return run_point(template, netlist, corner, seed, folder)

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, cases))


def margin_points(netlist, corners, seeds, build, jobs):
    """Every corner without mismatch and the seeds at PEAK_CORNER, as the two lists of points."""
    cases = [(corner, None) for corner in corners]
    cases += [(find_corner(corners, PEAK_CORNER), seed) for seed in seeds]
    points = run_points(netlist, cases, build, jobs)
    return points[:len(corners)], points[len(corners):]


def margin(netlist, corners, seeds, build, jobs):
    """Run every corner without mismatch and the seeds at PEAK_CORNER, print each figure and
    the summary, and return the misses of the margin."""
    nominal, sampled = margin_points(netlist, corners, seeds, build, jobs)

    for point in nominal + sampled:
        print(f"{point.where}: loop gain {point.figure:.4f} (M7a gate {point.ac['m7a']:.4f}, "
              f"M8a gate {point.ac['m8a']:.4f}, nodal {point.nodal_figure:.4f})")
    if nominal:
        worst = peak(nominal)
        print(f"corners: peak {worst.figure:.4f} at {worst.corner}")
    if len(sampled) >= 2:
        print(summary(sampled))
    return judge(nominal, sampled)


def find_corner(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise LoopError(f"no corner {name} in {LIMITS}; it has {', '.join(c.name for c in corners)}")


# report

def number(value, digits=3):
    return f"{value:.{digits}f}"


def report(corners, sampled, made, netlist_path):
    lines = [f"<!-- generated by {GENERATOR}; do not edit by hand -->", "",
             "# Loop gain of the cross-coupled mirrors", "",
             f"Made by `{GENERATOR}` on {made}, from `{netlist_path}`. Each run holds OUT at VDD/2 "
             "with the ac bench's DC loop, opens the loop for AC alone at the gate of M7a and then "
             "at the gate of M8a, and takes the return ratio at 1 mHz, where a figure above 1 "
             "latches the first stage. The loop gain is the larger of the two. The nodal column "
             "solves the same network from the gm, gmbs and gds that the run dumps. Samples are the "
             "kit's mismatch with seeds 1 and up, the draws of signoff's samples.", "",
             "## At the corners", "",
             "| corner | M7a gate | M8a gate | loop gain | nodal solve | e (mV) |", "|---|---|---|---|---|---|"]
    for point in corners:
        lines.append(f"| {point.corner} | {number(point.ac['m7a'])} | {number(point.ac['m8a'])} | "
                     f"{number(point.figure)} | {number(point.nodal_figure)} | {point.e * 1e3:.2f} |")
    worst = peak(corners)
    lines += ["", f"The peak over the corners is {number(worst.figure)} at {worst.corner}."]

    for name, points in sampled.items():
        mean, sigma = spread(point.figure for point in points)
        upper = mean + UPPER_SIGMAS * sigma
        top = peak(points)
        lines += ["", f"## Over {len(points)} samples at {name}", "",
                  "| figure | value |", "|---|---|",
                  f"| least loop gain | {number(min(point.figure for point in points))} |",
                  f"| greatest loop gain | {number(top.figure)}, sample {top.seed} |",
                  f"| mean | {number(mean)} |",
                  f"| standard deviation | {number(sigma, 4)} |",
                  f"| mean plus {UPPER_SIGMAS:g} standard deviations | {number(upper)} |",
                  f"| mean below 1 in standard deviations | {(1 - mean) / sigma:.1f} |",
                  f"| greatest distance of the nodal solve from AC | {max(p.agreement for p in points):.2%} |",
                  "", "| sample | M7a gate | M8a gate | loop gain | nodal solve |", "|---|---|---|---|---|"]
        for point in points:
            lines.append(f"| {point.seed} | {number(point.ac['m7a'])} | {number(point.ac['m8a'])} | "
                         f"{number(point.figure)} | {number(point.nodal_figure)} |")

    others = [point for name, points in sampled.items() if name != PEAK_CORNER for point in points]
    misses = judge(corners, sampled.get(PEAK_CORNER, ()), others)
    lines += ["", "## Margin", "",
              f"The loop gain must stay below {PEAK_LIMIT} at every corner and sample and must peak over "
              f"the corners at {PEAK_CORNER}. Over at least {SAMPLES} samples there, the mean plus "
              f"{UPPER_SIGMAS:g} standard deviations must stay below {PEAK_LIMIT} and the mean must lie at "
              f"least {SIGMAS:g} standard deviations below 1. The nodal solve must lie within {AGREEMENT:.0%} "
              "of AC at every point."]
    lines += [""] + ([f"- missed: {miss}" for miss in misses] if misses else ["The margin holds."])
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.loop",
                                     description="loop gain of the OTA's cross-coupled mirrors")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("margin", help=f"every corner, and {SAMPLES} samples at {PEAK_CORNER}, "
                                "against the margin")
    check.add_argument("--samples", type=int, default=SAMPLES)
    full = commands.add_parser("report", help="every corner, and the samples at tt_27 and sf_85")
    full.add_argument("--samples", type=int, default=SAMPLES)
    full.add_argument("-o", "--output", default=str(REPORT))
    for command in (check, full):
        command.add_argument("--netlist", default=str(NETLIST))
        command.add_argument("--build", default=str(BUILD))
        command.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    if args.command == "margin" and args.samples < SAMPLES:
        parser.error(f"--samples must be at least {SAMPLES}; the margin is never judged on fewer")

    try:
        netlist = Path(args.netlist).read_text()
        corners = study.read_corners(LIMITS)
        if args.command == "margin":
            misses = margin(netlist, corners, range(1, args.samples + 1), Path(args.build) / "margin", args.jobs)
        else:
            cases = [(corner, None) for corner in corners]
            for name in SAMPLED_CORNERS:
                cases += [(find_corner(corners, name), seed) for seed in range(1, args.samples + 1)]
            points = run_points(netlist, cases, Path(args.build) / "report", args.jobs)
            nominal = points[:len(corners)]
            sampled = {}
            for point in points[len(corners):]:
                sampled.setdefault(point.corner, []).append(point)
            text, misses = report(nominal, sampled, " at commit ".join(stamp([args.output])), args.netlist)
            write_atomic(Path(args.output), text)
            print(f"{len(points)} ngspice runs, report in {args.output}")
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.loop: error: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"bulkdrive.loop: missed: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
