# ngspice raw-file reader

from dataclasses import dataclass, field
from pathlib import Path
import re

import numpy as np

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "option", "offset")


class RawFileError(ValueError):
    pass


def vector_key(name):
    """Return the lookup key of a vector name: v(node), i(source) or the name itself."""
    key = name.strip().lower()
    if key.endswith("#branch"):
        return f"i({key[:-len('#branch')]})"
    if re.fullmatch(r"[vi]\(.+\)", key) or key == "time" or key.startswith("@"):
        return key
    return f"v({key})"


def find_vector(vectors, name):
    """Return the array named name in vectors, matching case-insensitively either ngspice naming."""
    wanted = vector_key(name)
    matches = [key for key in vectors if vector_key(key) == wanted]
    if not matches:
        known = ", ".join(vectors) or "none"
        raise RawFileError(f"no vector {name!r} (have {known})")
    first = vectors[matches[0]]
    for other in matches[1:]:
        if not np.array_equal(vectors[other], first, equal_nan=True):
            raise RawFileError(f"vector {name!r} is ambiguous: {matches[0]!r} and {other!r} differ")
    return first


@dataclass(frozen=True)
class RawPlot:
    path: Path
    title: str
    date: str
    plotname: str
    flags: str
    vectors: dict = field(repr=False)

    @property
    def scale_name(self):
        return next(iter(self.vectors))

    @property
    def time(self):
        if self.scale_name.lower() != "time":
            raise RawFileError(f"{self.path}: plot {self.plotname!r} has scale {self.scale_name!r}, not time")
        return self.vectors[self.scale_name]

    def vector(self, name):
        try:
            return find_vector(self.vectors, name)
        except RawFileError as error:
            raise RawFileError(f"{self.path}: {error}") from None


def read_raw(path, plot=None):
    """Read one real (transient) plot from an ngspice raw file, binary or ASCII.

    With several plots in the file, plot selects one by index; otherwise the file must hold one.
    """
    plots = read_raw_plots(path)
    if plot is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: holds {len(plots)} plots; choose one")
        return plots[0]
    try:
        return plots[plot]
    except IndexError:
        raise RawFileError(f"{path}: has no plot {plot} (holds {len(plots)})") from None


def read_raw_plots(path):
    """Read every plot of an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while True:
        position = _skip_blank(data, position)
        if position >= len(data):
            break
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    return plots


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    line = data[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _read_plot(path, data, position):
    header = {}
    names = []

    # read header fields up to the variable list
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: header ends before 'Variables:'")
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS + ("variables",):
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        if key == "variables":
            break
        header[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"{path}: header lacks '{required.title()}:'")
    count = _header_count(path, header, "no. variables")
    points = _header_count(path, header, "no. points")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: plot {header['plotname']!r} holds complex data; only real (transient) data is read")
    if "real" not in flags:
        raise RawFileError(f"{path}: unsupported flags {header['flags']!r}")

    # read the variable list
    while len(names) < count:
        if position >= len(data):
            raise RawFileError(f"{path}: variable list ends after {len(names)} of {count}")
        line, position = _next_line(data, position)
        fields = line.split()
        if not fields:
            continue
        if fields[0].rstrip(":").lower() in ("binary", "values"):
            raise RawFileError(f"{path}: 'No. Variables: {count}' but {len(names)} variables are listed")
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])

    # read the data section
    line, position = _next_line(data, _skip_blank(data, position))
    marker = line.strip().lower()
    if marker == "binary:":
        values, position = _read_binary(path, data, position, count, points)
    elif marker == "values:":
        values, position = _read_ascii(path, data, position, count, points)
    elif re.fullmatch(r"\d+\s+\S+\s+\S+.*", line.strip()):
        raise RawFileError(f"{path}: more variables listed than 'No. Variables: {count}'")
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {line!r}")

    vectors = {}
    for index, name in enumerate(names):
        if name not in vectors:
            vectors[name] = values[index]
        elif not np.array_equal(vectors[name], values[index], equal_nan=True):
            raise RawFileError(f"{path}: vector {name!r} is written twice with different data")
    plot = RawPlot(path, header.get("title", ""), header.get("date", ""), header["plotname"], header["flags"], vectors)
    return plot, position


def _header_count(path, header, key):
    text = header[key]
    if not text.isdigit() or int(text) < 1:
        raise RawFileError(f"{path}: bad '{key.title()}: {text}'")
    return int(text)


def _read_binary(path, data, position, count, points):
    size = count * points * 8
    if len(data) - position < size:
        raise RawFileError(f"{path}: binary data truncated ({len(data) - position} of {size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
    position += size

    # whatever follows the data must be another plot
    rest = _skip_blank(data, position)
    if rest < len(data) and not data[rest:rest + 6].lower() == b"title:":
        raise RawFileError(f"{path}: {len(data) - position} bytes after the binary data; 'No. Points' or 'No. Variables' is wrong")
    return values.reshape(points, count).T.copy(), position


def _read_ascii(path, data, position, count, points):
    tokens = []
    wanted = points * (count + 1)
    while len(tokens) < wanted:
        if position >= len(data):
            raise RawFileError(f"{path}: ASCII data truncated ({len(tokens)} of {wanted} fields)")
        start = position
        line, position = _next_line(data, position)
        if line.lstrip().lower().startswith("title:"):
            position = start
            raise RawFileError(f"{path}: ASCII data truncated ({len(tokens)} of {wanted} fields)")
        tokens.extend(line.split())

    if len(tokens) > wanted:
        raise RawFileError(f"{path}: ASCII data has {len(tokens) - wanted} fields too many on its last line")
    rest = _skip_blank(data, position)
    if rest < len(data) and not data[rest:rest + 6].lower() == b"title:":
        raise RawFileError(f"{path}: data after {points} points; 'No. Points' or 'No. Variables' is wrong")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    expected = [str(index) for index in range(points)]
    if list(table[:, 0]) != expected:
        bad = next(index for index, label in enumerate(table[:, 0]) if label != expected[index])
        raise RawFileError(f"{path}: point {bad} is labelled {table[bad, 0]!r}; 'No. Variables' is wrong or data is garbled")
    try:
        values = table[:, 1:].astype(float)
    except ValueError as error:
        if any("," in str(token) for token in tokens):
            raise RawFileError(f"{path}: complex values in a plot flagged real") from None
        raise RawFileError(f"{path}: unreadable value ({error})") from None
    return values.T.copy(), position
