# ---------------------------------------------------------------------------
# echela/raw.py : ngspice raw file reader
# ---------------------------------------------------------------------------
"""Reads ngspice raw files, binary or ASCII, one or more plots."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is truncated, garbled or lacks what was asked for."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"plot '{self.name}' has no vector {name}")
        return self.data[key]

    @property
    def scale(self):
        return self.data[self.variables[0]]


def read_raw(path):
    """Every plot of the file, in order. Raises RawError on any damage."""
    blob = Path(path).read_bytes()
    plots, position = [], 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(blob, position)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _read_plot(blob, position):
    header, variables = {}, []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("header ends before its data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, colon, rest = line.partition(":")
        if not colon:
            raise RawError(f"garbled header line: {line!r}")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError("variable list ends early")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(variables):
                    raise RawError(f"garbled variable line: {' '.join(words)!r}")
                variables.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = rest.strip()

    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in header:
            raise RawError(f"header has no '{needed}' line")
    count, points = _count(header, "no. variables"), _count(header, "no. points")
    if len(variables) != count or count == 0:
        raise RawError("variable list does not match its count")
    is_complex = "complex" in header["flags"].lower()
    width = 2 if is_complex else 1

    if key == "binary":
        size = points * count * width * 8
        if position + size > len(blob):
            raise RawError(f"binary data truncated: {len(blob) - position} of {size} bytes")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count * width)
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values, position = _ascii_values(blob, position, points, count, is_complex)

    if not np.all(np.isfinite(values)):
        raise RawError("data holds values that are not finite")
    plot = Plot(header.get("title", ""), header["plotname"], is_complex, variables)
    for index, name in enumerate(variables):
        column = values[:, index]
        plot.data[name] = column.real.copy() if index == 0 and is_complex else column.copy()
    return plot, position


def _ascii_values(blob, position, points, count, is_complex):
    rows = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = blob[position:].decode("latin-1").split("\n")
    cursor = 0

    def next_word():
        nonlocal cursor
        while cursor < len(lines) and not lines[cursor].strip():
            cursor += 1
        if cursor >= len(lines):
            raise RawError("ASCII data truncated")
        line = lines[cursor]
        cursor += 1
        return line.split()

    for point in range(points):
        for index in range(count):
            words = next_word()
            if index == 0:
                if len(words) != 2 or int(words[0]) != point:
                    raise RawError(f"garbled ASCII point {point}")
                words = words[1:]
            try:
                if is_complex:
                    real, imag = words[0].split(",")
                    rows[point, index] = complex(float(real), float(imag))
                else:
                    rows[point, index] = float(words[0])
            except (ValueError, IndexError) as error:
                raise RawError(f"garbled ASCII value at point {point}") from error
    used = len("\n".join(lines[:cursor]).encode("latin-1")) + (1 if cursor < len(lines) else 0)
    return rows, position + used


def _count(header, key):
    try:
        value = int(header[key])
    except (KeyError, ValueError) as error:
        raise RawError(f"header line '{key}' is missing or not a number") from error
    if value < 0:
        raise RawError(f"header line '{key}' is negative")
    return value
