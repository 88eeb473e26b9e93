"""ngspice raw file reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = {
    "Title", "Date", "Command", "Plotname", "Flags", "No. Variables",
    "No. Points", "Dimensions", "Option", "Variables", "Values", "Binary",
}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf)", re.IGNORECASE)


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    is_complex: bool
    names: list
    kinds: list
    vectors: dict = field(default_factory=dict)
    columns: object = None

    def find(self, name):
        """Return the stored spelling of a vector name, matched case-insensitively, or None."""
        for stored in self.names:
            if stored.lower() == name.lower():
                return stored
        return None

    def vector(self, name):
        return self.vectors[self.find(name)]

    def kind(self, name):
        return self.kinds[self.names.index(self.find(name))]


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError("no such file") from None
    except OSError as error:
        raise RawFileError(f"cannot read ({error.strerror})") from None

    if not data:
        raise RawFileError("empty file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, len(plots) + 1)
        plots.append(plot)
    return plots


def _next_line(data, position, what):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"truncated in {what}")
    line = data[position:end].decode("utf-8", errors="replace")
    return line.rstrip("\r"), end + 1


def _header_number(header, key, number):
    text = header.get(key)
    if text is None:
        raise RawFileError(f"plot {number} header lacks '{key}'")
    if not text.isdigit():
        raise RawFileError(f"plot {number} header has a garbled '{key}: {text}'")
    return int(text)


def _read_plot(data, position, number):
    # Header lines up to the variable list
    header = {}
    first = True
    while True:
        line, position = _next_line(data, position, f"plot {number} header")
        if not line.strip() and not first:
            continue
        key, colon, value = line.partition(":")
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"plot {number} header has a garbled line '{line[:40]}'")
        if first and key != "Title":
            raise RawFileError(f"plot {number} does not begin with 'Title:'")
        first = False
        if key == "Variables":
            break
        if key in ("Values", "Binary"):
            raise RawFileError(f"plot {number} header lacks 'Variables'")
        header[key] = value.strip()

    count = _header_number(header, "No. Variables", number)
    points = _header_number(header, "No. Points", number)
    flags = header.get("Flags", "").split()
    if "unpadded" in flags:
        raise RawFileError(f"plot {number} is unpadded, which is not supported")
    if flags.count("real") + flags.count("complex") != 1:
        raise RawFileError(f"plot {number} header has garbled flags '{header.get('Flags', '')}'")
    is_complex = "complex" in flags

    # Variable list
    names, kinds = [], []
    for index in range(count):
        line, position = _next_line(data, position, f"plot {number} variable list")
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"plot {number} variable {index} is garbled: '{line.strip()[:40]}'")
        names.append(words[1])
        kinds.append(words[2])

    line, position = _next_line(data, position, f"plot {number} header")
    if line == "Binary:":
        values, position = _read_binary(data, position, points, count, is_complex, number)
    elif line == "Values:":
        values, position = _read_ascii(data, position, points, count, is_complex, number)
    elif line.startswith("\t"):
        raise RawFileError(f"plot {number} lists more variables than the {count} in its header")
    else:
        raise RawFileError(f"plot {number} header has a garbled line '{line[:40]}'")

    # Anything left must be the next plot
    if position < len(data) and not data.startswith(b"Title:", position):
        raise RawFileError(f"plot {number} is followed by data that the header does not account for")

    plot = Plot(header.get("Title", ""), header.get("Plotname", ""), is_complex, names, kinds)
    plot.vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    # Keep every column, because noise plots repeat names such as _flicker
    plot.columns = values
    return plot, position


def _read_binary(data, position, points, count, is_complex, number):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    available = len(data) - position
    if available < size:
        complete = available // (count * width * 8)
        raise RawFileError(f"plot {number} is truncated: {complete} of {points} points in the binary data")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position + size


def _parse_number(text, is_complex, number, point):
    parts = text.split(",")
    if len(parts) != (2 if is_complex else 1) or not all(NUMBER.fullmatch(part) for part in parts):
        raise RawFileError(f"plot {number} point {point} has an unparsable number '{text[:30]}'")
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])


def _read_ascii(data, position, points, count, is_complex, number):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    what = f"plot {number} values"
    for point in range(points):
        # Skip the blank line between points
        line = ""
        while not line.strip():
            if position >= len(data):
                raise RawFileError(f"plot {number} is truncated: {point} of {points} points in the values")
            line, position = _next_line(data, position, what)

        words = line.split()
        if len(words) != 2 or words[0] != str(point):
            raise RawFileError(f"plot {number} point {point} is garbled: '{line.strip()[:40]}'")
        values[point, 0] = _parse_number(words[1], is_complex, number, point)

        for index in range(1, count):
            line, position = _next_line(data, position, what)
            words = line.split()
            if len(words) != 1:
                raise RawFileError(f"plot {number} point {point} is garbled: '{line.strip()[:40]}'")
            values[point, index] = _parse_number(words[0], is_complex, number, point)

    # Skip the blank lines that end the plot
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
        position += 1
    return values, position
