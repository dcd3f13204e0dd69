"""Reader for ngspice raw files (binary or ASCII, real data)."""

import numpy as np


class RawFileError(Exception):
    pass


def read(path):
    """Return {vector name (lower case): numpy array} of the first plot."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from error
    if not data:
        raise RawFileError(f"{path} is empty")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawFileError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "0"))
    if points <= 0:
        raise RawFileError(f"{path}: no points")
    width = len(names)

    if binary:
        needed = points * width * 8
        if len(data) - position < needed:
            raise RawFileError(
                f"{path}: {len(data) - position} bytes of data, {needed} expected")
        values = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
        values = values.reshape(points, width)
    else:
        tokens = data[position:].decode("latin-1").split()
        numbers = []
        index = 0
        try:
            for _ in range(points):
                row = [float(tokens[index + 1 + k]) for k in range(width)]
                index += 1 + width
                numbers.append(row)
        except (IndexError, ValueError) as error:
            raise RawFileError(f"{path}: garbled ASCII data") from error
        values = np.array(numbers)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def vector(vectors, name):
    """One vector by name, failing clearly when it is missing."""
    key = name.lower()
    if key not in vectors:
        raise RawFileError(f"vector {name} is missing from the raw file")
    return vectors[key]
