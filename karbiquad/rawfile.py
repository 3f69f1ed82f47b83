"""Reader for ngspice raw files (binary and ASCII).

We read the raw format here instead of using spicelib's RawRead: on a raw file cut short,
spicelib reports only that the file "does not have an axis", while a failed simulation must be
told apart from a garbled file. The format is small: a text header per plot, then the values.
"""

from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, cut short or not in ngspice's raw format."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"no vector '{name}' in plot '{self.name}' ({', '.join(self.vectors)})")
        return self.vectors[key]

    @property
    def axis(self):
        return next(iter(self.vectors.values()))


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


def _read_header(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            header["format"] = key
            break
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(f"{path}: unreadable variable line {fields!r}")
                names.append(fields[1].lower())
            continue
        if key in HEADER_KEYS or key in ("command", "option", "dimensions"):
            header[key] = value.strip()
        elif line.strip():
            raise RawFileError(f"{path}: unexpected header line {line[:60]!r}")
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    if len(names) != _count(header, "no. variables", path):
        raise RawFileError(f"{path}: variable list does not match 'No. Variables'")
    return header, names, position


def _count(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: '{key}' is missing or not a number") from None
    if value < 0:
        raise RawFileError(f"{path}: '{key}' is negative")
    return value


def _read_binary(data, position, points, names, is_complex, path):
    width = 2 if is_complex else 1
    size = points * len(names) * width * 8
    if position + size > len(data):
        raise RawFileError(
            f"{path}: cut short, {len(data) - position} of {size} data bytes for {points} points"
        )
    values = np.frombuffer(data, dtype="<f8", count=points * len(names) * width, offset=position)
    values = values.reshape(points, len(names), width)
    if is_complex:
        columns = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        columns = values[:, :, 0]
    return {name: columns[:, index].copy() for index, name in enumerate(names)}, position + size


def _read_ascii(data, position, points, names, is_complex, path):
    columns = {name: [] for name in names}
    lines = data[position:].split(b"\n")
    consumed = 0
    try:
        for point in range(points):
            for index, name in enumerate(names):
                while not lines[consumed].strip():
                    consumed += 1
                fields = lines[consumed].split()
                consumed += 1
                if index == 0:
                    if int(fields[0]) != point:
                        raise RawFileError(f"{path}: point {point} is out of order")
                    fields = fields[1:]
                text = fields[0].decode()
                if is_complex:
                    real, imaginary = text.split(",")
                    columns[name].append(complex(float(real), float(imaginary)))
                else:
                    columns[name].append(float(text))
    except (IndexError, ValueError):
        raise RawFileError(f"{path}: cut short or garbled in its values") from None
    position += sum(len(line) + 1 for line in lines[:consumed])
    return {name: np.array(column) for name, column in columns.items()}, min(position, len(data))


def read_raw(path):
    """Return the list of plots in an ngspice raw file; raise RawFileError on any defect."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (no 'Title:' line)")
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        if not data.startswith(b"Title:", position):
            raise RawFileError(f"{path}: unexpected bytes after plot {len(plots)}")
        header, names, position = _read_header(data, position, path)
        points = _count(header, "no. points", path)
        is_complex = "complex" in header["flags"].lower()
        if header["format"] == "binary":
            vectors, position = _read_binary(data, position, points, names, is_complex, path)
        else:
            vectors, position = _read_ascii(data, position, points, names, is_complex, path)
        if points == 0:
            raise RawFileError(f"{path}: plot '{header['plotname']}' has no points")
        plots.append(Plot(header.get("title", ""), header["plotname"], is_complex, vectors))
    if not plots:
        raise RawFileError(f"{path}: no plot in file")
    return plots
