# ==============================================================================
# raw.py : ngspice ASCII raw files and printed figures
# ==============================================================================
"""Readers that fail on anything they cannot read whole."""

import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RawError(ValueError):
    pass


def read_raw(path):
    """Vectors of the first plot of an ASCII raw file, by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise RawError(f"{path}: no Variables section")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header without variable or point count") from error
    if "complex" in header.get("Flags", ""):
        raise RawError(f"{path}: complex plots are not read")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise RawError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise RawError(f"{path}: no Values section after {count} variables")

    numbers = " ".join(lines[index + 1:]).split()
    values = np.empty((points, count))
    position = 0
    for point in range(points):
        if position >= len(numbers) or numbers[position] != str(point):
            raise RawError(f"{path}: point {point} of {points} missing or garbled")
        position += 1
        for variable in range(count):
            try:
                values[point, variable] = float(numbers[position])
            except (IndexError, ValueError) as error:
                raise RawError(f"{path}: value {variable} of point {point} unreadable") from error
            position += 1
    if position != len(numbers):
        raise RawError(f"{path}: {len(numbers) - position} values beyond the {points} points")
    return {name: values[:, i] for i, name in enumerate(names)}


def read_figures(text, names):
    """Figures printed as 'name = number', the last of each, all required."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RawError(f"no figure printed for {', '.join(missing)}")
    return {name: found[name] for name in names}
