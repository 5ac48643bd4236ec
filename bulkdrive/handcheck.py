import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import schematic, sim, study
from .errors import BulkdriveError, HandCheckError
from .netlist import write_atomic
from .provenance import stamp

NETLIST = Path("build/netlist/ota.spice")
AC_BENCH = Path("benches/ota/ac.sp")
OP_BENCH = Path("benches/ota/op.sp")
REPORT = Path("doc/reports/ota-handcheck.md")
BUILD = Path("build/handcheck")
GENERATOR = "make handcheck (python -m bulkdrive.handcheck)"
CORNER = "tt"
TEMP = 27
VDD = 0.6
LOAD = 15e-12
GROUNDED = ("vdd", "vss", "inn")
DRIVEN = "inp"
INSTANCE = "xdut"
OPTIONAL = ("ugf_hz", "pm_deg")

# M7b and M8b at 10 units in place of 5, a ratio of 12:10, the variant that keeps INP
# non-inverting at the five corners in the variant runs of doc/reports/ota-schematic.md.
VARIANT = (("XM7b ", "W=10 ", "W=20 "), ("XM7b ", "nf=5 ", "nf=10 "),
           ("XM8b ", "W=10 ", "W=20 "), ("XM8b ", "nf=5 ", "nf=10 "))

AC_PROBES = """let hand_gain_db = gain[0]
let second_stage = v(out) / v(xdut.y)
let hand_second_gain = real(second_stage[0])
let hand_capacitance = abs(imag(i(vcheck)[0])) / (2 * pi * real(frequency[0]))
let hand_resistance = -1 / real(i(vresistor)[0])
print hand_gain_db hand_second_gain hand_capacitance hand_resistance"""


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


def subckt_lines(text, cell="ota"):
    """The logical lines of one subcircuit; a missing or unclosed one fails."""
    lines = sim._logical_lines(text)
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.IGNORECASE)]
    if len(start) != 1:
        raise HandCheckError(f"the netlist holds {len(start)} subcircuits named {cell}, not one")
    for end in range(start[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start[0]:end + 1]
    raise HandCheckError(f"the subcircuit {cell} has no .ends line")


def mos_devices(lines):
    devices = []
    for line in lines[1:-1]:
        instance = schematic.read_instance(line)
        model = instance.model.lower()
        if not (model.startswith(sim.MOS_PREFIX) and "fet" in model):
            continue
        if len(instance.nets) != 4:
            raise HandCheckError(f"cannot read the four nets of {line!r}")
        devices.append(Mos(instance.name.lower(), *(net.lower() for net in instance.nets), model))
    if not devices:
        raise HandCheckError("the subcircuit holds no MOS device")
    return devices


def small_signal(devices, op, driven=DRIVEN, grounded=GROUNDED, held=()):
    """Node voltages for 1 V on the driven net, from each device's gm, gmbs and gds.

    Nets in grounded, and those in held, sit at 0 V. Returns the voltages by net, and the
    current that the devices draw from the driven net and from each held net.
    """
    fixed = set(grounded) | set(held) | {driven}
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)} - fixed)
    index = {net: i for i, net in enumerate(nets)}
    matrix = numpy.zeros((len(nets), len(nets)))
    vector = numpy.zeros(len(nets))
    sunk = {net: 0.0 for net in (*held, driven)}

    def voltage_terms(net, weight, row, sign):
        if net in index:
            matrix[row, index[net]] += sign * weight
        elif net == driven:
            vector[row] -= sign * weight

    terms = []
    for device in devices:
        point = op[f"{INSTANCE}.{device.name}"]
        terms.append((device, ((device.gate, point.gm), (device.bulk, point.gmbs), (device.drain, point.gds),
                               (device.source, -(point.gm + point.gmbs + point.gds)))))
    for device, parts in terms:
        for node, sign in ((device.drain, 1.0), (device.source, -1.0)):
            if node in index:
                for net, weight in parts:
                    voltage_terms(net, weight, index[node], sign)
    try:
        solution = numpy.linalg.solve(matrix, vector)
    except numpy.linalg.LinAlgError:
        raise HandCheckError("the small-signal network has no single solution")
    voltages = {net: float(solution[index[net]]) for net in nets}
    voltages.update({net: 0.0 for net in fixed})
    voltages[driven] = 1.0
    for device, parts in terms:
        current = sum(weight * voltages[net] for net, weight in parts)
        if device.drain in sunk:
            sunk[device.drain] += current
        if device.source in sunk:
            sunk[device.source] -= current
    return voltages, sunk


def fold_conductance(op):
    """G = gm8b + gds8b + gds7a + 2 gm3 - gm7a of the half-circuit in doc/study/topology.md."""
    def point(name):
        return op[f"{INSTANCE}.{name}"]
    return point("xm8b").gm + point("xm8b").gds + point("xm7a").gds + 2 * point("xm3").gm - point("xm7a").gm


