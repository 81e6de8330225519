"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, truncated or cannot be read."""


@dataclass(frozen=True)
class Plot:
    title: str
    name: str
    flags: tuple
    variables: tuple
    values: np.ndarray  # one row a variable, complex or real

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return self.values.shape[1]

    def vector(self, variable):
        wanted = variable.lower()
        for index, name in enumerate(self.variables):
            if name.lower() == wanted:
                return self.values[index]
        listed = ", ".join(self.variables)
        raise RawFileError(f"variable {variable} is not in plot '{self.name}' (it holds {listed})")

    def __getitem__(self, variable):
        return self.vector(variable)


def read_plots(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"raw file {path} does not exist")
    content = path.read_bytes()
    if not content.strip():
        raise RawFileError(f"raw file {path} is empty")

    plots = []
    offset = 0
    try:
        while offset < len(content):
            if not content[offset:].strip():
                break
            plot, offset = _read_plot(content, offset)
            plots.append(plot)
    except RawFileError as error:
        raise RawFileError(f"raw file {path}: {error}") from None
    return plots


def read_plot(path, name=None):
    """The last plot of a raw file, or the last one whose plot name matches."""
    plots = read_plots(path)
    if name is None:
        return plots[-1]
    for plot in reversed(plots):
        if plot.name.lower() == name.lower():
            return plot
    found = ", ".join(f"'{plot.name}'" for plot in plots)
    raise RawFileError(f"raw file {path} has no plot '{name}' (it holds {found})")


# HEADER

def _next_line(content, offset):
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawFileError("header is cut short")
    try:
        line = content[offset:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"header holds a line that is not text at byte {offset}") from None
    return line.rstrip("\r"), end + 1


def _read_plot(content, offset):
    fields = {}
    variables = []
    while True:
        line, offset = _next_line(content, offset)
        if not line.strip() and not fields:
            continue
        key, colon, rest = line.partition(":")
        if not colon:
            raise RawFileError(f"header line '{line[:60]}' is not a 'key: value' line")
        key = key.strip().lower()
        rest = rest.strip()

        if key == "variables":
            count = _header_count(fields, "no. variables")
            if rest:
                raise RawFileError("variable list must start on the line after 'Variables:'")
            for index in range(count):
                line, offset = _next_line(content, offset)
                variables.append(_variable_name(line, index))
        elif key in ("binary", "values"):
            break
        else:
            fields[key] = rest

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in fields:
            raise RawFileError(f"header has no '{required}' line")
    count = _header_count(fields, "no. variables")
    points = _header_count(fields, "no. points")
    if count < 1:
        raise RawFileError("header lists no variables")
    if len(variables) != count:
        raise RawFileError("header has no variable list")
    if points < 1:
        raise RawFileError("plot holds no points")

    flags = tuple(fields["flags"].lower().split())
    if "unpadded" in flags:
        raise RawFileError("unpadded raw files are not supported")
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawFileError(f"flags '{fields['flags']}' name neither real nor complex")

    if key == "binary":
        values, offset = _binary_values(content, offset, count, points, is_complex)
    else:
        values, offset = _ascii_values(content, offset, count, points, is_complex)

    plot = Plot(
        title=fields.get("title", ""),
        name=fields["plotname"],
        flags=flags,
        variables=tuple(variables),
        values=values,
    )
    return plot, offset


def _header_count(fields, key):
    if key not in fields:
        raise RawFileError(f"header has no '{key}' line before the variable list")
    try:
        return int(fields[key])
    except ValueError:
        raise RawFileError(f"header line '{key}' holds '{fields[key]}', not a count") from None


def _variable_name(line, index):
    words = line.split()
    if len(words) < 3 or words[0] != str(index):
        raise RawFileError(f"variable line {index} reads '{line.strip()[:60]}'")
    return words[1]


# DATA

def _binary_values(content, offset, count, points, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if len(content) - offset < size:
        held = (len(content) - offset) // (count * width * 8)
        raise RawFileError(f"binary data holds {held} of {points} points")

    numbers = np.frombuffer(content, dtype="<f8", count=points * count * width, offset=offset)
    offset += size
    if content[offset:].strip() and not content[offset:].lstrip().startswith(b"Title:"):
        raise RawFileError(f"{len(content) - offset} bytes follow the {points} points of binary data")

    numbers = numbers.reshape(points, count, width)
    if is_complex:
        values = numbers[:, :, 0] + 1j * numbers[:, :, 1]
    else:
        values = numbers[:, :, 0].copy()
    return values.T, offset


def _ascii_values(content, offset, count, points, is_complex):
    values = np.zeros((count, points), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            line = ""
            while not line.strip():
                if offset >= len(content):
                    raise RawFileError(f"ASCII data ends at point {point} of {points}")
                line, offset = _data_line(content, offset)
            words = line.split()
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"expected point {point} and its first value, read '{line.strip()[:60]}'")
                words = words[1:]
            elif len(words) != 1:
                raise RawFileError(f"expected one value of point {point}, read '{line.strip()[:60]}'")
            values[index, point] = _ascii_number(words[0], is_complex, point)

    while offset < len(content):
        line, next_offset = _data_line(content, offset)
        if line.strip():
            if not line.startswith("Title:"):
                raise RawFileError(f"'{line.strip()[:60]}' follows the {points} points of ASCII data")
            break
        offset = next_offset
    return values, offset


def _data_line(content, offset):
    end = content.find(b"\n", offset)
    if end < 0:
        end = len(content)
    try:
        line = content[offset:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"ASCII data holds bytes that are not text at byte {offset}") from None
    return line, end + 1


def _ascii_number(word, is_complex, point):
    parts = word.split(",")
    try:
        if is_complex:
            if len(parts) != 2:
                raise ValueError
            return complex(float(parts[0]), float(parts[1]))
        if len(parts) != 1:
            raise ValueError
        return float(parts[0])
    except ValueError:
        kind = "complex" if is_complex else "real"
        raise RawFileError(f"'{word}' at point {point} is not a {kind} number") from None
