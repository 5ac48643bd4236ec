import argparse
import csv
import datetime
import hashlib
import itertools
import json
import math
import os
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
    cells: tuple = ()
    benches: tuple = ()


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
    corners, rows, cells, benches, name = [], [], [], [], Path(config).stem
    for path, data in gather(config, root):
        name = data.get("name", name) if path == Path(config) else name
        cells += data.get("library", {}).get("cells", [])
        benches += [bench.get("name") for bench in data.get("bench", [])]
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
    return Specification(name=name, corners=tuple(names), typical=typical, rows=rows, cells=tuple(cells),
                         benches=tuple(benches))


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


def templates():
    return jinja2.Environment(loader=jinja2.PackageLoader("bulkdrive", "templates"), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(config, run, run_stamp, status, view="schematic", root=Path(".")):
    specification = read_specification(config, root)
    report = read_report(Path(run) / "report.json")
    values = read_values(Path(run) / "spec" / "values.csv", specification, view)
    found = results(specification, report, values, view)
    return templates().get_template(TEMPLATE).render(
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


# two views of a layout

COMPARE_GENERATOR = "make layout-report (python -m bulkdrive.acceptance compare)"
COMPARE_TEMPLATE = "ota-layout.md.j2"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
LAYOUT_CHECKS = ("drc", "lvs", "pex")
VERDICTS = {"pass": "pass", "fail": "miss", "error": "error", "met": "pass", "missed": "miss", "measured": "no limit"}


def run_view(report, specification):
    """The netlist a signoff run judged. While the cell has no layout, signoff judges the
    schematic and names each binding row's item ROW/schematic."""
    names = {item["name"] for item in report["checks"]["spec"]["items"]}
    binding = [row.name for row in specification.rows if not row.stretch and not row.cell]
    if not binding:
        raise AcceptanceError(f"{specification.name} has no binding row")
    schematic = [name for name in binding if f"{name}/schematic" in names]
    if not schematic:
        return "extracted"
    if len(schematic) == len(binding):
        return "schematic"
    raise AcceptanceError(f"report.json judges {', '.join(schematic)} on the schematic but "
                          f"{', '.join(name for name in binding if name not in schematic)} on the layout")


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path, specification):
    """signoff sim's verdict on each row, from spec/table.md, where rows go by their about text."""
    rows = {}
    for row in specification.rows:
        if row.about in rows:
            raise AcceptanceError(f"rows {rows[row.about].name} and {row.name} share the words {row.about!r}")
        rows[row.about] = row
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AcceptanceError(f"cannot read {path} ({error.strerror})")
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or split_cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise AcceptanceError(f"{path}: the first lines are not signoff's table header")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        where = f"{path}:{number}"
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise AcceptanceError(f"{where}: not a line of {len(TABLE_HEADER)} cells")
        row = rows.get(cells[0])
        if row is None:
            raise AcceptanceError(f"{where}: no row {cells[0]!r} in the specification")
        if row.name in found:
            raise AcceptanceError(f"{where}: row {row.name} again")
        status = cells[-1]
        stretch = status.endswith(" (stretch)")
        if stretch != row.stretch:
            raise AcceptanceError(f"{where}: row {row.name} is {'' if row.stretch else 'not '}a stretch row "
                                  f"in the specification, but not so in the table")
        found[row.name] = Judgement(status=status.removesuffix(" (stretch)"), text="")
    return found


def verdict(judged):
    """signoff's pass or miss, in one word."""
    status = judged.status.removeprefix("stretch, ")
    word = VERDICTS.get(status.partition(" ")[0])
    if word is None:
        raise AcceptanceError(f"cannot read signoff's verdict {judged.status!r}")
    return word + (", pending" if judged.pending else "")


def complete(found, words):
    """The results of the rows that benches measure, each with a value at every place."""
    held = {}
    for result in found:
        if result.row.cell:
            continue
        if result.missing:
            raise AcceptanceError(f"row {result.row.name}: {words} has no value at {', '.join(result.missing[:3])}"
                                  f"{' and more' if len(result.missing) > 3 else ''}")
        held[result.row.name] = result
    return held


def simulated(specification, folder):
    """signoff sim's results on the schematic: values.csv and the verdicts of table.md."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv", specification, "schematic")
    judged = read_table(folder / "spec" / "table.md", specification)
    found = []
    for row in specification.rows:
        if row.cell:
            continue
        if row.name not in judged:
            raise AcceptanceError(f"{folder}/spec/table.md has no row {row.name}")
        held = values.get(row.name, {})
        missing = [place for place in row.places(specification.typical) if place not in held]
        found.append(Result(row=row, judgement=judged[row.name], values=held, missing=missing))
    return complete(found, f"the schematic run in {folder}")


def shown(result):
    """The worst place and value, or the greatest for a row without a limit."""
    worst = result.worst()
    if worst:
        return worst
    places = [(place, value) for place, found in result.values.items() for value in found]
    return max(places, key=lambda pair: pair[1])


def side_by_side(schematic, extracted):
    row = schematic.row
    every = [value for result in (schematic, extracted) for found in result.values.values() for value in found]
    factor, unit = scale(every + [bound for bound in (row.minimum, row.maximum) if bound], row.unit)
    line = {"name": row.name, "stretch": row.stretch, "unit": unit, "limit": limit_text(row, factor)}
    picked = {}
    for view, result in (("schematic", schematic), ("extracted", extracted)):
        place, value = picked[view] = shown(result)
        margin = row.margin(value)
        line[view] = {"value": number(value, factor), "where": place,
                      "margin": "" if margin is None else number(margin, factor), "verdict": verdict(result.judgement)}
    line["difference"] = number(picked["extracted"][1] - picked["schematic"][1], factor)
    return line


def layout_checks(report, cell, laid_out):
    found = []
    for name in LAYOUT_CHECKS:
        check = report["checks"].get(name)
        if (not isinstance(check, dict) or not isinstance(check.get("status"), str)
                or not isinstance(check.get("items"), list) or not isinstance(check.get("notes"), list)):
            raise AcceptanceError(f"report.json has no {name} check with a status, items and notes")
        for item in check["items"]:
            if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
                raise AcceptanceError(f"report.json: a {name} item lacks a name, status or text")
        items = [item for item in check["items"] if item["name"].partition("/")[0] == cell]
        if laid_out and not items:
            raise AcceptanceError(f"report.json: the {name} check has no item for {cell}")
        found.append({"name": name, "status": check["status"], "items": items, "notes": check["notes"]})
    return found


def check_inputs(report, root):
    """The run's inputs must be the files the tree holds now, or the report would name the
    wrong commit for it."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise AcceptanceError("report.json has no section 'inputs'")
    changed = []
    for name, digest in inputs.items():
        try:
            data = (Path(root) / name).read_bytes()
        except OSError:
            changed.append(f"{name} (gone)")
            continue
        if hashlib.sha256(data).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise AcceptanceError(f"the run was made from other files than the tree holds now: {', '.join(changed)}")


def file_time(path):
    moment = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def compare(config, extracted, schematic, run_stamp, picture, output, cell=None, root=Path(".")):
    """The layout report: the extracted run of a configuration beside a signoff sim of its schematic."""
    specification = read_specification(config, root)
    if cell is None:
        if len(specification.cells) != 1:
            raise AcceptanceError(f"{config} lists {len(specification.cells)} cells; name one")
        cell = specification.cells[0]
    elif cell not in specification.cells:
        raise AcceptanceError(f"{config} has no cell {cell}")
    report_path = Path(extracted) / "report.json"
    report = read_report(report_path)
    check_inputs(report, root)
    view = run_view(report, specification)
    laid_out = view == "extracted"
    values = read_values(Path(extracted) / "spec" / "values.csv", specification, view)
    found = results(specification, report, values, view)
    on_layout = complete(found, f"the run in {extracted}")
    on_schematic = simulated(specification, schematic)

    figures = report.get("figures")
    area = figures.get(f"{cell}.area_um2") if isinstance(figures, dict) else None
    if laid_out and not isinstance(area, (int, float)):
        raise AcceptanceError(f"report.json has no figure {cell}.area_um2")
    area_rows = [result for result in found if result.row.cell == cell and result.row.figure == f"{cell}.area_um2"]

    picture = Path(picture)
    if not picture.is_file():
        raise AcceptanceError(f"no picture at {picture}")
    link = os.path.relpath(picture, Path(output).parent)

    lines = [(result.row.sampled, side_by_side(on_schematic[name], result)) for name, result in on_layout.items()]
    used = {row.figure.partition(".")[0] for row in specification.rows if not row.cell}
    benches = [bench for bench in specification.benches if bench in used]
    return templates().get_template(COMPARE_TEMPLATE).render(
        generator=COMPARE_GENERATOR, config=str(config), name=specification.name, cell=cell,
        commit=run_stamp["commit"], date=run_stamp["date"],
        extracted=str(extracted), written=file_time(report_path), version=report["version"],
        verdict=report["verdict"], laid_out=laid_out, schematic=str(schematic), benches=benches,
        picture=link, area=f"{area:.1f}" if laid_out else "",
        area_rows=[{"name": result.row.name, "stretch": result.row.stretch, "limit": limit_text(result.row, 1.0),
                    "unit": result.row.unit, "status": result.judgement.status.removeprefix("stretch, "),
                    "text": result.judgement.text} for result in area_rows],
        checks=layout_checks(report, cell, laid_out),
        corners=[line for sampled, line in lines if not sampled],
        samples=[line for sampled, line in lines if sampled],
        typical=specification.typical, count=len(specification.corners))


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
    comparing = commands.add_parser("compare", help="render the layout report from an extracted run and a schematic run")
    comparing.add_argument("--config", required=True)
    comparing.add_argument("--extracted", required=True, help="the output folder of signoff run")
    comparing.add_argument("--schematic", required=True, help="the output folder of signoff sim --schematic")
    comparing.add_argument("--stamp", required=True)
    comparing.add_argument("--picture", help="the layout's PNG (default: the report's name with .png)")
    comparing.add_argument("--cell", help="the cell (default: the configuration's one cell)")
    comparing.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "stamp":
            date, commit = stamp(args.report)
            write_atomic(args.output, json.dumps({"date": date, "commit": commit}) + "\n")
        elif args.command == "compare":
            picture = args.picture or Path(args.output).with_suffix(".png")
            text = compare(args.config, args.extracted, args.schematic, read_stamp(args.stamp), picture,
                           args.output, args.cell)
            write_atomic(args.output, text)
        else:
            text = render(args.config, args.run, read_stamp(args.stamp), args.status, args.view)
            write_atomic(args.output, text)
    except (BulkdriveError, OSError) as error:
        print(f"bulkdrive.acceptance: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