def edited(text, edits):
    lines = text.splitlines()
    for start, old, new in edits:
        found = [i for i, line in enumerate(lines) if line.startswith(start)]
        if len(found) != 1 or lines[found[0]].count(old) != 1:
            raise HandCheckError(f"cannot edit '{old.strip()}' of {start.strip()} in the netlist")
        lines[found[0]] = lines[found[0]].replace(old, new)
    return "\n".join(lines) + "\n"


def instance_line(lines, name):
    found = [line for line in lines if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise HandCheckError(f"the netlist holds {len(found)} instances named {name}, not one")
    return found[0]


def check_elements(lines):
    """Copies of one Cc unit and of Rc on test nets, and the number of Cc units."""
    units = [line for line in lines if re.match(r"xcc\d+\s", line, re.IGNORECASE)]
    if not units:
        raise HandCheckError("the netlist holds no Cc unit (XCc1, XCc2 and so on)")
    shapes = {" ".join(line.split()[3:]) for line in units}
    if len(shapes) != 1:
        raise HandCheckError(f"the Cc units differ: {', '.join(sorted(shapes))}")
    unit = units[0].split()
    resistor = instance_line(lines, "XRc").split()
    elements = [" ".join(["XCcheck", "capacitor", "0", *unit[3:]]),
                "vcheck capacitor 0 dc 0 ac 1",
                " ".join(["XRcheck", "resistor", "0", "0", *resistor[4:]]),
                "vresistor resistor 0 dc 0 ac 1"]
    return "\n".join(elements), len(units)


def bench_deck(bench, netlist, extra="", probes=""):
    """The bench with the kit's models, VDD and temperature, the netlist and extra elements."""
    title, _, body = bench.partition("\n")
    header = [title, f".temp {TEMP}", f".param vdd={VDD}", netlist.strip(), extra]
    if probes:
        anchor = "print loop_gain phase_low_deg\n"
        if body.count(anchor) != 1:
            raise HandCheckError(f"the ac bench has no single line '{anchor.strip()}' to probe after")
        body = body.replace(anchor, anchor + probes + "\n")
        devices = sim.mos_devices("\n".join([title, netlist, body]))
        anchor = "\nop\n"
        if body.count(anchor) != 1:
            raise HandCheckError("the ac bench has no single 'op' line to dump after")
        body = body.replace(anchor, anchor + "\n".join(sim.dump_lines(devices)) + "\n")
    return sim.with_models("\n".join(header) + "\n" + body, CORNER)


@dataclass
class Check:
    idd: float
    branches: float
    gain: float
    phase: float
    hand_gain: float
    second: float
    hand_second: float
    fold: float
    transconductance: float
    output_conductance: float
    capacitance: float
    resistance: float
    gm14: float
    printed: dict

    @property
    def hand_ugf(self):
        return abs(self.transconductance) / (2 * math.pi * self.capacitance)

    @property
    def output_pole(self):
        return self.gm14 / (2 * math.pi * LOAD)

    @property
    def zero(self):
        """The zero of Rc and Cc, negative in the right half plane."""
        difference = self.resistance - 1 / self.gm14
        return math.inf if difference == 0 else 1 / (2 * math.pi * self.capacitance * difference)

    def hand_margin(self, frequency):
        return 90 - math.degrees(math.atan(frequency / self.output_pole)) + math.degrees(math.atan(frequency / self.zero))


def check(netlist_text, name, ac_bench, op_bench):
    lines = subckt_lines(netlist_text)
    devices = mos_devices(lines)
    elements, units = check_elements(lines)
    folder = BUILD / name

    op_output = sim.run(bench_deck(op_bench, netlist_text), folder / "op")
    idd = study.parse_values(op_output, f"{name} op", ("idd_a",), ())["idd_a"]

    dump = folder / "ac" / sim.OP_DUMP
    if dump.exists():
        dump.unlink()
    ac_output = sim.run(bench_deck(ac_bench, netlist_text, elements, AC_PROBES), folder / "ac")
    printed = study.parse_values(ac_output, f"{name} ac", ("gain_db", "phase_low_deg", "e_v", "hand_gain_db",
                                                            "hand_second_gain", "hand_capacitance",
                                                            "hand_resistance"), OPTIONAL)
    op = sim.read_op(dump)

    voltages, _ = small_signal(devices, op)
    _, sunk = small_signal(devices, op, held=("y",))
    _, loaded = small_signal(devices, op, driven="y", grounded=GROUNDED + (DRIVEN,))
    gm14 = op[f"{INSTANCE}.xm14"].gm
    return Check(
        idd=idd,
        branches=sum(op[f"{INSTANCE}.{device.name}"].id for device in devices if device.source == "vdd"),
        gain=10 ** (printed["hand_gain_db"] / 20),
        phase=printed["phase_low_deg"],
        hand_gain=voltages["out"],
        second=printed["hand_second_gain"],
        hand_second=-gm14 / (op[f"{INSTANCE}.xm13"].gds + op[f"{INSTANCE}.xm14"].gds),
        fold=fold_conductance(op),
        transconductance=sunk["y"],
        output_conductance=loaded["y"],
        capacitance=units * printed["hand_capacitance"],
        resistance=printed["hand_resistance"],
        gm14=gm14,
        printed=printed)


def signed_gain(check):
    sign = 1 if abs(check.phase) < 90 else -1
    return sign * check.gain


def report(drawn, variant, made, netlist):
    def row(*cells):
        return "| " + " | ".join(cells) + " |"

    lines = [f"<!-- generated by {GENERATOR}; do not edit by hand -->", "",
             "# Hand checks of the OTA schematic at tt, 27 C", "",
             f"Made by `{GENERATOR}` on {made[0]} at {made[1]}, from `{netlist}` and the benches "
             f"`{OP_BENCH}` and `{AC_BENCH}` at tt, 27 C and 0.6 V with the kit's `.lib` tt section, "
             "the section signoff loads. Gains are signed, from INP at 1 mHz, and the hand column uses "
             "only the gm, gmbs and gds of the operating point that the same run dumps "
             "(`bulkdrive.sim`). The variant has M7b and M8b at 10 units in place of 5. Where the hand "
             "gain is negative, INP inverts and neither the bench nor the hand check gives a UGF or a "
             "phase margin.", "",
             row("figure", "drawn, by hand", "drawn, simulated", "variant, by hand", "variant, simulated"),
             "|---|---|---|---|---|"]

    def number(value, scale=1.0, digits=1):
        return "none" if value is None else f"{value * scale:.{digits}f}"

    def pair(check, hand, simulated, scale=1.0, digits=1):
        return [number(hand(check), scale, digits), number(simulated(check), scale, digits)]

    entries = [
        ("idd (nA), branch sum against the op bench", lambda c: c.branches, lambda c: c.idd, 1e9, 1),
        ("second stage v(out)/v(y), -gm14/(gds13 + gds14)", lambda c: c.hand_second, lambda c: c.second, 1, 1),
        ("gain v(out)/v(inp), nodal solve against AC", lambda c: c.hand_gain, signed_gain, 1, 0),
        ("phase of the gain at 1 mHz (deg)", lambda c: 0.0 if c.hand_gain > 0 else 180.0,
         lambda c: c.phase, 1, 1),
        ("fold conductance G (uS)", lambda c: c.fold, lambda c: None, 1e6, 3),
        ("Gm, drawn from Y held at 0 V (uS)", lambda c: c.transconductance, lambda c: None, 1e6, 3),
        ("conductance at Y with the inputs at rest (nS)", lambda c: c.output_conductance, lambda c: None, 1e9, 2),
        ("UGF (kHz), Gm/(2 pi Cc) against the bench", lambda c: c.hand_ugf if c.hand_gain > 0 else None,
         lambda c: c.printed.get("ugf_hz"), 1e-3, 2),
        ("phase margin (deg), output pole and zero against the bench",
         lambda c: c.hand_margin(c.hand_ugf) if c.hand_gain > 0 else None,
         lambda c: c.printed.get("pm_deg"), 1, 1),
    ]
    for label, hand, simulated, scale, digits in entries:
        lines.append(row(label, *pair(drawn, hand, simulated, scale, digits),
                         *pair(variant, hand, simulated, scale, digits)))

    lines += ["", row("element", "drawn", "variant"), "|---|---|---|"]
    for label, pick, scale, digits in (("Cc (pF), six units measured in the run", lambda c: c.capacitance, 1e12, 2),
                                       ("Rc (MOhm), measured in the run", lambda c: c.resistance, 1e-6, 3),
                                       ("gm14 (uS)", lambda c: c.gm14, 1e6, 3),
                                       ("output pole gm14/(2 pi CL) (kHz)", lambda c: c.output_pole, 1e-3, 1),
                                       ("zero 1/(2 pi Cc (Rc - 1/gm14)) (kHz)", lambda c: c.zero, 1e-3, 1),
                                       ("e of the DC loop (mV)", lambda c: c.printed["e_v"], 1e3, 3)):
        lines.append(row(label, number(pick(drawn), scale, digits), number(pick(variant), scale, digits)))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.handcheck",
                                     description="hand checks of the OTA schematic at tt, 27 C")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("-o", "--output", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist).read_text()
        ac_bench = AC_BENCH.read_text()
        op_bench = OP_BENCH.read_text()
        drawn = check(netlist, "drawn", ac_bench, op_bench)
        variant = check(edited(netlist, VARIANT), "variant", ac_bench, op_bench)
        write_atomic(args.output, report(drawn, variant, stamp([args.output]), args.netlist))
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.handcheck: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
