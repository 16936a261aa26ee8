"""Reader for ngspice raw files, binary and ASCII, real and complex."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BoorzaError


class RawFileError(BoorzaError):
    """A raw file is missing, unreadable or does not hold what was asked for."""

    def __init__(self, path, fault):
        super().__init__(f"{path}: {fault}")
        self.path = Path(path)
        self.fault = fault


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list
    vectors: dict


_HEADER_KEYS = {
    "title", "date", "command", "plotname", "flags", "no. variables",
    "no. points", "variables", "binary", "values", "option", "options",
    "dimensions",
}


def _next_line(data, offset):
    end = data.find(b"\n", offset)
    if end < 0:
        end = len(data)
    return data[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_count(path, header, key):
    if key not in header:
        raise RawFileError(path, f"header has no '{key}' line")
    text = header[key]
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(path, f"'{key}' is not an integer: {text!r}") from None
    if count < 0 or (key == "no. variables" and count == 0):
        raise RawFileError(path, f"'{key}' is out of range: {count}")
    return count


def _read_header(path, data, offset):
    header = {}
    names = []
    line, offset = _next_line(data, offset)
    if not line.startswith("Title:"):
        raise RawFileError(path, f"garbled, expected a 'Title:' line at byte {offset - len(line) - 1}")
    header["title"] = line[6:].strip()

    while True:
        if offset >= len(data):
            raise RawFileError(path, "truncated header, no 'Binary:' or 'Values:' line")
        line, offset = _next_line(data, offset)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in _HEADER_KEYS:
            raise RawFileError(path, f"garbled header line {line[:60]!r}")
        if key in ("binary", "values"):
            return header, names, key, offset
        if key == "variables":
            count = _parse_count(path, header, "no. variables")
            pending = [value] if value.strip() else []
            while len(pending) < count:
                if offset >= len(data):
                    raise RawFileError(path, "truncated variable list")
                line, offset = _next_line(data, offset)
                pending.append(line)
            for index, entry in enumerate(pending):
                fields = entry.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(path, f"garbled variable line {entry.strip()[:60]!r}")
                names.append(fields[1].lower())
            if len(set(names)) != len(names):
                raise RawFileError(path, "a vector name appears twice")
            continue
        header[key] = value.strip()


def _read_plot(path, data, offset):
    header, names, kind, offset = _read_header(path, data, offset)
    count = _parse_count(path, header, "no. variables")
    points = _parse_count(path, header, "no. points")
    if len(names) != count:
        raise RawFileError(path, f"header lists {len(names)} variables, 'No. Variables' says {count}")
    flags = header.get("flags", "real").lower()
    complex_data = "complex" in flags

    if kind == "binary":
        width = count * (2 if complex_data else 1)
        size = points * width * 8
        block = data[offset:offset + size]
        if len(block) < size:
            held = len(block) // (width * 8)
            raise RawFileError(path, f"truncated or wrong point count, 'No. Points' says {points} "
                                     f"but the data holds {held}")
        offset += size
        rest = data[offset:].lstrip()
        if rest and not rest.startswith(b"Title:"):
            raise RawFileError(path, f"wrong point count, the data holds more than the {points} "
                                     "points of the header")
        table = np.frombuffer(block, dtype="<f8").reshape(points, width)
        if complex_data:
            table = table[:, 0::2] + 1j * table[:, 1::2]
    else:
        end = data.find(b"\nTitle:", offset)
        end = len(data) if end < 0 else end + 1
        tokens = data[offset:end].split()
        offset = end
        if len(tokens) != points * (count + 1):
            held = len(tokens) / (count + 1)
            raise RawFileError(path, f"wrong point count, 'No. Points' says {points} but the data "
                                     f"holds {held:g}")
        rows = [tokens[i * (count + 1):(i + 1) * (count + 1)] for i in range(points)]
        table = np.empty((points, count), dtype=complex if complex_data else float)
        try:
            for i, row in enumerate(rows):
                if int(row[0]) != i:
                    raise ValueError
                for j, token in enumerate(row[1:]):
                    if complex_data:
                        real, _, imag = token.partition(b",")
                        table[i, j] = complex(float(real), float(imag))
                    else:
                        table[i, j] = float(token)
        except ValueError:
            raise RawFileError(path, f"garbled value at point {i}") from None

    if not np.all(np.isfinite(table)):
        column = int(np.flatnonzero(~np.all(np.isfinite(table), axis=0))[0])
        raise RawFileError(path, f"non-finite value in vector '{names[column]}'")
    vectors = {name: np.array(table[:, j]) for j, name in enumerate(names)}
    plot = Plot(header["title"], header.get("plotname", ""), flags, names, vectors)
    return plot, offset


def read_plots(path):
    """Every plot in the file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(path, "file not found") from None
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(path, "file is empty")

    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(path, data, offset)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1].isspace():
            offset += 1
    return plots


def read_raw(path, plotname=None):
    """Vectors of one plot by lower-case name: the first plot, or the first whose name contains plotname."""
    plots = read_plots(path)
    if plotname is None:
        return plots[0].vectors
    for plot in plots:
        if plotname.lower() in plot.plotname.lower():
            return plot.vectors
    found = ", ".join(repr(plot.plotname) for plot in plots)
    raise RawFileError(path, f"no '{plotname}' plot (file holds {found})")


def require(vectors, names, path):
    """Pick the named vectors, accepting either NAME or v(NAME), or fail naming the file."""
    picked = {}
    missing = []
    for name in names:
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in vectors:
                picked[key] = np.asarray(vectors[candidate])
                break
        else:
            missing.append(name)
    if missing:
        raise RawFileError(path, f"vector missing: {', '.join(missing)}")
    return picked
