import math
import re
import sys
from pathlib import Path

from .errors import BulkdriveError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text, name):
    """Every value printed as 'name = number'; a line that names the figure but holds no number fails."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\s*=", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise BulkdriveError(f"unreadable line for {name}: {line.strip()!r}")
        values.append(float(match.group(1)))
    return values


def sample_logs(folder):
    """The run log of each mismatch sample under one bench's folder, in sample order."""
    folder = Path(folder)
    found = {}
    corners = set()
    for path in folder.glob("*_sample_*"):
        match = re.fullmatch(r"(.+)_sample_(\d+)", path.name)
        if not match or not path.is_dir():
            continue
        corners.add(match.group(1))
        log = path / "run.log"
        if not log.is_file():
            raise BulkdriveError(f"sample folder {path} has no run.log")
        found[int(match.group(2))] = log
    if not found:
        raise BulkdriveError(f"no sample run logs under {folder}")
    if len(corners) > 1:
        raise BulkdriveError(f"samples of more than one corner under {folder}: {', '.join(sorted(corners))}")
    return [found[number] for number in sorted(found)]


def spread(folder, name, labels):
    """Mean and sample standard deviation of a figure printed once for each label in every sample."""
    columns = {label: [] for label in labels}
    for path in sample_logs(folder):
        values = printed_values(path.read_text(), name)
        if len(values) != len(labels):
            raise BulkdriveError(f"{path}: {name} printed {len(values)} times, expected {len(labels)}")
        for label, value in zip(labels, values):
            if not math.isfinite(value):
                raise BulkdriveError(f"{path}: {name} for {label} is {value}")
            columns[label].append(value)
    result = {}
    for label, values in columns.items():
        if len(values) < 2:
            raise BulkdriveError(f"{name}: {len(values)} sample for {label}, a spread needs two or more")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        result[label] = (mean, sigma, len(values))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python -m bulkdrive.spread FOLDER FIGURE LABEL [LABEL ...]", file=sys.stderr)
        return 2
    folder, name, labels = argv[0], argv[1], argv[2:]
    try:
        result = spread(folder, name, labels)
    except BulkdriveError as error:
        print(f"bulkdrive: error: {error}", file=sys.stderr)
        return 1
    print(f"| size | samples | mean of {name} | sigma of {name} |")
    print("|---|---|---|---|")
    for label, (mean, sigma, count) in result.items():
        print(f"| {label} | {count} | {mean:.4g} | {sigma:.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
