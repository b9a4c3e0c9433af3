"""ngspice raw files, binary or ASCII, read into numpy arrays."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: array}. The first vector is the scale (time)."""
    data = Path(path).read_bytes()
    if not data:
        raise RawError(f"{path}: empty raw file")
    header, names, flags, points, body = {}, [], "", 0, b""
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: no data section")
        line = data[position:end].decode(errors="replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode(errors="replace").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            body = data[position:]
            flags = key
            break
        header[key] = value.strip()
    if "no. points" not in header or not names:
        raise RawError(f"{path}: header lacks its point or variable count")
    points = int(header["no. points"])
    complex_data = "complex" in header.get("flags", "").lower()
    if complex_data:
        raise RawError(f"{path}: complex data is not read here")
    if flags == "binary":
        table = np.frombuffer(body, dtype="<f8")
        whole = len(table) // len(names)
        if whole < points:
            raise RawError(f"{path}: {whole} of {points} points present, the file is cut short")
        table = table[: points * len(names)].reshape(points, len(names))
    else:
        numbers = body.decode(errors="replace").split()
        table = []
        for index in range(points):
            chunk = numbers[index * (len(names) + 1): (index + 1) * (len(names) + 1)]
            if len(chunk) < len(names) + 1:
                raise RawError(f"{path}: {index} of {points} points present, the file is cut short")
            try:
                table.append([float(word) for word in chunk[1:]])
            except ValueError as error:
                raise RawError(f"{path}: garbled number at point {index}") from error
        table = np.array(table)
    if points < 2:
        raise RawError(f"{path}: fewer than two points")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def voltage(vectors, node):
    """The vector of a node voltage, by node name with or without v()."""
    key = node.lower()
    for name in (key, f"v({key})"):
        if name in vectors:
            return vectors[name]
    raise RawError(f"no vector for node {node}")
