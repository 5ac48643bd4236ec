import argparse
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import acceptance, loop, schematic, study
from .errors import BulkdriveError, StudyError
from .netlist import write_atomic
from .provenance import stamp

NETLIST = Path("build/netlist/ota.spice")
CONFIG = Path("signoff/ota.toml")
REPORT = Path("doc/study/lower-rows.md")
BUILD = Path("build/lower-rows")
GENERATOR = "make lower-rows (python -m bulkdrive.lower_rows)"
SIGNOFF = "signoff"
BENCHES = ("op", "ac")

# Lower rows nA:nB of both mirrors, M7a and M8a at nA units and M7b and M8b at nB.
CANDIDATES = ((12, 9), (10, 8), (13, 10), (11, 9), (14, 11), (12, 10), (13, 11), (14, 12), (12, 11))
SIDE_A = ("XM7a", "XM8a")
SIDE_B = ("XM7b", "XM8b")

# The rows whose least margin ranks the candidates, each margin as (value - limit)/limit.
RANKED = ("gain", "ugf", "pm", "gain_mc", "ugf_mc", "pm_mc")


@dataclass(frozen=True)
class Figure:
    """A row's worst value over its places, where it lies, and its margin as a fraction of the limit."""

    row: str
    value: float
    where: str
    margin: float


@dataclass
class Candidate:
    lower: tuple
    corners: list = field(default_factory=list)
    samples: list = field(default_factory=list)
    loop_misses: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    row_misses: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.lower[0]}:{self.lower[1]}"

    @property
    def holds(self):
        return not self.loop_misses and not self.row_misses

    @property
    def least(self):
        """The least margin of the ranked rows, with its row."""
        ranked = [self.figures[row] for row in RANKED if row in self.figures]
        if not ranked:
            raise StudyError(f"{self.name}: no ranked row was measured")
        return min(ranked, key=lambda figure: figure.margin)


def candidate_netlist(text, lower):
    side_a, side_b = lower
    counts = {**dict.fromkeys(SIDE_A, side_a), **dict.fromkeys(SIDE_B, side_b)}
    return schematic.resized(text, counts)


# bench rows

def fraction(row, value):
    limit = row.minimum if row.minimum is not None else row.maximum
    return row.margin(value) / abs(limit)


def figures(specification, values, benches=BENCHES):
    """The worst figure of every binding row measured by the benches, and the misses: a row
    outside its limit or without a value at one of its places."""
    found, misses = {}, []
    for row in specification.rows:
        if row.stretch or row.figure.partition(".")[0] not in benches:
            continue
        places = values.get(row.name, {})
        missing = [place for place in row.places(specification.typical) if place not in places]
        if missing:
            misses.append(f"{row.name} has no value at {', '.join(missing)}")
        if not places:
            continue
        where, value = min(((place, value) for place, each in places.items() for value in each),
                           key=lambda pair: row.margin(pair[1]))
        found[row.name] = Figure(row.name, value, where, fraction(row, value))
        if row.margin(value) < 0:
            misses.append(f"{row.name} is {value:g} {row.unit} at {where}, outside its limit")
    return found, misses


def run_benches(netlist, folder, jobs, config=CONFIG, signoff=SIGNOFF):
    """signoff sim of the op and ac benches on a netlist, read back from its values.csv."""
    command = [signoff, "sim", str(config), *BENCHES, "-D", f"netlist={netlist}", "--out", str(folder),
               "-j", str(jobs)]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"cannot run {signoff} ({error.strerror})")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "sim.log").write_text(result.stdout + result.stderr)
    # signoff sim exits 1 when a row misses, which the figures then show.
    if result.returncode > 1:
        raise StudyError(f"signoff sim on {netlist} exited with {result.returncode}; see {folder}/sim.log")
    specification = acceptance.read_specification(config)
    values = acceptance.read_values(Path(folder) / "spec" / "values.csv", specification, "schematic")
    return figures(specification, values)


# loop runs

def run_loop(text, folder, jobs, samples):
    corners = study.read_corners(loop.LIMITS)
    nominal, sampled = loop.margin_points(text, corners, range(1, samples + 1), folder, jobs)
    return nominal, sampled, loop.judge(nominal, sampled)


def run_candidate(drawn, lower, build, jobs, samples):
    candidate = Candidate(tuple(lower))
    folder = Path(build) / f"ota_{lower[0]}_{lower[1]}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ota.spice"
    text = candidate_netlist(drawn, lower)
    netlist.write_text(text)
    candidate.corners, candidate.samples, candidate.loop_misses = run_loop(text, folder / "loop", jobs, samples)
    candidate.figures, candidate.row_misses = run_benches(netlist, folder / "sim", jobs)
    return candidate


# choice

def choose(candidates):
    """The candidate with the largest least margin among those that hold the loop's margin and
    every row; the first on a tie."""
    holding = [candidate for candidate in candidates if candidate.holds]
    if not holding:
        raise StudyError("no candidate holds the loop's margin and every row")
    return max(holding, key=lambda candidate: candidate.least.margin)


