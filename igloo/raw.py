import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


HEADER_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")


def _parse_header(lines):
    fields = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            for _ in range(count):
                if index >= len(lines):
                    raise RawError("variable list ends early")
                parts = lines[index].split()
                index += 1
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise RawError(f"bad variable line: {lines[index - 1]!r}")
                names.append(parts[1])
            continue
        if line.startswith(("Binary:", "Values:")):
            return fields, names, line.split(":")[0], index
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"unparsed header line: {line!r}")
        fields[key.strip()] = value.strip()
    raise RawError("no data section")


def read_raw(path):
    """Return the last plot of an ngspice raw file as {name: array}, plus the plot name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position)
        plots.append(plot)
    if not plots:
        raise RawError(f"empty raw file {path}")
    return plots


def _read_plot(data, position):
    marker = re.compile(rb"(Binary|Values):\n")
    found = marker.search(data, position)
    if not found:
        raise RawError("no data section")
    try:
        header_text = data[position:found.end()].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawError("garbled header") from error
    lines = [line for line in header_text.splitlines() if line.strip()]
    fields, names, kind, _ = _parse_header(lines)
    for key in HEADER_KEYS:
        if key not in fields:
            raise RawError(f"header has no {key}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError as error:
        raise RawError("garbled counts") from error
    if count != len(names) or count < 1 or points < 1:
        raise RawError("variable or point count does not match")
    is_complex = "complex" in fields["Flags"]
    width = 2 if is_complex else 1
    start = found.end()
    if kind == "Binary":
        size = count * points * width * 8
        block = data[start:start + size]
        if len(block) != size:
            raise RawError("binary data is truncated")
        values = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
        end = start + size
        if end < len(data) and data[end:end + 1] == b"\n":
            end += 1
    else:
        values, end = _read_ascii(data, start, count, points, is_complex)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise RawError("non-finite value in data")
    vectors = {name: values[:, column].copy() for column, name in enumerate(names)}
    return {"plot": fields["Plotname"], "vectors": vectors}, end


def _read_ascii(data, start, count, points, is_complex):
    next_plot = data.find(b"Title:", start)
    end = len(data) if next_plot < 0 else next_plot
    tokens = data[start:end].split()
    width = 2 if is_complex else 1
    values = np.empty((points, count * width))
    cursor = 0
    for row in range(points):
        if cursor >= len(tokens) or tokens[cursor] != str(row).encode():
            raise RawError(f"ascii data is truncated or garbled at point {row}")
        cursor += 1
        for column in range(count):
            if cursor >= len(tokens):
                raise RawError("ascii data is truncated")
            try:
                parts = tokens[cursor].split(b",")
                if len(parts) != width:
                    raise ValueError
                for offset, part in enumerate(parts):
                    values[row, column * width + offset] = float(part)
            except ValueError as error:
                raise RawError(f"garbled value {tokens[cursor]!r}") from error
            cursor += 1
    if cursor != len(tokens):
        raise RawError("ascii data has extra values")
    return values, end


def vectors(path, plot=-1):
    return read_raw(path)[plot]["vectors"]
