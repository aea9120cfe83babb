import math
import os
import re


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
