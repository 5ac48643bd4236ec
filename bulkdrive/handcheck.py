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
BENCHES = {name: Path(f"benches/ota/{name}.sp") for name in ("op", "ac", "cmrr", "psrr", "noise", "slew", "offset")}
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
PAIR = ("xm1", "xm2")
LOWER_FOLD = ("xm7a", "xm7b", "xm8a", "xm8b")

CHARGE = 1.602176634e-19

# M1 at 10 units of 5/1 in place of 8, 25 % wider than M2 in units of the same width, the
# imbalance of tests/cases/ota_m1_wider.patch. A wider unit would also change M1's threshold.
WIDER = ("XM1", 10)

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


def device_units(devices, name):
    """The elements of a device: its units, which share its four nets, or the device alone."""
    found = [device for device in devices if device.name == name or schematic.device_name(device.name) == name]
    if not found:
        raise HandCheckError(f"the netlist holds no device {name}")
    nets = {(device.drain, device.gate, device.source, device.bulk) for device in found}
    if len(nets) != 1:
        raise HandCheckError(f"the units of {name} do not share their nets: "
                             + ", ".join(f"{device.name} on {device.drain} {device.gate} {device.source} "
                                         f"{device.bulk}" for device in found))
    return found


@dataclass(frozen=True)
class Parallel:
    """The operating point of parallel units taken as one device."""
    gm: float
    gmbs: float
    gds: float
    id: float


def grouped(op, names, instance=INSTANCE):
    """gm, gmbs, gds and id summed over the units named, of the operating point of instance."""
    if not names:
        raise HandCheckError("no unit to take together")
    points = [op[f"{instance}.{name}"] for name in names]
    return Parallel(*(sum(getattr(point, key) for point in points) for key in ("gm", "gmbs", "gds", "id")))


def device_point(devices, op, name):
    return grouped(op, [device.name for device in device_units(devices, name)])


def solve(devices, op, fixed, injected=()):
    """Node voltages from each element's gm, gmbs and gds, with the nets of fixed held.

    fixed maps a net to its voltage. injected holds (name, current) pairs, each a current in
    parallel with the channel of the element or device named, in the sense of its drain
    current, into the drain. Returns the voltages by net, and the current that the elements
    draw from each fixed net.
    """
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)} - set(fixed))
    index = {net: i for i, net in enumerate(nets)}
    matrix = numpy.zeros((len(nets), len(nets)))
    vector = numpy.zeros(len(nets))

    terms = []
    for device in devices:
        point = op[f"{INSTANCE}.{device.name}"]
        terms.append((device, ((device.gate, point.gm), (device.bulk, point.gmbs), (device.drain, point.gds),
                               (device.source, -(point.gm + point.gmbs + point.gds)))))
    for device, parts in terms:
        for node, sign in ((device.drain, 1.0), (device.source, -1.0)):
            if node in index:
                for net, weight in parts:
                    if net in index:
                        matrix[index[node], index[net]] += sign * weight
                    else:
                        vector[index[node]] -= sign * weight * fixed[net]
    for name, current in injected:
        device = device_units(devices, name)[0]
        # The units share the drain and source, so the whole current goes in at the first.
        for node, sign in ((device.drain, 1.0), (device.source, -1.0)):
            if node in index:
                vector[index[node]] -= sign * current
    try:
        solution = numpy.linalg.solve(matrix, vector)
    except numpy.linalg.LinAlgError:
        raise HandCheckError("the small-signal network has no single solution")
    voltages = {net: float(solution[index[net]]) for net in nets}
    voltages.update(fixed)

    sunk = {net: 0.0 for net in fixed}
    for device, parts in terms:
        current = sum(weight * voltages[net] for net, weight in parts)
        if device.drain in sunk:
            sunk[device.drain] += current
        if device.source in sunk:
            sunk[device.source] -= current
    return voltages, sunk


def small_signal(devices, op, driven=DRIVEN, grounded=GROUNDED, held=()):
    """Node voltages for 1 V on the driven net, from each device's gm, gmbs and gds.

    Nets in grounded, and those in held, sit at 0 V. Returns the voltages by net, and the
    current that the devices draw from the driven net and from each held net.
    """
    fixed = {net: 0.0 for net in (*grounded, *held)}
    fixed[driven] = 1.0
    voltages, sunk = solve(devices, op, fixed)
    return voltages, {net: sunk[net] for net in (*held, driven)}


