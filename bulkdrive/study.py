import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import sim, tech
from .errors import BulkdriveError, KitError, StudyError
from .netlist import write_atomic
from .provenance import stamp

LIMITS = Path("signoff/ota.limits.toml")
STUDY = Path("blocks/ota/study")
BENCH = STUDY / "open_loop.spice"
REPORT = Path("doc/study/corners.md")
BUILD = Path("build/study")
MODEL_FOLDER = "libs.tech/combined/continuous"
GENERATOR = "make study (python -m bulkdrive.study)"

LEVELS = ("nom", "high", "low")
MIDDLE = 0.3
RAILS = (0.0, 0.6)
NODES = ("tail", "p1", "p2", "x", "y", "g7", "g8")
REQUIRED = ("idd", "vout", "e", "gain_db", "phase_deg", "gain_100hz_db", "first_stage_db", "vn_1hz") + tuple(f"node_{n}" for n in NODES)
OPTIONAL = ("ugf_hz", "pm_deg")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
BOLTZMANN_OVER_CHARGE = 8.617333e-5


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_CHARGE * (self.temp + 273.15)


@dataclass(frozen=True)
class Design:
    name: str
    path: Path
    cell: str
    edits: tuple = ()

    def text(self):
        try:
            text = self.path.read_text()
        except OSError as error:
            raise StudyError(f"cannot read {self.path} ({error.strerror})")
        for old, new in self.edits:
            count = text.count(old)
            if count != 1:
                raise StudyError(f"{self.name}: '{old}' occurs {count} times in {self.path}, not once")
            text = text.replace(old, new)
        return text


SIZED = STUDY / "sized.spice"
OUTPUT_STAGE = "xm14 out y vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2"
PMOS_OUTPUT_STAGE = """xm03 nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 nf=1
xmd nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
xm14a oi y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=16
xm14b out y oi vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=1 nf=32"""

# The variants differ from the sized design in one decision each: the input gates at VSS,
# and a PMOS output stage copied from the load composites, with its NMOS load on a diode.
DESIGNS = (
    Design("sized", SIZED, "ota_sized"),
    Design("gates_vss", SIZED, "ota_sized", (
        ("xm1 p1 p1 tail inn", "xm1 p1 vss tail inn"),
        ("xm2 p2 p1 tail inp", "xm2 p2 vss tail inp"))),
    Design("pmos_output", SIZED, "ota_sized", (
        ("xm13 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8",
         "xm13 out nb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=8"),
        (OUTPUT_STAGE, PMOS_OUTPUT_STAGE))),
)

# Decks with their own bench at tt, 27 C: the paper's sizes, and the rejected reading where
# each mirror of ratio N takes its diode at the fold node.
PAPER = STUDY / "paper_ratios.spice"
NOISE = STUDY / "device_noise.spice"
NOISE_VALUES = ("gm_in", "gmb_in", "gm_lower", "gm_unit", "vn_in", "vn_lower", "vn_unit")
OWN_BENCH = (
    Design("paper_ratios", PAPER, "ota_paper_ratios"),
    Design("fold_diodes", PAPER, "ota_paper_ratios", (
        ("xm7a p1 g7 vss", "xm7a p1 p2 vss"), ("xm7b p2 g7 vss", "xm7b p2 p2 vss"),
        ("xm8a p2 g8 vss", "xm8a p2 p1 vss"), ("xm8b p1 g8 vss", "xm8b p1 p1 vss"))),
    Design("device_noise", NOISE, ""),
)


def read_corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"cannot read {path} ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}")
    entries = data.get("corner")
    if not entries:
        raise StudyError(f"{path} has no [[corner]] table")
    corners = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["temp"]),
                            float(entry["vdd"]), entry.get("res", "nom"), entry.get("cap", "nom"))
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}")
        if corner.process not in sim.CORNERS:
            raise StudyError(f"{path}: corner {corner.name} has process '{corner.process}', "
                             f"not one of {', '.join(sim.CORNERS)}")
        for label, level in (("res", corner.res), ("cap", corner.cap)):
            if level not in LEVELS:
                raise StudyError(f"{path}: corner {corner.name} has {label} '{level}', "
                                 f"not one of {', '.join(LEVELS)}")
        corners.append(corner)
    return corners


