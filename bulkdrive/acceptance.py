import argparse
import csv
import itertools
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2

from .errors import AcceptanceError, BulkdriveError
from .netlist import write_atomic
from .provenance import stamp

GENERATOR = "make acceptance (python -m bulkdrive.acceptance)"
TEMPLATE = "acceptance.md.j2"
HEADER = ["row", "where", "value", "unit", "netlist"]
VIEWS = ("schematic", "extracted")
# values.csv names the extracted netlist "layout", as it does a cell's drawn figures.
NETLISTS = {"schematic": "schematic", "extracted": "layout"}
LAYOUT = "layout"
STATISTICS = {"3sigma": 3}
NO_VALUE = re.compile(r"\b(\d+) of (\d+) runs gave no value\b")
PREFIXED = ("A", "V", "Hz", "V/rtHz", "F", "s", "ohm")
PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    samples: int
    statistic: str | None
    stretch: bool
    corners: tuple
    combinations: tuple
    cell: str | None = None

    @property
    def sampled(self):
        return self.samples > 0

    def places(self, typical):
        """Where signoff reports each value of the row, in values.csv's words."""
        if self.cell:
            return [f"the bounding box of {self.cell}"]
        if self.statistic:
            return [f"{typical}, {self.statistic} of {self.samples} samples"]
        if self.sampled:
            return [" ".join(filter(None, (typical, combination, f"sample {index}")))
                    for combination in self.combinations
                    for index in range(1, self.samples + 1)]
        return [" ".join(filter(None, (corner, combination)))
                for corner in self.corners for combination in self.combinations]

    def margin(self, value):
        """How far a value lies inside the limit, negative outside it, or None without one."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins) if margins else None


@dataclass(frozen=True)
class Specification:
    name: str
    corners: tuple
    typical: str
    rows: tuple


@dataclass
class Judgement:
    status: str
    text: str
    pending: str = ""


@dataclass
class Result:
    row: Row
    judgement: Judgement
    values: dict = field(default_factory=dict)
    missing: list = field(default_factory=list)

    def worst(self):
        """The place and value with the least margin, or None without a limit."""
        places = [(place, value) for place, found in self.values.items() for value in found]
        if not places or self.row.margin(places[0][1]) is None:
            return None
        return min(places, key=lambda pair: self.row.margin(pair[1]))


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise AcceptanceError(f"cannot read {path} ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise AcceptanceError(f"{path} is not TOML: {error}")


def gather(path, root, seen=()):
    """The configuration and every file it includes, in signoff's order."""
    path = Path(path)
    if path in seen:
        raise AcceptanceError(f"{path} includes itself")
    data = read_toml(root / path if not path.is_absolute() else path)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    parts = []
    for name in included:
        parts += gather(name, root, seen + (path,))
    return parts + [(path, data)]


def combinations(at):
    if not at:
        return ("",)
    lists = [value if isinstance(value, list) else [value] for value in at.values()]
    return tuple(" ".join(f"{name}={value}" for name, value in zip(at, chosen))
                 for chosen in itertools.product(*lists))


def read_specification(config, root=Path(".")):
    root = Path(root)
    corners, rows, cells, name = [], [], [], Path(config).stem
    for path, data in gather(config, root):
        name = data.get("name", name) if path == Path(config) else name
        cells += data.get("library", {}).get("cells", [])
        for corner in data.get("corner", []):
            if "name" not in corner or "process" not in corner:
                raise AcceptanceError(f"{path}: a corner has no name or process")
            corners.append((corner["name"], corner["process"]))
        for spec in data.get("spec", []):
            try:
                rows.append(Row(
                    name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                    about=spec.get("about", spec["name"]), minimum=spec.get("min"),
                    maximum=spec.get("max"), samples=spec.get("samples", 0),
                    statistic=spec.get("statistic"), stretch=spec.get("stretch", False),
                    corners=tuple(spec.get("corners", ())), combinations=combinations(spec.get("at"))))
            except KeyError as error:
                raise AcceptanceError(f"{path}: a spec row has no {error.args[0]}")
    typical = next((corner for corner, process in corners if process == "tt"), None)
    if typical is None:
        raise AcceptanceError(f"{config} has no typical corner")
    names = [corner for corner, _ in corners]
    for row in rows:
        if row.statistic and row.statistic not in STATISTICS:
            raise AcceptanceError(f"row {row.name}: the statistic {row.statistic} is not read yet")
        if row.statistic and row.combinations != ("",):
            raise AcceptanceError(f"row {row.name}: a statistic over 'at' points is not read yet")
        unknown = set(row.corners) - set(names)
        if unknown:
            raise AcceptanceError(f"row {row.name} names unknown corners: {', '.join(sorted(unknown))}")
    rows = tuple(replace(row, corners=row.corners or tuple(names),
                         cell=row.figure.partition(".")[0] if row.figure.partition(".")[0] in cells else None)
                 for row in rows)
    return Specification(name=name, corners=tuple(names), typical=typical, rows=rows)