def fold_conductance(devices, op):
    """G = gm8b + gds8b + gds7a + 2 gm3 - gm7a of the half-circuit in doc/study/topology.md."""
    def point(name):
        return device_point(devices, op, name)
    return point("xm8b").gm + point("xm8b").gds + point("xm7a").gds + 2 * point("xm3").gm - point("xm7a").gm


def wider(text, device=WIDER[0], count=WIDER[1]):
    """The netlist with one device at more units of its own size, and the factor that widens it by."""
    found = device_units(mos_devices(subckt_lines(text)), device.lower())
    plain = [unit.name for unit in found if schematic.device_name(unit.name) == unit.name]
    if plain:
        raise HandCheckError(f"{plain[0]} is not written as units, so no unit can be added to it")
    return schematic.resized(text, {device: count}), count / len(found)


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


def device_noise_deck(lines, devices, op):
    """Each MOS device alone, at its drain current in the OTA, its gate held by a DC loop.

    The well sits at the source, and the drain at the gate's voltage.
    """
    body = [f"* drain noise of each OTA device alone at 1 Hz", f".temp {TEMP}", f"vdd vdd 0 {VDD}"]
    control = [".control", "set numdgt=7", "op"]
    for number, device in enumerate(devices):
        instance = schematic.read_instance(instance_line(lines, device.name))
        parameters = " ".join(f"{key}={value}" for key, value in instance.parameters.items())
        current = abs(op[f"{INSTANCE}.{device.name}"].id)
        rail, sink = ("vdd", f"d{number} 0") if "pfet" in device.model else ("0", f"vdd d{number}")
        body += [f"xn{number} d{number} g{number} {rail} {rail} {instance.model} {parameters}",
                 f"i{number} {sink} {current!r}",
                 f"l{number} d{number} h{number} 1e12",
                 f"c{number} h{number} {rail} 1e3",
                 f"v{number} g{number} h{number} dc 0 ac 1"]
        control += [f"let gm_{number} = @m.xn{number}.m{device.model}[gm]",
                    f"echo \"gm_{number} = $&gm_{number}\"",
                    f"noise v(d{number}) v{number} lin 1 1 1",
                    "let gate = inoise_spectrum",
                    f"echo \"gate_{number} = $&gate\""]
    return "\n".join(body + control + [".endc", ".end"]) + "\n"


def device_noise(lines, devices, op, folder):
    """Drain noise current densities at 1 Hz by device name, gm times the gate noise alone."""
    names = tuple(f"{kind}_{number}" for number in range(len(devices)) for kind in ("gm", "gate"))
    output = sim.run(sim.with_models(device_noise_deck(lines, devices, op), CORNER), folder)
    values = study.parse_values(output, "device noise", names, ())
    return {device.name: values[f"gm_{number}"] * values[f"gate_{number}"] for number, device in enumerate(devices)}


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
    benches: dict
    signs: object
    noise_terms: dict
    pair_thermal: float
    rise_current: float
    units: int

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

    @property
    def hand_noise(self):
        return math.sqrt(sum(term ** 2 for term in self.noise_terms.values()))

    def noise_of(self, names):
        """The noise of every unit of the devices named."""
        terms = {name: [value for unit, value in self.noise_terms.items() if schematic.device_name(unit) == name
                        or unit == name] for name in names}
        missing = [name for name, values in terms.items() if not values]
        if missing:
            raise HandCheckError(f"no noise term of {', '.join(missing)}")
        return math.sqrt(sum(value ** 2 for values in terms.values() for value in values))

    @property
    def hand_rise(self):
        """M13's current into the load and Cc, with Y held near VSS, in V/ms."""
        return self.rise_current / (LOAD + self.capacitance) / 1000



def referred_noise(devices, op, currents):
    """The drain noise current of each device named in currents, referred to INP by the nodal solve."""
    fixed = {net: 0.0 for net in (*GROUNDED, DRIVEN)}
    gain = solve(devices, op, {**fixed, DRIVEN: 1.0})[0]["out"]
    return {name: abs(solve(devices, op, fixed, ((name, current),))[0]["out"] / gain)
            for name, current in currents.items()}


