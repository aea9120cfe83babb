import csv
import json
import numbers
from dataclasses import dataclass
from pathlib import Path


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Values:
    path: Path
    header: tuple
    rows: tuple


# FIGURES

def figure(path, name):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no signoff report {path}; run signoff first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None

    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise ReportError(f"{path} has no figures object")
    if name not in figures:
        raise ReportError(f"{path} has no figure {name}")

    # JSON true and false load as bool, which Python counts as a number
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ReportError(f"{path}: the figure {name} must be a number, not {value!r}")
    return value


# VALUES

def load_values(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no signoff values {path}; run signoff first")
    try:
        with path.open(newline="") as stream:
            lines = list(csv.reader(stream, strict=True))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path} is not valid CSV: {error}") from None

    if not lines or not lines[0]:
        raise ReportError(f"{path} has no header")
    header = tuple(name.strip() for name in lines[0])
    if "" in header or len(set(header)) != len(header):
        raise ReportError(f"{path}: the header {lines[0]} has a blank or repeated column")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise ReportError(f"{path}: line {number} has {len(line)} fields, the header has {len(header)}")
    return Values(path, header, tuple(dict(zip(header, line)) for line in lines[1:]))


# AGE

def newest(folders):
    times = [file.stat().st_mtime_ns for folder in folders for file in Path(folder).rglob("*") if file.is_file()]
    if not times:
        raise ReportError(f"nothing is built in {', '.join(str(folder) for folder in folders)}")
    return max(times)


def stale(path, build_folders):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no file {path}")
    return path.stat().st_mtime_ns < newest(build_folders)
