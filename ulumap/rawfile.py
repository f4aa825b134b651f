"""Reader for the raw files that ngspice writes (binary or ascii, real data)."""

import re

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} of the first plot in the file."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                count = int(header.get("no. variables", ""))
            except ValueError:
                raise RawError(f"{path}: the variable count comes after no list or is not a number") from None
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: the variable list is cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: can't read the variable line {words}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        if key:
            header[key] = value.strip()

    for needed in ("flags", "no. variables", "no. points"):
        if needed not in header:
            raise RawError(f"{path}: the header has no '{needed}'")
    if "complex" in header["flags"].lower():
        raise RawError(f"{path}: complex data is not read here")
    try:
        variables, points = int(header["no. variables"]), int(header["no. points"])
    except ValueError:
        raise RawError(f"{path}: can't read the counts in the header") from None
    if variables != len(names) or variables < 2 or points < 1:
        raise RawError(f"{path}: {variables} variables and {points} points is not a plot")

    if kind == "binary":
        size = variables * points * 8
        if len(data) - position < size:
            raise RawError(f"{path}: {len(data) - position} bytes of data where {size} are due; the file is cut short")
        table = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position).reshape(points, variables)
    else:
        numbers = re.findall(rb"\S+", data[position:])
        if len(numbers) < points * (variables + 1):
            raise RawError(f"{path}: {len(numbers)} fields where {points * (variables + 1)} are due; the file is cut short")
        try:
            table = np.array([float(word) for row in range(points)
                              for word in numbers[row * (variables + 1) + 1:(row + 1) * (variables + 1)]]).reshape(points, variables)
        except ValueError:
            raise RawError(f"{path}: a value in the data is not a number") from None

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: the data holds values that are not finite")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def vector(vectors, *names):
    """The first of the names that the plot holds, as v(name) or name."""
    for name in names:
        for key in (name.lower(), f"v({name.lower()})"):
            if key in vectors:
                return vectors[key]
    raise RawError(f"the raw file has none of {', '.join(names)}")
