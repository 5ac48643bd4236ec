import argparse
import sys
from pathlib import Path

# The script runs as `python blocks/ota/study/cmrr/candidates.py`, so the project root is put on
# the path here for bulkdrive.
ROOT = Path(__file__).resolve().parents[4]
sys.path.insert(0, str(ROOT))

from bulkdrive.errors import BulkdriveError  # noqa: E402
from bulkdrive.handcheck import subckt_lines  # noqa: E402
from bulkdrive.netlist import write_atomic  # noqa: E402

# The candidates record a study made on the 11:9 design written one line a device, so they are
# written from that design's netlist, kept beside them, and not from the schematic of today.
FOLDER = Path(__file__).resolve().parent
SOURCE = FOLDER / "drawn.spice"
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1")
PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"


def device(name, drain, gate, source, bulk, flavour, width, length, fingers):
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{flavour} "
            f"L={length:g} W={width:g} nf={fingers} {JUNCTIONS}")


def replaced(lines, name, line):
    out = []
    for old in lines:
        words = old.split()
        if words and words[0].lower() == f"x{name}".lower():
            if line is None:
                raise ValueError(f"{name} is given twice")
            out.append(line)
            line = None
        else:
            out.append(old)
    if line is not None:
        raise ValueError(f"the netlist has no device {name}")
    return out


def loads(lower, upper, well):
    lower_width, lower_length, lower_fingers = lower
    upper_width, upper_length, upper_fingers = upper
    return {
        "M11": device("M11", "xi", "x", "VDD", well, PFET, lower_width, lower_length, lower_fingers),
        "M9": device("M9", "x", "x", "xi", well, PFET, upper_width, upper_length, upper_fingers),
        "M12": device("M12", "yi", "x", "VDD", well, PFET, lower_width, lower_length, lower_fingers),
        "M10": device("M10", "y", "x", "yi", well, PFET, upper_width, upper_length, upper_fingers),
    }


def driver(lower, upper, well, copies=8):
    lower_width, lower_length, lower_fingers = lower
    upper_width, upper_length, upper_fingers = upper
    changed = {
        "M14": device("M14", "oi", "y", "VDD", well, PFET, lower_width * copies, lower_length,
                      lower_fingers * copies),
        "M13": device("M13", "OUT", "nbias", "VSS", "VSS", NFET, 2 * copies, 2, copies),
    }
    added = [device("M15", "OUT", "y", "oi", well, PFET, upper_width * copies, upper_length,
                    upper_fingers * copies),
             device("M16", "nbias", "nbias", "VSS", "VSS", NFET, 2, 2, 1),
             device("M03", "nbias", "IBIAS", "VDD", "VDD", PFET, 9, 2, 1)]
    return changed, added


def well_loop(lower, upper):
    lower_width, lower_length, lower_fingers = lower
    upper_width, upper_length, upper_fingers = upper
    return [device("M17", "xri", "xr", "VDD", "well", PFET, lower_width, lower_length, lower_fingers),
            device("M18", "xr", "xr", "xri", "well", PFET, upper_width, upper_length, upper_fingers),
            device("M19", "xr", "nbias", "VSS", "VSS", NFET, 2, 2, 1),
            device("M20", "well", "VDD", "xr", "VSS", NFET, 1, 8, 1),
            device("M21", "well", "IBIAS", "VDD", "VDD", PFET, 1, 4, 1)]


def level_replica(lower, upper):
    lower_width, lower_length, lower_fingers = lower
    upper_width, upper_length, upper_fingers = upper
    return [device("M17", "leveli", "level", "VDD", "level", PFET, lower_width, lower_length, lower_fingers),
            device("M18", "level", "level", "leveli", "level", PFET, upper_width, upper_length, upper_fingers),
            device("M19", "level", "nbias", "VSS", "VSS", NFET, 2, 2, 1)]


