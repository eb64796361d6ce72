"""Reader for ngspice raw files, binary and ASCII."""

import numpy as np


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, flags, variables, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.variables = variables
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        for index, variable in enumerate(self.variables):
            if variable.lower() == key:
                return self.data[:, index]
        raise KeyError(f"{name} is not in plot '{self.name}' (has {', '.join(self.variables)})")

    def __contains__(self, name):
        return name.lower() in (variable.lower() for variable in self.variables)

    @property
    def complex(self):
        return "complex" in self.flags


def read(path):
    """Every plot in the file, in order."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawFileError(f"{path}: empty raw file")
    plots, position = [], 0
    while position < len(blob):
        plot, position = _plot(path, blob, position)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def last(path, kind=None):
    """The last plot, or the last whose name starts with kind (e.g. 'AC', 'Transient')."""
    plots = [plot for plot in read(path) if kind is None or plot.name.lower().startswith(kind.lower())]
    if not plots:
        raise RawFileError(f"{path}: no {kind or ''} plot")
    return plots[-1]


def _line(path, blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated header at byte {position}")
    try:
        return blob[position:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header at byte {position}") from None


def _plot(path, blob, position):
    header = {}
    while True:
        line, position = _line(path, blob, position)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if not colon and line.strip():
            raise RawFileError(f"{path}: unreadable header line '{line[:60]}'")
        header[key] = value.strip()
    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in header:
            raise RawFileError(f"{path}: header has no '{needed}'")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: impossible variable or point count")
    names = []
    for _ in range(count):
        line, position = _line(path, blob, position)
        words = line.split()
        if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
            raise RawFileError(f"{path}: garbled variable line '{line[:60]}'")
        names.append(words[1])
    line, position = _line(path, blob, position)
    kind = line.strip().lower().rstrip(":")
    complex_data = "complex" in header["flags"].lower()
    if kind == "binary":
        data, position = _binary(path, blob, position, count, points, complex_data)
    elif kind == "values":
        data, position = _ascii(path, blob, position, count, points, complex_data)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found '{line[:40]}'")
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return Plot(header.get("title", ""), header["plotname"], header["flags"].lower(), names, data), position


def _binary(path, blob, position, count, points, complex_data):
    width = 16 if complex_data else 8
    size = count * points * width
    if position + size > len(blob):
        raise RawFileError(f"{path}: truncated data, {len(blob) - position} of {size} bytes")
    values = np.frombuffer(blob, dtype="<f8", count=count * points * (2 if complex_data else 1), offset=position)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).copy(), position + size


def _ascii(path, blob, position, count, points, complex_data):
    data = np.zeros((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        for variable in range(count):
            line, position = _line(path, blob, position)
            while variable == 0 and not line.strip():
                line, position = _line(path, blob, position)
            words = line.split()
            if variable == 0:
                if len(words) != 2 or not words[0].isdigit() or int(words[0]) != point:
                    raise RawFileError(f"{path}: garbled data line '{line[:60]}' at point {point}")
                words = words[1:]
            if len(words) != 1:
                raise RawFileError(f"{path}: garbled data line '{line[:60]}' at point {point}")
            data[point, variable] = _number(path, words[0], complex_data)
    return data, position


def _number(path, word, complex_data):
    try:
        if complex_data:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFileError(f"{path}: garbled number '{word[:40]}'") from None