@dataclass
class Point:
    lines: list
    devices: list
    op: object
    printed: dict
    units: int


def held_point(netlist_text, name, benches, build=BUILD):
    """The ac bench's run with the operating point of its held point dumped."""
    lines = subckt_lines(netlist_text)
    devices = mos_devices(lines)
    elements, units = check_elements(lines)
    dump = build / name / "ac" / sim.OP_DUMP
    if dump.exists():
        dump.unlink()
    output = sim.run(bench_deck(benches["ac"], netlist_text, elements, AC_PROBES), build / name / "ac")
    printed = study.parse_values(output, f"{name} ac", ("gain_db", "phase_low_deg", "e_v", "hand_gain_db",
                                                         "hand_second_gain", "hand_capacitance",
                                                         "hand_resistance"), OPTIONAL)
    return Point(lines, devices, sim.read_op(dump), printed, units)


SIGN_FIGURES = (("cmrr", ("cm_ratio", "cmrr_db")), ("psrr", ("ps_ratio", "ps_gain_db", "psrr_db")),
                ("offset", ("vos_v",)))
OTHER_FIGURES = (("noise", ("vn_raw_1hz", "vn_1hz")),
                 ("slew", ("slew_rise_v_per_ms", "slew_fall_v_per_ms", "slew_v_per_ms")))


def bench_figures(netlist_text, name, benches, figures, build=BUILD):
    values = {}
    for bench, names in figures:
        output = sim.run(bench_deck(benches[bench], netlist_text), build / name / bench)
        values.update(study.parse_values(output, f"{name} {bench}", names, ()))
    return values


@dataclass
class Signs:
    """The signed rejections and the offset transfer of M1, simulated and by the nodal solve."""
    benches: dict
    hand_gain: float
    hand_common: float
    hand_supply: float
    y_supply: float
    tail_common: float
    tail_study: float
    m1_current: float
    m1_transfer: float

    @property
    def hand_cm_ratio(self):
        return self.hand_common / self.hand_gain

    @property
    def hand_ps_ratio(self):
        return self.hand_supply / self.hand_gain

    def offset_shift(self, factor):
        """The offset that M1 at factor times its width adds, from its extra current at the same voltages.

        M1 is a PMOS, so its extra current flows out of its drain, against the sense of the
        drain current in the nodal solve.
        """
        return self.m1_transfer * -(factor - 1) * self.m1_current / self.hand_gain


def signs(netlist_text, name, benches, point=None, build=BUILD):
    point = point or held_point(netlist_text, name, benches, build)
    devices, op = point.devices, point.op
    gain = small_signal(devices, op)[0]["out"]
    common, _ = solve(devices, op, {"vdd": 0.0, "vss": 0.0, "inp": 1.0, "inn": 1.0})
    supply, _ = solve(devices, op, {"vdd": 1.0, "vss": 0.0, "inp": 0.0, "inn": 0.0})
    injected, _ = solve(devices, op, {net: 0.0 for net in (*GROUNDED, DRIVEN)}, (("xm1", 1.0),))
    m1 = device_point(devices, op, "xm1")
    return Signs(benches=bench_figures(netlist_text, name, benches, SIGN_FIGURES, build),
                 hand_gain=gain,
                 hand_common=common["out"],
                 hand_supply=supply["out"],
                 y_supply=supply["y"],
                 tail_common=common["tail"],
                 tail_study=m1.gmbs / (m1.gm + m1.gmbs + m1.gds),
                 m1_current=m1.id,
                 m1_transfer=injected["out"])


