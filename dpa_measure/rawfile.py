"""Reading the ASCII raw files that ngspice's write command makes (real analyses only)."""

import math
from pathlib import Path

import numpy as np

from .wrdata import BadData


def read(path):
    """Vectors of an ASCII raw file of one real plot, as {name: array}, names as ngspice wrote them."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    lines = path.read_text().splitlines()
    header, names, count, points, at = {}, [], None, None, 0
    while at < len(lines) and lines[at].strip() != "Values:":
        key, _, value = lines[at].partition(":")
        if key == "Variables":
            at += 1
            while at < len(lines) and lines[at].startswith("\t"):
                words = lines[at].split()
                if len(words) < 3 or words[0] != str(len(names)):
                    raise BadData(f"{path}:{at + 1}: not a variable line")
                names.append(words[1])
                at += 1
            continue
        header[key.strip()] = value.strip()
        at += 1
    if at == len(lines):
        raise BadData(f"{path} has no values")
    if header.get("Flags") != "real":
        raise BadData(f"{path} is not a real plot")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BadData(f"{path} does not say how many variables and points it holds") from None
    if count != len(names) or points < 1:
        raise BadData(f"{path} lists {len(names)} variables where it announces {count}")

    numbers = []
    for number, line in enumerate(lines[at + 1:], at + 2):
        words = line.split()
        if not words:
            continue
        if len(numbers) % count == 0:
            if len(words) != 2 or words[0] != str(len(numbers) // count):
                raise BadData(f"{path}:{number}: a point does not start here")
            words = words[1:]
        if len(words) != 1:
            raise BadData(f"{path}:{number}: not one value")
        try:
            value = float(words[0])
        except ValueError:
            raise BadData(f"{path}:{number}: not a number") from None
        if not math.isfinite(value):
            raise BadData(f"{path}:{number}: a value is not finite")
        numbers.append(value)
    if len(numbers) != count * points:
        raise BadData(f"{path} holds {len(numbers)} values where {count * points} were announced")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def pick(vectors, *names):
    """The one vector present among names, which are the same net under different namings."""
    found = [name for name in names if name in vectors]
    if len(found) != 1:
        raise BadData(f"{len(found)} of {', '.join(names)} are in the file, where exactly one was expected")
    return vectors[found[0]]