def models(corner, seed=None):
    """The kit's continuous model files for a process corner with its own R and C corners.

    With a seed, the devices carry the kit's mismatch, drawn from that seed. signoff's
    mismatch sample N is the draw of seed N on the same model files.
    """
    folder = tech.pdk_root() / MODEL_FOLDER
    names = [f"parameters_fet_{corner.process}", f"parameters_res_{corner.res}",
             f"parameters_cap_{corner.cap}", "models_global", "models_fet",
             "models_resistors", "models_capacitors"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise StudyError(f"a mismatch seed is a whole number from 1 up, not {seed!r}")
    switch = 0 if seed is None else 1
    lines = [f".param mc_mm_switch={switch}", ".param mc_pr_switch=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    for name in names:
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise KitError(f"model file not found: {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def fill(template, values):
    text = template
    for key, value in values.items():
        token = f"@{key}@"
        if token not in text:
            raise StudyError(f"the bench has no place for {token}")
        text = text.replace(token, str(value))
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise StudyError(f"the bench leaves {', '.join(left)} unfilled")
    return text


def bench(template, design_text, cell, corner, vicm, common_mode, dump=True):
    node_lines = []
    for node in NODES:
        node_lines.append(f"let node_{node} = v(xdut.{node})")
        node_lines.append(f'echo "node_{node} = $&node_{node}"')
    deck = fill(template, {
        "MODELS": models(corner), "TEMP": f"{corner.temp:g}", "DESIGN": design_text.strip(),
        "VDD": f"{corner.vdd:g}", "VICM": f"{vicm:g}", "ACP": 1, "ACN": 1 if common_mode else 0,
        "CELL": cell, "NODES": "\n".join(node_lines), "DUMP": "* op dump"})
    lines = sim.dump_lines(sim.mos_devices(deck)) if dump else []
    return deck.replace("* op dump", "\n".join(lines), 1)


def parse_values(output, source, required=REQUIRED, optional=OPTIONAL):
    """name = value lines the bench printed; a required name missing or unreadable fails."""
    values = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match or match.group(1) not in required + optional:
            continue
        name, text = match.groups()
        if not re.fullmatch(NUMBER, text):
            raise StudyError(f"{source}: cannot read {name} from line {line.strip()!r}")
        value = float(text)
        if not math.isfinite(value):
            raise StudyError(f"{source}: {name} is not finite")
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise StudyError(f"{source}: the bench printed no {', '.join(missing)}")
    for name in optional:
        values.setdefault(name, None)
    return values


@dataclass(frozen=True)
class Job:
    design: Design
    corner: Corner
    vicm: float
    common_mode: bool

    @property
    def folder(self):
        mode = "cm" if self.common_mode else "dm"
        return BUILD / self.design.name / f"{self.corner.name}_{self.vicm:g}_{mode}"


def jobs(corners, designs=DESIGNS):
    found = []
    for design in designs:
        for corner in corners:
            found.append(Job(design, corner, MIDDLE, False))
            found.append(Job(design, corner, MIDDLE, True))
            if design.name == "sized":
                found += [Job(design, corner, vicm, False) for vicm in RAILS]
    return found


def run_job(job, template):
    deck = bench(template, job.design.text(), job.design.cell, job.corner, job.vicm, job.common_mode,
                 dump=not job.common_mode)
    dump = job.folder / sim.OP_DUMP
    if dump.exists():
        dump.unlink()
    output = sim.run(deck, job.folder)
    values = parse_values(output, str(job.folder / sim.DECK))
    op = None if job.common_mode else sim.read_op(dump)
    return values, op


def run_own_bench(design):
    output = sim.run(design.text(), BUILD / design.name)
    if design.path == NOISE:
        return parse_values(output, design.name, required=NOISE_VALUES, optional=())
    return parse_values(output, design.name, required=("idd", "gain_db", "phase_deg"),
                        optional=("ugf_hz", "pm_deg"))


def worst(values, pick):
    """The least (pick=min) or greatest (pick=max) value; a missing value is the worst of all."""
    values = list(values)
    if not values:
        raise StudyError("no value to pick the worst from")
    if any(value is None for value in values):
        return None
    return pick(values)


def number(value, scale=1.0, digits=1):
    return "none" if value is None else f"{value * scale:.{digits}f}"


def out_held(values, corner, within=1e-3):
    """Whether the DC loop holds OUT at VDD/2."""
    return abs(values["vout"] - corner.vdd / 2) <= within


def held(values, corner, within=1e-3):
    """Whether the DC loop holds OUT at VDD/2 with INP as the non-inverting input.

    The loop also settles at the unstable middle point of a latch, where INP inverts, so a
    phase at 1 mHz more than 90 degrees from 0 voids the run's other figures as a lost loop does.
    """
    return out_held(values, corner, within) and abs(values["phase_deg"]) < 90


def lost(values, corner):
    if not out_held(values, corner):
        return " (OUT not held)"
    return "" if held(values, corner) else " (INP inverts)"


def cmrr(results, job):
    differential = results[job]
    common = results[Job(job.design, job.corner, job.vicm, True)]
    return differential[0]["gain_db"] - common[0]["gain_db"], common[0]["gain_db"]


def section(title, header, *intro):
    lines = ["", f"## {title}", ""]
    for paragraph in intro:
        lines += [paragraph, ""]
    return lines + [row(header), "|" + "---|" * len(header)]


def row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def report(corners, results, own, made):
    lines = [f"<!-- generated by {GENERATOR}; do not edit by hand -->", "",
             "# Study runs of the OTA over the short-form corners", "",
             f"Made by `{GENERATOR}` on {made}. Each run is the open-loop bench "
             f"`{BENCH}` with the kit's continuous models at the corner's device, resistor and "
             "capacitor corners, one thread, no mismatch. `e` is the differential input the DC "
             "loop needs to hold OUT at VDD/2, and CMRR is the differential gain over the gain "
             "with the same AC signal on both inputs, both at 1 mHz. A run whose phase at 1 mHz "
             "lies more than 90 degrees from 0 is marked as one where INP inverts, the unstable "
             "middle point of a latch, and its figures do not count. The study runs before commit "
             "b5cfc49 lacked that mark, and their figures for the first sizing, with the lower rows "
             "at 12:5, were taken at such a point and are withdrawn."]
    sized = DESIGNS[0]

    def middle(corner, design=sized):
        return results[Job(design, corner, MIDDLE, False)]

    lines += section("Sized design at vicm = 0.3 V",
                     ["corner", "idd (nA)", "gain (dB)", "phase at 1 mHz (deg)", "UGF (kHz)", "PM (deg)",
                      "e (mV)", "CM gain (dB)", "CMRR (dB)", "noise at 1 Hz (uV/rtHz)"])
    rows = []
    for corner in corners:
        values = middle(corner)[0]
        ratio, common = cmrr(results, Job(sized, corner, MIDDLE, False))
        rows.append((values, ratio))
        lines.append(row([corner.name + lost(values, corner), number(values["idd"], 1e9),
                          number(values["gain_db"]), number(values["phase_deg"], 1, 2),
                          number(values["ugf_hz"], 1e-3, 2),
                          number(values["pm_deg"]), number(values["e"], 1e3, 2), number(common),
                          number(ratio), number(values["vn_1hz"], 1e6)]))
    lines.append(row(["worst", number(worst((r[0]["idd"] for r in rows), max), 1e9),
                      number(worst((r[0]["gain_db"] for r in rows), min)), "",
                      number(worst((r[0]["ugf_hz"] for r in rows), min), 1e-3, 2),
                      number(worst((r[0]["pm_deg"] for r in rows), min)), "", "",
                      number(worst((r[1] for r in rows), min)),
                      number(worst((r[0]["vn_1hz"] for r in rows), max), 1e6)]))

    lines += section("Stages of the sized design at vicm = 0.3 V",
                     ["corner", "first stage (dB)", "second stage (dB)", "gain at 100 Hz (dB)"],
                     "The first stage is the gain to Y at 1 mHz, and the second the rest of the "
                     "gain. The gain at 100 Hz lies between the first pole and the unity-gain "
                     "frequency.")
    for corner in corners:
        values = middle(corner)[0]
        lines.append(row([corner.name, number(values["first_stage_db"]),
                          number(values["gain_db"] - values["first_stage_db"]),
                          number(values["gain_100hz_db"])]))

    lines += section("Sized design at the rails",
                     ["corner", "vicm (V)", "gain (dB)", "UGF (kHz)", "e (mV)", "tail (V)", "P1 (V)"])
    for corner in corners:
        for vicm in RAILS:
            values = results[Job(sized, corner, vicm, False)][0]
            lines.append(row([corner.name + lost(values, corner), f"{vicm:g}",
                              number(values["gain_db"]), number(values["ugf_hz"], 1e-3, 2),
                              number(values["e"], 1e3, 2), number(values["node_tail"], 1, 3),
                              number(values["node_p1"], 1, 3)]))

    lines += section("Node voltages of the sized design at vicm = 0.3 V", ["corner", *NODES])
    for corner in corners:
        values = middle(corner)[0]
        lines.append(row([corner.name] + [number(values[f"node_{n}"], 1, 3) for n in NODES]))

    lines += section("Drain-source voltage of each device at vicm = 0.3 V",
                     ["device"] + [c.name for c in corners],
                     "In thermal voltages UT (kT/q at the corner). A device in weak inversion "
                     "leaves the linear region above about 4 UT. The lower devices of the NMOS "
                     "composites sit lower by design.")
    first = middle(corners[0])[1]
    for point in first:
        cells = [f"{abs(middle(c)[1][point.name].vds) / c.thermal_voltage:.1f}" for c in corners]
        lines.append(row([point.name.removeprefix("xdut.")] + cells))

    lines += section(f"Operating point of the sized design at {corners[0].name}, vicm = 0.3 V",
                     ["device", "id (nA)", "gm (uS)", "gmbs (uS)", "gds (nS)", "vgs (V)", "vds (V)"],
                     "As BSIM4 reports it, in each device's own polarity.")
    for point in first:
        lines.append(row([point.name.removeprefix("xdut."), f"{point.id * 1e9:.2f}",
                          f"{point.gm * 1e6:.4f}", f"{point.gmbs * 1e6:.4f}",
                          f"{point.gds * 1e9:.2f}", f"{point.vgs:.3f}", f"{point.vds:.3f}"]))

    lines += section("Variants at vicm = 0.3 V",
                     ["design", "corner", "gain (dB)", "UGF (kHz)", "PM (deg)", "e (mV)", "CMRR (dB)"])
    for design in DESIGNS:
        for corner in corners:
            values = middle(corner, design)[0]
            if not held(values, corner):
                reason = (f"OUT not held at VDD/2 (it rests at {values['vout']:.3f} V)" if not out_held(values, corner)
                          else f"INP inverts (phase {values['phase_deg']:.1f} degrees at 1 mHz)")
                lines.append(row([design.name, corner.name, reason, "", "", "", ""]))
                continue
            ratio, _ = cmrr(results, Job(design, corner, MIDDLE, False))
            lines.append(row([design.name, corner.name, number(values["gain_db"]),
                              number(values["ugf_hz"], 1e-3, 2), number(values["pm_deg"]),
                              number(values["e"], 1e3, 2), number(ratio)]))

    lines += section("Decks with their own bench, tt at 27 C",
                     ["deck", "idd (nA)", "gain at 1 mHz (dB)", "phase at 1 mHz (deg)",
                      "UGF (kHz)", "PM (deg)"])
    for design, values in own.items():
        if design.path == NOISE:
            continue
        edited = " with the mirror diodes at the fold nodes" if design.edits else ""
        lines.append(row([f"`{design.path}`{edited}", number(values["idd"], 1e9),
                          number(values["gain_db"]), number(values["phase_deg"]),
                          number(values["ugf_hz"], 1e-3, 2), number(values["pm_deg"])]))

    noise = next(values for design, values in own.items() if design.path == NOISE)
    lines += section("Gate-referred noise of single devices, tt at 27 C",
                     ["device", "gm (uS)", "gate-referred noise (uV/rtHz)"],
                     f"From `{NOISE}`, each device alone at its current in the sized design, at 1 Hz.")
    lines += [row([f"input pfet_01v8_lvt 40/1 at 52.5 nA (gmb {noise['gmb_in'] * 1e6:.3f} uS)",
                   f"{noise['gm_in'] * 1e6:.3f}", f"{noise['vn_in'] * 1e6:.2f}"]),
              row(["lower nfet_01v8_lvt 22/2 at 48.2 nA", f"{noise['gm_lower'] * 1e6:.3f}",
                   f"{noise['vn_lower'] * 1e6:.2f}"]),
              row(["bias pfet_01v8_lvt 9/2 at 17.5 nA", f"{noise['gm_unit'] * 1e6:.3f}",
                   f"{noise['vn_unit'] * 1e6:.2f}"])]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.study",
                                     description="run the OTA study decks over the short-form corners")
    parser.add_argument("-j", "--jobs", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("-o", "--output", default=str(REPORT))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        template = BENCH.read_text()
        corners = read_corners()
        work = jobs(corners)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = dict(zip(work, pool.map(lambda job: run_job(job, template), work)))
            own = dict(zip(OWN_BENCH, pool.map(run_own_bench, OWN_BENCH)))
        date, commit = stamp([args.output])
        text = report(corners, results, own, f"{date} at commit {commit}")
        write_atomic(Path(args.output), text)
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.study: error: {error}", file=sys.stderr)
        return 1
    print(f"{len(work) + len(OWN_BENCH)} ngspice runs, report in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
