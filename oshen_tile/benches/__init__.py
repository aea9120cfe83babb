import math
import os
import re
import sys
from pathlib import Path


class BenchError(ValueError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a bench's post script")
    return value


def read_values(text, prefix, names, optional=()):
    """The values of the lines 'PREFIX NAME = VALUE' in text; every name must be there once.

    A name in optional may print none, which reads as None.
    """
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(prefix + " "):
            continue
        match = re.fullmatch(rf"{re.escape(prefix)} (\w+) = (\S+)", line)
        if not match:
            raise BenchError(f"unreadable result line: {line!r}")
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} is printed twice")
        if value == "none" and name in optional:
            values[name] = None
            continue
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"unreadable result line: {line!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return values


def log_values(path, prefix, names, optional=()):
    """read_values on a run log, with the log named in every failure."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"run log {path} is missing")
    try:
        return read_values(path.read_text(), prefix, names, optional)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def post(bench, figures, supply=True, digits=3):
    """Print the figures that figures(folder, supply) gives for signoff's run folder, or exit with the reason."""
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        level = float(environment("SIGNOFF_VDD")) if supply else None
        for name, value in figures(folder, level).items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.{digits}f}")
    except (BenchError, ValueError) as error:
        sys.exit(f"{bench}: {error}")