def read_values(path, specification, view):
    """values.csv as {row: {place: [values]}} for one netlist view. Every line must parse."""
    rows = {row.name: row for row in specification.rows}
    found = {}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise AcceptanceError(f"cannot read {path} ({error.strerror})")
    except csv.Error as error:
        raise AcceptanceError(f"{path}: {error}")
    if not lines or lines[0] != HEADER:
        raise AcceptanceError(f"{path}: the first line is not {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise AcceptanceError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, place, text, unit, netlist = fields
        row = rows.get(name)
        if row is None:
            raise AcceptanceError(f"{where}: no row {name!r} in the specification")
        try:
            value = float(text)
        except ValueError:
            raise AcceptanceError(f"{where}: {text!r} is not a number")
        if not math.isfinite(value):
            raise AcceptanceError(f"{where}: {text!r} is not a finite number")
        if unit != row.unit:
            raise AcceptanceError(f"{where}: unit {unit!r}, but row {name} is in {row.unit!r}")
        if netlist not in ((LAYOUT,) if row.cell else tuple(NETLISTS.values())):
            raise AcceptanceError(f"{where}: netlist {netlist!r} does not suit row {name}")
        if place not in row.places(specification.typical):
            raise AcceptanceError(f"{where}: row {name} has no place {place!r}")
        if netlist != NETLISTS[view] and not row.cell:
            continue
        values = found.setdefault(name, {}).setdefault(place, [])
        values.append(value)
        if len(values) > (2 if row.statistic else 1):
            raise AcceptanceError(f"{where}: row {name} at {place!r} again")
    for name, places in found.items():
        if rows[name].statistic and any(len(values) != 2 for values in places.values()):
            raise AcceptanceError(f"{path}: row {name} has not both bounds of its {rows[name].statistic}")
    if not found:
        raise AcceptanceError(f"{path}: no value on the {view} netlist")
    return found


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise AcceptanceError(f"cannot read {path} ({error.strerror})")
    except json.JSONDecodeError as error:
        raise AcceptanceError(f"{path} is not JSON: {error}")


def read_report(path):
    report = read_json(path)
    if not isinstance(report, dict):
        raise AcceptanceError(f"{path} is not a report")
    for key in ("version", "name", "verdict", "checks"):
        if key not in report:
            raise AcceptanceError(f"{path} has no section {key!r}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise AcceptanceError(f"{path} has no spec check with items and notes")
    for item in spec["items"]:
        if not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise AcceptanceError(f"{path}: a spec item lacks a name, status or text")
    return report


def judgement(report, row, view):
    spec = report["checks"]["spec"]
    if row.stretch:
        prefix = f"stretch row {row.name}, "
        for note in spec["notes"]:
            if note.startswith(prefix):
                words, _, text = note[len(prefix):].partition(": ")
                return Judgement(status=f"stretch, {words}", text=text)
        raise AcceptanceError(f"report.json has no note for the stretch row {row.name}")
    name = row.name if view == "extracted" else f"{row.name}/{view}"
    for item in spec["items"]:
        if item["name"] == name:
            return Judgement(status=item["status"], text=item["text"], pending=item.get("pending") or "")
    raise AcceptanceError(f"report.json has no item {name}")


def results(specification, report, values, view):
    found = []
    for row in specification.rows:
        judged = judgement(report, row, view)
        held = values.get(row.name, {})
        missing = [place for place in row.places(specification.typical) if place not in held]
        count = NO_VALUE.search(judged.text)
        if count and int(count.group(1)) and not missing:
            raise AcceptanceError(f"row {row.name}: report.json says {count.group(0)}, but values.csv has them all")
        if missing:
            said = (count and int(count.group(1)) == len(missing)
                    and int(count.group(2)) == len(row.places(specification.typical)))
            nothing = not held and "not measured" in f"{judged.status} {judged.text}"
            if not (said or nothing):
                raise AcceptanceError(
                    f"row {row.name}: values.csv has no value at {', '.join(missing[:3])}"
                    f"{' and more' if len(missing) > 3 else ''}, and report.json does not say that they gave none")
        found.append(Result(row=row, judgement=judged, values=held, missing=missing))
    return found


def scale(values, unit):
    """A factor and a prefixed unit that suit the largest of the values."""
    magnitudes = [abs(value) for value in values if value]
    if unit not in PREFIXED or not magnitudes:
        return 1.0, unit
    exponent = math.floor(math.log10(max(magnitudes)) / 3) * 3
    exponent = max(min(exponent, max(PREFIXES)), min(PREFIXES))
    return 10.0 ** exponent, PREFIXES[exponent] + unit


def number(value, factor=1.0):
    """Four significant digits, without an exponent between 1e-4 and 1e6."""
    if value is None:
        return ""
    scaled = value / factor
    if scaled == 0:
        return "0"
    exponent = math.floor(math.log10(abs(scaled)))
    if not -4 <= exponent < 6:
        return f"{scaled:.4g}"
    text = f"{round(scaled, 3 - exponent):.{max(3 - exponent, 0)}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def summary(result):
    row = result.row
    every = [value for found in result.values.values() for value in found]
    factor, unit = scale(every + [bound for bound in (row.minimum, row.maximum) if bound], row.unit)
    worst = result.worst()
    line = {"name": row.name, "unit": unit, "limit": limit_text(row, factor), "status": result.judgement.status,
            "pending": bool(result.judgement.pending), "worst": "", "where": "", "margin": "",
            "least": number(min(every), factor) if every else "",
            "greatest": number(max(every), factor) if every else "",
            "count": len(every), "missing": len(result.missing)}
    if worst:
        place, value = worst
        line.update(worst=number(value, factor), where=place, margin=number(row.margin(value), factor))
    if not every:
        line["worst"] = "not measured"
    return line


def limit_text(row, factor):
    words = []
    if row.minimum is not None:
        words.append(f"at least {number(row.minimum, factor)}")
    if row.maximum is not None:
        words.append(f"at most {number(row.maximum, factor)}")
    return " and ".join(words) or "no limit"


def corner_table(found, specification, stretch):
    """Corners down, one column for each row and 'at' point, on the binding or stretch rows."""
    header, columns = ["corner"], []
    for result in found:
        row = result.row
        if row.sampled or row.cell or row.stretch != stretch:
            continue
        every = [value for values in result.values.values() for value in values]
        factor, unit = scale(every, row.unit)
        for combination in row.combinations:
            header.append(" ".join(filter(None, (row.name, combination, f"({unit})" if unit else ""))))
            columns.append((result, combination, factor))
    lines = []
    for corner in specification.corners:
        cells = [corner]
        for result, combination, factor in columns:
            place = " ".join(filter(None, (corner, combination)))
            held = result.values.get(place)
            if held:
                cells.append(number(held[0], factor))
            else:
                cells.append("none" if corner in result.row.corners else "")
        lines.append(cells)
    return {"header": header, "lines": lines}


def sample_table(found, specification):
    lines = []
    for result in found:
        row = result.row
        if not row.sampled or row.statistic:
            continue
        every = [value for values in result.values.values() for value in values]
        factor, unit = scale(every, row.unit)
        for combination in row.combinations:
            prefix = " ".join(filter(None, (specification.typical, combination)))
            chosen = {place: values for place, values in result.values.items()
                      if place.startswith(prefix + " sample ")}
            part = Result(row=row, judgement=result.judgement, values=chosen)
            numbers = [values[0] for values in chosen.values()]
            worst = part.worst()
            lines.append({
                "title": " ".join(filter(None, (row.name, combination))), "unit": unit,
                "samples": row.samples, "measured": len(numbers),
                "mean": number(statistics.mean(numbers), factor) if numbers else "",
                "sigma": number(statistics.stdev(numbers), factor) if len(numbers) > 1 else "",
                "least": number(min(numbers), factor) if numbers else "",
                "greatest": number(max(numbers), factor) if numbers else "",
                "worst": worst[0].rpartition(" ")[2] if worst else "",
                "margin": number(row.margin(worst[1]), factor) if worst else ""})
    return lines


def statistic_table(found):
    lines = []
    for result in found:
        row = result.row
        if not row.statistic or not result.values:
            continue
        (low, high), = [sorted(values) for values in result.values.values()]
        spread = STATISTICS[row.statistic]
        factor, unit = scale([low, high], row.unit)
        margins = [row.margin(low), row.margin(high)]
        lines.append({
            "title": row.name, "unit": unit, "statistic": row.statistic, "samples": row.samples,
            "mean": number((low + high) / 2, factor), "sigma": number((high - low) / (2 * spread), factor),
            "low": number(low, factor), "high": number(high, factor), "limit": limit_text(row, factor),
            "margin": number(min(margins), factor) if None not in margins else ""})
    return lines


def render(config, run, run_stamp, status, view="schematic", root=Path(".")):
    specification = read_specification(config, root)
    report = read_report(Path(run) / "report.json")
    values = read_values(Path(run) / "spec" / "values.csv", specification, view)
    found = results(specification, report, values, view)
    environment = jinja2.Environment(loader=jinja2.PackageLoader("bulkdrive", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    return environment.get_template(TEMPLATE).render(
        generator=GENERATOR, config=str(config), run=str(run), view=view,
        name=report["name"], version=report["version"], verdict=report["verdict"], status=status,
        date=run_stamp["date"], commit=run_stamp["commit"], corners=specification.corners,
        typical=specification.typical, summary=[summary(result) for result in found],
        binding=corner_table(found, specification, stretch=False),
        stretch=corner_table(found, specification, stretch=True),
        samples=sample_table(found, specification), statistics=statistic_table(found),
        unmeasured=[{"name": result.row.name, "said": result.judgement.text.partition("; see ")[0]}
                    for result in found if result.missing],
        values=sum(len(values) for places in values.values() for values in places.values()))


def read_stamp(path):
    data = read_json(path)
    if not isinstance(data, dict) or not all(isinstance(data.get(key), str) for key in ("date", "commit")):
        raise AcceptanceError(f"{path} has no date and commit")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulkdrive.acceptance",
                                     description="the acceptance report of a signoff run")
    commands = parser.add_subparsers(dest="command", required=True)
    starting = commands.add_parser("stamp", help="write the commit and date as a run starts")
    starting.add_argument("output")
    starting.add_argument("--report", action="append", default=[],
                          help="a report the run will rewrite, which does not count as a change")
    rendering = commands.add_parser("report", help="render the report of a finished run")
    rendering.add_argument("--config", required=True)
    rendering.add_argument("--run", required=True, help="signoff's output folder")
    rendering.add_argument("--stamp", required=True)
    rendering.add_argument("--status", required=True, type=int, help="signoff's exit status")
    rendering.add_argument("--view", default="schematic", choices=VIEWS)
    rendering.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "stamp":
            date, commit = stamp(args.report)
            write_atomic(args.output, json.dumps({"date": date, "commit": commit}) + "\n")
        else:
            text = render(args.config, args.run, read_stamp(args.stamp), args.status, args.view)
            write_atomic(args.output, text)
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.acceptance: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