def well_driven(lower, upper, driver_on_well):
    lower_width, lower_length, lower_fingers = lower
    upper_width, upper_length, upper_fingers = upper
    changed = {
        "M11": device("M11", "xi", "level", "VDD", "x", PFET, lower_width, lower_length, lower_fingers),
        "M9": device("M9", "x", "level", "xi", "x", PFET, upper_width, upper_length, upper_fingers),
        "M12": device("M12", "yi", "level", "VDD", "x", PFET, lower_width, lower_length, lower_fingers),
        "M10": device("M10", "y", "level", "yi", "x", PFET, upper_width, upper_length, upper_fingers),
    }
    if driver_on_well:
        gate, well = "level", "y"
    else:
        gate, well = "y", "x"
    changed["M14"] = device("M14", "oi", gate, "VDD", well, PFET, lower_width * 8, lower_length, lower_fingers * 8)
    changed["M13"] = device("M13", "OUT", "nbias", "VSS", "VSS", NFET, 16, 2, 8)
    added = [device("M15", "OUT", gate, "oi", well, PFET, upper_width * 8, upper_length, upper_fingers * 8),
             device("M16", "nbias", "nbias", "VSS", "VSS", NFET, 2, 2, 1),
             device("M03", "nbias", "IBIAS", "VDD", "VDD", PFET, 9, 2, 1)]
    return changed, added + level_replica(lower, upper)


def candidate(text, changed=None, added=(), header=""):
    lines = subckt_lines(text)[:-1]
    for name, line in (changed or {}).items():
        lines = replaced(lines, name, line)
    lines += list(added)
    return f"* {header}\n* written by blocks/ota/study/cmrr/candidates.py from the drawn netlist\n" + \
        "\n".join(lines) + "\n.ends\n"


def candidates(text):
    present = ((18, 2, 2), (36, 1, 4))
    quarter = ((9, 4, 1), (18, 1, 2))
    level = ((9, 8, 1), (18, 1, 2))
    result = {}

    changed, added = driver(*present, "VDD")
    result["driver"] = candidate(text, changed, added,
                                 "attempt 1a, the PMOS driver of 8 load composites with its NMOS sink")

    changed, added = driver(*quarter, "VDD")
    changed.update(loads(*quarter, "VDD"))
    result["driver_level"] = candidate(text, changed, added,
                                       "attempt 1b, 1a with the loads at 9/4 under 18/1")

    changed, added = driver(*level, "well")
    changed.update(loads(*level, "well"))
    result["driver_level_well"] = candidate(text, changed, added + well_loop(*level),
                                            "attempt 1c, 1a with the loads at 9/8 under 18/1 on a "
                                            "well that a replica loop biases")

    narrower = dict(changed)
    narrower["M7b"] = device("M7b", "p2", "g7", "VSS", "VSS", NFET, 20, 2, 10)
    narrower["M8b"] = device("M8b", "p1", "g8", "VSS", "VSS", NFET, 20, 2, 10)
    result["driver_level_well_11_10"] = candidate(text, narrower, added + well_loop(*level),
                                                  "attempt 1d, 1c with the lower rows at 11:10")

    well_changed, well_added = well_driven(*level, False)
    result["well_driven"] = candidate(text, well_changed, well_added,
                                      "attempt 2a, the loads driven through their well at X, gates at a "
                                      "replica level, with the PMOS driver of 1a")
    well_changed, well_added = well_driven(*level, True)
    result["well_driven_driver"] = candidate(text, well_changed, well_added,
                                             "attempt 2b, 2a with the driver driven through its own well at Y")

    tracking = dict(changed)
    tracking["M1"] = device("M1", "p1", "gate", "tail", "INN", PFET, 40, 1, 8)
    tracking["M2"] = device("M2", "p2", "gate", "tail", "INP", PFET, 40, 1, 8)
    result["tracking_gate"] = candidate(
        text, tracking,
        added + well_loop(*level) + [device("M22", "gate", "gate", "tail", "tail", PFET, 5, 1, 1),
                                     device("M23", "gate", "nbias", "VSS", "VSS", NFET, 2, 2, 1)],
        "attempt 3a, 1c with the pair's gates on a replica diode from the tail")

    larger = dict(changed)
    larger["M01"] = device("M01", "g7", "IBIAS", "VDD", "VDD", PFET, 36, 8, 4)
    larger["M02"] = device("M02", "g8", "IBIAS", "VDD", "VDD", PFET, 36, 8, 4)
    result["larger_bias"] = candidate(text, larger, added + well_loop(*level),
                                      "attempt 3b, 1c with M01 and M02 at 36/8, four times their area")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the CMRR study's candidate netlists")
    parser.add_argument("--source", default=str(SOURCE))
    parser.add_argument("-o", "--output", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
    except OSError as error:
        print(f"candidates: cannot read the source netlist {args.source} ({error.strerror})", file=sys.stderr)
        return 1
    try:
        written = candidates(text)
    except BulkdriveError as error:
        print(f"candidates: {args.source}: {error}", file=sys.stderr)
        return 1
    for name, netlist in written.items():
        write_atomic(Path(args.output) / f"{name}.spice", netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