def check(netlist_text, name, benches):
    point = held_point(netlist_text, name, benches)
    devices, op, printed = point.devices, point.op, point.printed
    op_output = sim.run(bench_deck(benches["op"], netlist_text), BUILD / name / "op")
    idd = study.parse_values(op_output, f"{name} op", ("idd_a",), ())["idd_a"]

    voltages, _ = small_signal(devices, op)
    _, sunk = small_signal(devices, op, held=("y",))
    _, loaded = small_signal(devices, op, driven="y", grounded=GROUNDED + (DRIVEN,))

    currents = device_noise(point.lines, devices, op, BUILD / name / "devices")
    shot = {unit.name: math.sqrt(2 * CHARGE * abs(op[f"{INSTANCE}.{unit.name}"].id))
            for name in PAIR for unit in device_units(devices, name)}
    thermal = referred_noise(devices, op, shot)

    gm14 = device_point(devices, op, "xm14").gm
    return Check(
        idd=idd,
        branches=sum(op[f"{INSTANCE}.{device.name}"].id for device in devices if device.source == "vdd"),
        gain=10 ** (printed["hand_gain_db"] / 20),
        phase=printed["phase_low_deg"],
        hand_gain=voltages["out"],
        second=printed["hand_second_gain"],
        hand_second=-gm14 / (device_point(devices, op, "xm13").gds + device_point(devices, op, "xm14").gds),
        fold=fold_conductance(devices, op),
        transconductance=sunk["y"],
        output_conductance=loaded["y"],
        capacitance=point.units * printed["hand_capacitance"],
        resistance=printed["hand_resistance"],
        gm14=gm14,
        printed=printed,
        benches=bench_figures(netlist_text, name, benches, OTHER_FIGURES),
        signs=signs(netlist_text, name, benches, point),
        noise_terms=referred_noise(devices, op, currents),
        pair_thermal=math.sqrt(sum(value ** 2 for value in thermal.values())),
        rise_current=abs(device_point(devices, op, "xm13").id),
        units=point.units)


def signed_gain(check):
    sign = 1 if abs(check.phase) < 90 else -1
    return sign * check.gain


