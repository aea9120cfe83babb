import csv
import json
from dataclasses import dataclass
from pathlib import Path

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
STATUSES = ("pass", "fail", "open", "n/a", "error")


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Report:
    path: Path
    verdict: str
    figures: dict
    checks: dict

    def statuses(self, check, cell):
        """Status of each item of a check that belongs to a cell, named CELL or CELL/..."""
        if check not in self.checks:
            raise ReportError(f"{self.path} has no {check} check")
        return {item: status for item, status in self.checks[check].items()
                if item == cell or item.startswith(cell + "/")}


@dataclass(frozen=True)
class Values:
    path: Path
    header: tuple
    rows: tuple


# REPORT

def _read_json(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no signoff report {path}; run signoff first")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None


def _named(value, what, where):
    # Take a mapping by name or a list of named objects and refuse any other shape, because signoff's help names
    # the parts of report.json (verdict, figures, checks with their items) but not their layout.
    if isinstance(value, dict):
        return value
    if isinstance(value, list):
        table = {}
        for entry in value:
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise ReportError(f"{where}: every entry of {what} needs a name, not {entry!r}")
            if entry["name"] in table:
                raise ReportError(f"{where}: {what} holds {entry['name']} twice")
            table[entry["name"]] = entry
        return table
    raise ReportError(f"{where}: {what} must be an object or a list, not {type(value).__name__}")


def _status(value, where):
    status = value.get("status") if isinstance(value, dict) else value
    if not isinstance(status, str) or status.strip().lower() not in STATUSES:
        raise ReportError(f"{where}: the status {status!r} is none of {', '.join(STATUSES)}")
    return status.strip().lower()


def _verdict(value, where):
    word = value.strip().upper().removeprefix("SIGNOFF ").strip() if isinstance(value, str) else None
    if word not in VERDICTS:
        raise ReportError(f"{where}: the verdict {value!r} is none of {', '.join(VERDICTS)}")
    return word


def load_report(path):
    path = Path(path)
    data = _read_json(path)
    if not isinstance(data, dict):
        raise ReportError(f"{path}: the report must be an object")
    missing = [key for key in ("verdict", "figures", "checks") if key not in data]
    if missing:
        raise ReportError(f"{path}: the report has no {', '.join(missing)}")
    if not isinstance(data["figures"], dict):
        raise ReportError(f"{path}: figures must be an object")

    checks = {}
    for check, entry in _named(data["checks"], "checks", path).items():
        if not isinstance(entry, dict) or "items" not in entry:
            raise ReportError(f"{path}: the check {check} has no items")
        items = _named(entry["items"], f"the items of {check}", path)
        checks[check] = {item: _status(value, f"{path}: {check} {item}") for item, value in items.items()}
    return Report(path, _verdict(data["verdict"], path), data["figures"], checks)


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


def stale(report, build_folders):
    """True where the report, its values or a path is older than the newest file of the build."""
    path = Path(getattr(report, "path", report))
    if not path.is_file():
        raise ReportError(f"no file {path}")
    return path.stat().st_mtime_ns < newest(build_folders)