# report

def number(value, digits=3):
    return f"{value:.{digits}f}"


def loop_row(candidate):
    mean, sigma = loop.spread(point.figure for point in candidate.samples)
    corner = loop.peak(candidate.corners)
    top = loop.peak(candidate.samples)
    return (f"| {candidate.name} | {number(corner.figure)} at {corner.corner} | {number(top.figure)}, sample {top.seed} | "
            f"{number(mean)} | {number(sigma, 4)} | {number(mean + 3 * sigma)} | {(1 - mean) / sigma:.1f} | "
            f"{'missed' if candidate.loop_misses else 'held'} |")


def bench_row(candidate):
    cells = []
    for row, scale, digits in (("gain", 1, 1), ("ugf", 1e-3, 2), ("pm", 1, 1), ("idd", 1e9, 1), ("gain_rails", 1, 1)):
        figure = candidate.figures.get(row)
        cells.append("none" if figure is None else f"{figure.value * scale:.{digits}f}")
    least = candidate.least
    return (f"| {candidate.name} | " + " | ".join(cells) + f" | {least.margin:.1%} ({least.row}) | "
            f"{'missed' if candidate.row_misses else 'held'} |")


def report(candidates, chosen, made, netlist, samples):
    lines = [f"<!-- generated by {GENERATOR}; do not edit by hand -->", "",
             "# Lower rows of the cross-coupled mirrors", "",
             f"Made by `{GENERATOR}` on {made[0]} at commit {made[1]}, from `{netlist}`. Each candidate is that "
             "netlist with M7a and M8a at nA units and M7b and M8b at nB, every other device as drawn. "
             f"The loop gain comes from `bulkdrive.loop` at the 15 corners of the full table and over "
             f"{samples} samples at {loop.PEAK_CORNER}, seeds 1 to {samples}. The bench figures come from "
             f"`signoff sim {CONFIG} {' '.join(BENCHES)}` at the five short-form corners and over the ten "
             "samples at tt_27, and each is the worst over them.", "",
             "## Loop gain", "",
             "| lower rows | peak of the corners | peak of the samples | mean | standard deviation | "
             "mean + 3 sd | mean below 1 (sd) | margin |", "|---|---|---|---|---|---|---|---|"]
    lines += [loop_row(candidate) for candidate in candidates]
    lines += ["", "## Bench rows", "",
              "The least margin is taken over gain, UGF and phase margin at the corners and over the "
              "samples, each as (value - limit)/limit. The rows column says whether every binding row of "
              "the two benches holds.", "",
              "| lower rows | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain (dB) | least margin | rows |",
              "|---|---|---|---|---|---|---|---|"]
    lines += [bench_row(candidate) for candidate in candidates]
    lines += ["", "## Choice", "",
              f"{chosen.name} has the largest least margin, {chosen.least.margin:.1%} on {chosen.least.row}, "
              "of the candidates that hold the loop's margin and every row."]
    misses = []
    for candidate in candidates:
        over = [point for point in candidate.samples if not point.figure < loop.PEAK_LIMIT]
        if over:
            misses.append(f"- {candidate.name}: {len(over)} of {len(candidate.samples)} samples at "
                          f"{loop.PEAK_CORNER} at or above {loop.PEAK_LIMIT}")
        # Each sample over the limit is counted above rather than listed.
        listed = tuple(f"{point.where}: loop gain" for point in over)
        misses += [f"- {candidate.name}: {miss}" for miss in candidate.loop_misses + candidate.row_misses
                   if not miss.startswith(listed) or not listed]
    if misses:
        lines += ["", "## Misses", ""] + misses
    return "\n".join(lines) + "\n"


def parse_lower(text):
    try:
        side_a, side_b = (int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not two unit counts such as 12:10")
    if side_a < 1 or side_b < 1:
        raise argparse.ArgumentTypeError(f"'{text}' needs counts of at least 1")
    return side_a, side_b


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.lower_rows",
                                     description="the lower rows of the OTA's mirrors, candidate by candidate")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--candidate", type=parse_lower, action="append",
                        help="lower rows such as 12:10; all of the study's by default")
    parser.add_argument("--samples", type=int, default=loop.SAMPLES)
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("-o", "--output", default=str(REPORT))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        drawn = Path(args.netlist).read_text()
        made = stamp([args.output])
        candidates = []
        for lower in args.candidate or CANDIDATES:
            candidate = run_candidate(drawn, lower, args.build, args.jobs, args.samples)
            print(f"{candidate.name}: loop margin {'missed' if candidate.loop_misses else 'held'}, rows "
                  f"{'missed' if candidate.row_misses else 'held'}, least margin {candidate.least.margin:.1%}")
            candidates.append(candidate)
        chosen = choose(candidates)
        write_atomic(Path(args.output), report(candidates, chosen, made, args.netlist, args.samples))
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.lower_rows: error: {error}", file=sys.stderr)
        return 1
    print(f"chose {chosen.name}; report in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