def report(drawn, unbalanced, factor, made, netlist):
    def row(*cells):
        return "| " + " | ".join(cells) + " |"

    lines = [f"<!-- generated by {GENERATOR}; do not edit by hand -->", "",
             "# Hand checks of the OTA schematic at tt, 27 C", "",
             f"Made by `{GENERATOR}` on {made[0]} at {made[1]}, from `{netlist}` and the benches "
             f"in `benches/ota/` at tt, 27 C and 0.6 V with the kit's `.lib` tt section, "
             "the section signoff loads. Gains are signed, from INP at 1 mHz, and the hand column uses "
             "only the gm, gmbs and gds of the operating point that the same run dumps "
             "(`bulkdrive.sim`). Where the hand gain is negative, INP inverts and neither the bench "
             "nor the hand check gives a UGF or a phase margin.", "",
             row("figure", "by hand", "simulated"), "|---|---|---|"]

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
        lines.append(row(label, *pair(drawn, hand, simulated, scale, digits)))

    lines += ["", row("element", "value"), "|---|---|"]
    for label, pick, scale, digits in ((f"Cc (pF), {drawn.units} units measured in the run", lambda c: c.capacitance, 1e12, 2),
                                       ("Rc (MOhm), measured in the run", lambda c: c.resistance, 1e-6, 3),
                                       ("gm14 (uS)", lambda c: c.gm14, 1e6, 3),
                                       ("output pole gm14/(2 pi CL) (kHz)", lambda c: c.output_pole, 1e-3, 1),
                                       ("zero 1/(2 pi Cc (Rc - 1/gm14)) (kHz)", lambda c: c.zero, 1e-3, 1),
                                       ("e of the DC loop (mV)", lambda c: c.printed["e_v"], 1e3, 3)):
        lines.append(row(label, number(pick(drawn), scale, digits)))

    lines += ["", "## Rejection, noise and slew", "",
              "The rejection ratios are signed, the common-mode or supply gain over the differential gain "
              "at 1 mHz, and the hand figures come from the same nodal solve with both inputs, or VDD, "
              "at 1 V. The bench floors CMRR and PSRR where INP inverts, so this table takes both from "
              "the printed ratios. For the noise, each device alone at its drain current gives gm times "
              "its gate noise at 1 Hz (`device_noise_deck`, the well at the source and the drain at the "
              "gate), and the nodal solve refers that current to INP. The pair's thermal term is shot "
              "noise, 2qI, referred the same way. The rising slew is M13's current into the load and "
              "Cc with Y held near VSS.", "",
              row("figure", "by hand", "simulated"), "|---|---|---|"]

    def cmrr(ratio):
        return -20 * math.log10(abs(ratio))

    further = [
        ("common-mode over differential gain (1e-3)", lambda c: c.signs.hand_cm_ratio,
         lambda c: c.signs.benches["cm_ratio"], 1e3, 4),
        ("CMRR from that ratio (dB)", lambda c: cmrr(c.signs.hand_cm_ratio),
         lambda c: cmrr(c.signs.benches["cm_ratio"]), 1, 1),
        ("tail per volt of common mode, gmb1/(gm1 + gmb1 + gds1) against the nodal solve",
         lambda c: c.signs.tail_study, lambda c: c.signs.tail_common, 1, 3),
        ("VDD over differential gain (1e-3)", lambda c: c.signs.hand_ps_ratio,
         lambda c: c.signs.benches["ps_ratio"], 1e3, 3),
        ("PSRR from that ratio (dB)", lambda c: cmrr(c.signs.hand_ps_ratio),
         lambda c: cmrr(c.signs.benches["ps_ratio"]), 1, 1),
        ("gain from VDD, second stage times Y per volt of VDD", lambda c: c.hand_second * c.signs.y_supply,
         lambda c: c.signs.benches["ps_ratio"] * signed_gain(c), 1, 1),
        ("noise at 1 Hz (uV/rtHz), every device against the bench", lambda c: c.hand_noise,
         lambda c: c.benches["vn_raw_1hz"], 1e6, 2),
        ("of which the input pair M1 and M2", lambda c: c.noise_of(PAIR), lambda c: None, 1e6, 2),
        ("of which the pair's thermal term, 2qI", lambda c: c.pair_thermal, lambda c: None, 1e6, 3),
        ("of which the lower fold devices M7a, M7b, M8a and M8b", lambda c: c.noise_of(LOWER_FOLD),
         lambda c: None, 1e6, 2),
        ("rising slew (V/ms), I13/(CL + Cc) against the bench", lambda c: c.hand_rise,
         lambda c: c.benches["slew_rise_v_per_ms"], 1, 2),
        ("falling slew (V/ms)", lambda c: None, lambda c: c.benches["slew_fall_v_per_ms"], 1, 2),
    ]
    for label, hand, simulated, scale, digits in further:
        lines.append(row(label, *pair(drawn, hand, simulated, scale, digits)))

    shift = unbalanced.benches["vos_v"] - drawn.signs.benches["vos_v"]
    lines += ["", "## Signs on an unbalanced copy", "",
              f"`tests/cases/ota_m1_wider.patch` draws M1 {factor - 1:.0%} wider than M2 in units "
              "of the same width. M1's well is INN, so at equal wells M1 takes more of the tail and the "
              "follower must raise INN, which is OUT, to balance it: the offset moves up. By hand, M1's extra "
              "current at the drawn design's voltages, through the nodal solve, gives the shift. The ratios "
              "of the copy come from the nodal solve at its own operating point.", "",
              row("figure", "by hand", "simulated"), "|---|---|---|",
              row("offset shift of the copy against the drawn design (mV)",
                  number(drawn.signs.offset_shift(factor), 1e3, 2), number(shift, 1e3, 2)),
              row("common-mode over differential gain of the copy (1e-3)",
                  number(unbalanced.hand_cm_ratio, 1e3, 3), number(unbalanced.benches["cm_ratio"], 1e3, 3)),
              row("VDD over differential gain of the copy (1e-3)",
                  number(unbalanced.hand_ps_ratio, 1e3, 3), number(unbalanced.benches["ps_ratio"], 1e3, 3))]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.handcheck",
                                     description="hand checks of the OTA schematic at tt, 27 C")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("-o", "--output", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist).read_text()
        benches = {name: path.read_text() for name, path in BENCHES.items()}
        copy, factor = wider(netlist)
        drawn = check(netlist, "drawn", benches)
        unbalanced = signs(copy, "wider", benches)
        write_atomic(args.output, report(drawn, unbalanced, factor, stamp([args.output]), args.netlist))
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.handcheck: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
