import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import handcheck, schematic, sim, study, tech
from .errors import BulkdriveError, StudyError

NETLIST = Path("build/netlist/ota.spice")
TEMPLATE = Path("blocks/ota/study/cmrr.spice")
BUILD = Path("build/cmrr")
LIMITS = Path("signoff/ota.limits.toml")
GLOBALS = "libs.tech/combined/continuous/models_global.spice"
CELL = "ota"
CORNER = "tt_27"
VICM = 0.3
STEP = 0.02
PAIR = ("xm1", "xm2")
HELD_WITHIN = 0.01
E_LIMIT = 0.29
REQUIRED = ("e", "vout", "tail", "gain_db", "cm_ratio")

# Surface potential of the input wells, 2 UT ln(ndep / ni) at 27 C with the ndep of every
# plowvt_model bin of the kit, 1.7e17 cm-3, and ni = 1.0e10 cm-3.
TWICE_FERMI = 2 * 0.025852 * math.log(1.7e17 / 1.0e10)

SHORT_FORM = ("tt_27", "ss_m20", "ff_85", "sf_m20", "fs_85")


@dataclass(frozen=True)
class Device:
    """A MOS device, its width the sum of its units' widths, with the instance names of its units."""
    name: str
    flavour: str
    width: float
    length: float
    units: tuple = ()


@dataclass(frozen=True)
class Point:
    e: float
    vout: float
    tail: float
    gain_db: float
    cm_ratio: float
    n: float = math.nan


