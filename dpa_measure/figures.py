"""Figures that a run printed as `name = number` lines in its log."""

import math
import re
from pathlib import Path

from .wrdata import BadData

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read(path, names):
    """The named figures of a log, each printed exactly once with a finite value."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    wanted = set(names)
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise BadData(f"{path}:{number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise BadData(f"{path}:{number}: {name} is not finite")
        if name in found:
            raise BadData(f"{path}:{number}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BadData(f"{path} lacks {', '.join(missing)}")
    return {name: found[name] for name in names}


def echoed(text, name):
    """The last value that a log echoed as `name = number`."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not values:
        raise BadData(f"no '{name} = ' line in the log")
    return float(values[-1])
