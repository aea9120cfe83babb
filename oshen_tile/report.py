import csv
import json
import numbers
from dataclasses import dataclass
from pathlib import Path

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
# signoff marks an item that could not be judged (a crash, a missing file) as error, and its check with it
ITEM_STATUSES = ("pass", "fail", "error")
CHECK_STATUSES = ("pass", "fail", "error", "open", "n/a")

REPORT_KEYS = ("version", "name", "top", "verdict", "release", "not_run", "figures", "checks", "inputs")
CHECK_KEYS = ("status", "seconds", "items", "figures", "notes")
ITEM_KEYS = ("name", "status", "text")
ITEM_EXTRAS = {"pending": str, "may_stand": bool}
KINDS = {str: "a string", bool: "true or false", list: "a list", dict: "an object"}


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Item:
    name: str
    status: str
    text: str
    pending: str | None = None


@dataclass(frozen=True)
class Check:
    name: str
    status: str
    items: dict
    notes: tuple


@dataclass(frozen=True)
class Report:
    path: Path
    version: str
    name: str
    verdict: str
    release: bool
    not_run: tuple
    figures: dict
    checks: dict
    inputs: dict

    def check(self, name):
        if name not in self.checks:
            raise ReportError(f"{self.path} has no {name} check")
        return self.checks[name]

    def statuses(self, check, cell):
        """Status of each item of a check that belongs to a cell, named CELL or CELL/..."""
        return {name: item.status for name, item in self.check(check).items.items()
                if name == cell or name.startswith(cell + "/")}

    def figure(self, name):
        if name not in self.figures:
            raise ReportError(f"{self.path} has no figure {name}")
        return self.figures[name]


@dataclass(frozen=True)
class Values:
    path: Path
    header: tuple
    rows: tuple


# REPORT

def _read_json(path):
    if not path.is_file():
        raise ReportError(f"no signoff report {path}; run signoff first")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None


def _keys(value, required, where, optional=()):
    if not isinstance(value, dict):
        raise ReportError(f"{where} must be an object, not {type(value).__name__}")
    missing = [key for key in required if key not in value]
    if missing:
        raise ReportError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(value) - set(required) - set(optional))
    if unknown:
        raise ReportError(f"{where} holds the unknown keys {', '.join(unknown)}")
    return value


def _typed(value, kind, where):
    if not isinstance(value, kind):
        raise ReportError(f"{where} must be {KINDS[kind]}, not {value!r}")
    return value


def _strings(value, where):
    _typed(value, list, where)
    for entry in value:
        _typed(entry, str, f"an entry of {where}")
    return tuple(value)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ReportError(f"{where} must be a number, not {value!r}")
    return value


def _status(value, allowed, where):
    if value not in allowed:
        raise ReportError(f"{where}: the status {value!r} is none of {', '.join(allowed)}")
    return value


def _item(value, where):
    if isinstance(value, dict) and isinstance(value.get("name"), str):
        where = f"{where} {value['name']}"
    _keys(value, ITEM_KEYS, where, ITEM_EXTRAS)
    name = _typed(value["name"], str, f"{where}: name")
    for key, kind in ITEM_EXTRAS.items():
        if key in value:
            _typed(value[key], kind, f"{where}: {key}")
    return Item(name, _status(value["status"], ITEM_STATUSES, where), _typed(value["text"], str, f"{where}: text"),
                value.get("pending"))


def _check(name, value, where):
    where = f"{where}: the check {name}"
    _keys(value, CHECK_KEYS, where)
    _number(value["seconds"], f"{where}: seconds")
    _typed(value["figures"], dict, f"{where}: figures")
    items = {}
    for entry in _typed(value["items"], list, f"{where}: items"):
        item = _item(entry, f"{where}: item")
        if item.name in items:
            raise ReportError(f"{where} holds the item {item.name} twice")
        items[item.name] = item
    return Check(name, _status(value["status"], CHECK_STATUSES, where), items, _strings(value["notes"], f"{where}: notes"))


def load_report(path):
    path = Path(path)
    data = _keys(_read_json(path), REPORT_KEYS, f"{path}: the report")

    verdict = data["verdict"]
    if verdict not in VERDICTS:
        raise ReportError(f"{path}: the verdict {verdict!r} is none of {', '.join(VERDICTS)}")
    if data["top"] is not None:
        _typed(data["top"], str, f"{path}: top")
    figures = {_typed(name, str, f"{path}: a figure name"): _number(value, f"{path}: the figure {name}")
               for name, value in _typed(data["figures"], dict, f"{path}: figures").items()}
    checks = {name: _check(name, value, path) for name, value in _typed(data["checks"], dict, f"{path}: checks").items()}
    inputs = _typed(data["inputs"], dict, f"{path}: inputs")
    for name, digest in inputs.items():
        _typed(digest, str, f"{path}: the input {name}")

    return Report(
        path=path,
        version=_typed(data["version"], str, f"{path}: version"),
        name=_typed(data["name"], str, f"{path}: name"),
        verdict=verdict,
        release=_typed(data["release"], bool, f"{path}: release"),
        not_run=_strings(data["not_run"], f"{path}: not_run"),
        figures=figures,
        checks=checks,
        inputs=inputs,
    )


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