def mismatch_constants(root=None):
    """The kit's threshold mismatch constant (V um) of each MOS flavour, from its global models."""
    path = (root or tech.pdk_root()) / GLOBALS
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the kit's global models {path} ({error.strerror})")
    found = dict(re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*(" + sim.NUMBER + ")", text))
    if not found:
        raise StudyError(f"{path} gives no sw_mm_vth0 constant")
    return {flavour: float(value) for flavour, value in found.items()}


def sigma(device, constants):
    if device.flavour not in constants:
        raise StudyError(f"{device.name}: the kit gives no threshold mismatch for {device.flavour}")
    return constants[device.flavour] / math.sqrt(device.width * device.length)


def devices(text, cell=CELL):
    """Each MOS device of cell once, its units taken together, in the order of the netlist."""
    units = {}
    lines = handcheck.subckt_lines(text, cell)
    for mos in handcheck.mos_devices(lines):
        line = next(line for line in lines if line.split()[0].lower() == mos.name)
        parameters = schematic.read_instance(line).parameters
        try:
            width, length = float(parameters["w"]), float(parameters["l"])
        except (KeyError, ValueError):
            raise StudyError(f"{mos.name}: cannot read a plain W and L from {line!r}")
        flavour = mos.model.removeprefix(sim.MOS_PREFIX)
        units.setdefault(schematic.device_name(mos.name), []).append(Device(mos.name, flavour, width, length))

    found = []
    for name, parts in units.items():
        shapes = sorted({(part.flavour, part.length) for part in parts})
        if len(shapes) != 1:
            raise StudyError(f"{name}: its units differ in flavour or length ("
                             + ", ".join(f"{part.name} a {part.flavour} of L={part.length:g}" for part in parts)
                             + "), so they make no one device")
        flavour, length = shapes[0]
        found.append(Device(name, flavour, sum(part.width for part in parts), length,
                            tuple(part.name for part in parts)))
    return found


def unit_names(device):
    return device.units or (device.name,)


def shift_lines(device, amount, cell_instance="xdut"):
    """Control lines that raise the threshold of every unit of a device by amount."""
    lines = []
    for unit in unit_names(device):
        vector = f"@m.{cell_instance}.{unit}.m{sim.MOS_PREFIX}{device.flavour}[delvto]"
        lines += [f"let shifted = {vector} + {amount!r}", f"alter {vector} = $&shifted"]
    return "\n".join(lines)


def parse(output, source):
    return study.parse_values(output, source, REQUIRED, ())


def held(values, vdd, source):
    if abs(values["vout"] - vdd / 2) > HELD_WITHIN:
        raise StudyError(f"{source}: OUT rests at {values['vout']:.4f} V, more than "
                         f"{HELD_WITHIN * 1e3:g} mV from VDD/2, so the point is not held")
    if abs(values["e"]) > E_LIMIT:
        raise StudyError(f"{source}: the loop's input difference {values['e']:.3f} V is at its limit")


def pair_devices(text, cell=CELL):
    found = {device.name: device for device in devices(text, cell)}
    missing = [name for name in PAIR if name not in found]
    if missing:
        raise StudyError(f"the subcircuit {cell} holds no {' or '.join(missing)} of the input pair")
    return [found[name] for name in PAIR]


def slope_factor(op, pair):
    """n = 1 + gmb / gm of each device of the pair, its units taken together, averaged over the two."""
    points = [handcheck.grouped(op, unit_names(device)) for device in pair]
    factors = [1 + point.gmbs / point.gm for point in points]
    return sum(factors) / len(factors)


def run_point(text, corner, folder, vicm=VICM, device=None, amount=0.0, template=TEMPLATE):
    try:
        bench = Path(template).read_text()
    except OSError as error:
        raise StudyError(f"cannot read the bench {template} ({error.strerror})")
    deck = study.fill(bench, {
        "MODELS": study.models(corner), "TEMP": f"{corner.temp:g}", "DESIGN": text.strip(),
        "VDD": f"{corner.vdd:g}", "VICM": f"{vicm:g}",
        "SHIFT": shift_lines(device, amount) if device else "* no shift", "DUMP": "* op dump"})
    pair = pair_devices(text)
    dumped = [(f"xdut.{unit}", f"m.xdut.{unit}.m{sim.MOS_PREFIX}{member.flavour}")
              for member in pair for unit in unit_names(member)]
    deck = deck.replace("* op dump", "\n".join(sim.dump_lines(dumped)), 1)
    folder = Path(folder)
    dump = folder / sim.OP_DUMP
    if dump.exists():
        dump.unlink()
    output = sim.run(deck, folder)
    values = parse(output, folder / sim.LOG)
    held(values, corner.vdd, folder / sim.DECK)
    return Point(values["e"], values["vout"], values["tail"], values["gain_db"], values["cm_ratio"],
                 slope_factor(sim.read_op(dump), pair))


def slope(low, high, step=2 * STEP):
    """d ln(differential gain) / d vicm from two points 2 STEP apart."""
    return (high.gain_db - low.gain_db) / 20 * math.log(10) / step


def hand_slope(point, vicm=VICM):
    """The same slope from the body effect of the pair alone.

    At a fixed current ln(gmb), with gmb = (n - 1) gm, falls by 1 / (2 n (2 phiF + VWS)) per volt
    of well-to-source voltage, and the tail follows the wells by (n - 1) / n, so VWS moves by
    1 / n of vicm.
    """
    well_source = vicm - point.tail
    if TWICE_FERMI + well_source <= 0:
        raise StudyError(f"the wells sit {-well_source:.3f} V below the tail, past the surface potential")
    return -1 / (2 * point.n ** 2 * (TWICE_FERMI + well_source))


def ranked(contributions):
    return sorted(contributions, key=lambda item: (-abs(item[2]), item[0].name))


def one_device(netlist, corner_name=CORNER, jobs=2, build=BUILD, limits=LIMITS):
    text = Path(netlist).read_text()
    corner = next((c for c in study.read_corners(limits) if c.name == corner_name), None)
    if corner is None:
        raise StudyError(f"{limits} has no corner {corner_name}")
    constants = mismatch_constants()
    found = devices(text)
    folder = Path(build) / "devices" / corner.name

    def point(job):
        name, device, vicm = job
        amount = sigma(device, constants) if device else 0.0
        return run_point(text, corner, folder / name, vicm, device, amount)

    jobs_list = [("nominal", None, VICM), ("low", None, VICM - STEP), ("high", None, VICM + STEP)]
    jobs_list += [(device.name, device, VICM) for device in found]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        points = list(pool.map(point, jobs_list))
    nominal, low, high = points[:3]
    contributions = [(device, sigma(device, constants), shifted.cm_ratio - nominal.cm_ratio,
                      shifted.e - nominal.e) for device, shifted in zip(found, points[3:])]
    return nominal, slope(low, high), hand_slope(nominal), ranked(contributions)


def label(name):
    return "M" + name[2:] if name.startswith("xm") else name


def devices_report(nominal, measured, hand, contributions, netlist, corner=CORNER):
    total = math.sqrt(sum(change ** 2 for _, _, change, _ in contributions))
    offset = math.sqrt(sum(moved ** 2 for _, _, _, moved in contributions))
    lines = [f"One-device mismatch at {corner} on {netlist}: each device's threshold (delvto) raised by "
             "the kit's one sigma alone.", "",
             "| device | flavour | W/L | sigma (mV) | shift of e (mV) | shift of the ratio | share |",
             "|---|---|---|---|---|---|---|"]
    for device, spread, change, moved in contributions:
        share = (change / total) ** 2 * 100 if total else 0.0
        lines.append(f"| {label(device.name)} | {device.flavour} | "
                     f"{device.width:g}/{device.length:g} | {spread * 1e3:.2f} | {moved * 1e3:+.2f} | "
                     f"{change:+.3e} | {share:.1f} % |")
    lines += ["", f"root sum of squares of the ratio's shifts: {total:.3e} ({-20 * math.log10(total):.1f} dB)"
              if total else "root sum of squares of the ratio's shifts: 0",
              f"root sum of squares of the shifts of e: {offset * 1e3:.2f} mV",
              f"nominal: e = {nominal.e * 1e3:+.3f} mV, common-mode over differential gain {nominal.cm_ratio:+.3e}, "
              f"tail {nominal.tail:.4f} V, n of the pair {nominal.n:.3f}",
              f"slope d ln(gain) / d vicm: {measured:+.3f} /V from vicm {VICM - STEP:g} and {VICM + STEP:g} V, "
              f"{hand:+.3f} /V by hand from the pair's body effect",
              f"e times the slope: {nominal.e * measured:+.3e} (measured slope), "
              f"{nominal.e * hand:+.3e} (hand slope), against {nominal.cm_ratio:+.3e} from the run"]
    return "\n".join(lines)


# rows of a signoff run

def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    try:
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise StudyError(f"cannot read {path} ({error.strerror})")
    values = {}
    for number, row in enumerate(rows, 2):
        try:
            values[row["row"], row["where"]] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path}:{number}: cannot read {row}")
    if not values:
        raise StudyError(f"{path} holds no value")
    return values


