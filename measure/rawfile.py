"""ngspice raw files."""

import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    """Return the last plot of an ngspice raw file as a dict of numpy arrays.

    Names are lower case, with v() taken off node voltages.
    """
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error}") from error
    if not data:
        raise RawFileError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise RawFileError(f"raw file {path} ends inside a header")
            line = data[position:end].decode("latin-1").rstrip("\r")
            position = end + 1
            if line.startswith("Variables:"):
                count = int(header.get("no. variables", "0"))
                if count < 1:
                    raise RawFileError(f"raw file {path} has no variables")
                for _ in range(count):
                    end = data.find(b"\n", position)
                    fields = data[position:end].decode("latin-1").split()
                    position = end + 1
                    if len(fields) < 3:
                        raise RawFileError(f"raw file {path} has a garbled variable line")
                    names.append(_plain_name(fields[1]))
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                break
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()

        count = len(names)
        points = int(header.get("no. points", "-1"))
        if points < 1:
            raise RawFileError(f"raw file {path} has no points")
        if "complex" in header.get("flags", "").lower():
            raise RawFileError(f"raw file {path} holds complex data, which is not read here")

        if line.startswith("Binary:"):
            size = count * points * 8
            block = data[position:position + size]
            if len(block) != size:
                raise RawFileError(f"raw file {path} is cut short: {len(block)} of {size} bytes")
            values = np.frombuffer(block, dtype="<f8").reshape(points, count)
            position += size
        else:
            values, position = _ascii_values(data, position, points, count, path)

        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1

    if not plots:
        raise RawFileError(f"raw file {path} holds no plot")
    return plots[-1]


def _ascii_values(data, position, points, count, path):
    values = np.empty((points, count))
    lines = data[position:].decode("latin-1").splitlines()
    index = 0
    numbers = []
    consumed = 0
    for line in lines:
        consumed += len(line) + 1
        fields = line.split()
        if not fields:
            continue
        numbers.extend(fields[1:] if len(numbers) % count == 0 else fields)
        while len(numbers) >= count and index < points:
            try:
                values[index] = [float(number) for number in numbers[:count]]
            except ValueError as error:
                raise RawFileError(f"raw file {path} has a garbled value: {error}") from error
            numbers = numbers[count:]
            index += 1
        if index == points:
            break
    if index != points:
        raise RawFileError(f"raw file {path} is cut short: {index} of {points} points")
    return values, position + consumed


def _plain_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name
