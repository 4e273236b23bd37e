"""Operating points written by ngspice as ASCII raw files, and the distance between two of them."""

import math

from leef.wrdata import DataError


def read_op_raw(path):
    """Node voltages of a one-point ASCII raw file, as {name: volts}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise DataError(f"{path}: not an ngspice ASCII raw file") from None
    if points != 1:
        raise DataError(f"{path}: {points} points, an operating point has one")
    if not header.get("Flags", "").startswith("real"):
        raise DataError(f"{path}: not a real-valued raw file")

    names, kinds = [], []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) != 3:
            raise DataError(f"{path}: unreadable variable line: {line.strip()}")
        names.append(words[1])
        kinds.append(words[2])
    start = index + 1 + count
    if start >= len(lines) or lines[start] != "Values:":
        raise DataError(f"{path}: no values after {count} variables")

    words = " ".join(lines[start + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise DataError(f"{path}: {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise DataError(f"{path}: unreadable value") from None
    if not all(math.isfinite(value) for value in values):
        raise DataError(f"{path}: a value is not finite")
    return {name: value for name, kind, value in zip(names, kinds, values) if kind == "voltage"}


def largest_difference(first, second):
    """Largest voltage difference between two operating points of the same netlist, and its node."""
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise DataError(f"the two operating points name different nodes, for example {missing[0]}")
    if not first:
        raise DataError("no node voltages to compare")
    node = max(first, key=lambda name: abs(first[name] - second[name]))
    return abs(first[node] - second[node]), node