def run_log(run, bench, where):
    path = Path(run) / "spec" / bench / where / "run.log"
    try:
        return path.read_text(), path
    except OSError as error:
        raise StudyError(f"cannot read {path} ({error.strerror})")


def run_figures(run, bench, where, required):
    text, path = run_log(run, bench, where)
    return study.parse_values(text, path, required, ())


# signoff leaves a row out of values.csv at every corner when one of its runs gives no
# value, so the other corners' figures are read from their run logs.
LOGGED = {"gain": ("ac", "gain_db"), "ugf": ("ac", "ugf_hz"), "pm": ("ac", "pm_deg"),
          "idd": ("op", "idd_a"), "gain_rails": ("ac", "gain_db"), "cmrr": ("cmrr", "cmrr_db")}


def logged_value(run, row, where):
    """A figure from its run's log, or no value where ngspice reported an error, which voids the run."""
    bench, key = LOGGED[row]
    folder = where.replace(" vicm=", "_vicm_").replace(" ", "_")
    text, path = run_log(run, bench, folder)
    if sim.error_lines(text):
        return math.nan
    value = study.parse_values(text, path, (), (key,))[key]
    return math.nan if value is None else value


def rows(run, corners=SHORT_FORM):
    values = read_values(run)
    table = []
    for corner in corners:
        cells = {}
        for row, where in (("gain", corner), ("ugf", corner), ("pm", corner), ("idd", corner),
                           ("rail_low", f"{corner} vicm=0.0"), ("rail_high", f"{corner} vicm=0.6"),
                           ("cmrr", corner)):
            name = "gain_rails" if row.startswith("rail") else row
            cells[row] = values.get((name, where), math.nan)
            if math.isnan(cells[row]):
                cells[row] = logged_value(run, name, where)
        logged = run_figures(run, "cmrr", corner, ("cm_phase_deg", "e_v"))
        cells["cm_phase"] = logged["cm_phase_deg"]
        cells["e"] = logged["e_v"]
        table.append((corner, cells))
    return table


def samples(run):
    values = read_values(run)
    found = []
    for (row, where), value in values.items():
        if row != "cmrr_mc":
            continue
        logged = run_figures(run, "cmrr", where.replace(" ", "_"), ("e_v", "cm_ratio"))
        found.append((where, value, logged["e_v"], logged["cm_ratio"]))
    if not found:
        raise StudyError(f"{run} holds no cmrr_mc value")
    return sorted(found, key=lambda item: (item[1], item[0]))


def number(value, scale=1.0, digits=1):
    return "no value" if math.isnan(value) else f"{value * scale:.{digits}f}"


def rows_report(run, name):
    lines = [f"{name}, from {run}", "",
             "| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | "
             "CMRR (dB) | common-mode phase (deg) | e (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, cells in rows(run):
        lines.append(f"| {corner} | {number(cells['gain'])} | {number(cells['ugf'], 1e-3, 2)} | "
                     f"{number(cells['pm'])} | {number(cells['idd'], 1e9, 0)} | "
                     f"{number(cells['rail_low'])}, {number(cells['rail_high'])} | {number(cells['cmrr'])} | "
                     f"{number(cells['cm_phase'])} | {number(cells['e'], 1e3, 2)} |")
    found = samples(run)
    lines += ["", "CMRR over the samples at tt_27 (dB): " + ", ".join(number(value) for _, value, _, _ in found)]
    lines.append("common-mode ratio over e in each sample (/V): " +
                 ", ".join(f"{ratio / e:+.2f}" if e else "no value" for _, _, e, ratio in found))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulkdrive.cmrr", description="the CMRR study of the OTA")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("devices", help="one-device mismatch runs and the slope of the gain")
    one.add_argument("--netlist", default=str(NETLIST))
    one.add_argument("--corner", default=CORNER)
    one.add_argument("--build", default=str(BUILD))
    one.add_argument("-j", "--jobs", type=int, default=2)
    table = commands.add_parser("rows", help="every row of a signoff run of signoff/ota.toml by corner")
    table.add_argument("run")
    table.add_argument("--name", default="run")
    args = parser.parse_args(argv)
    try:
        if args.command == "devices":
            nominal, measured, hand, contributions = one_device(args.netlist, args.corner, args.jobs, args.build)
            print(devices_report(nominal, measured, hand, contributions, args.netlist, args.corner))
        else:
            print(rows_report(args.run, args.name))
    except BulkdriveError as error:
        print(f"bulkdrive.cmrr: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
