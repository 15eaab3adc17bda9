"""Reader for ngspice raw files, binary or ascii, one or more plots."""

import os
import re

import numpy as np

from .errors import MeasureError

HEADER_START = (b"Title:", b"Plotname:")
WRAPPED = re.compile(r"^[vi]\((?P<inner>[^,()]+)\)$")


def normalize(name):
    """Lower-case name with a v(...) or i(...) wrapper removed.

    ngspice wraps vectors made with `let` in v() or i() when it writes them,
    so `let vout_d = ...` comes back as v(vout_d).
    """
    name = name.strip().lower()
    match = WRAPPED.match(name)
    if match:
        return match.group("inner")
    return name


class Plot:
    def __init__(self, path, title, plotname, flags, names, types, data):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types
        self.data = data
        self.keys = [normalize(name) for name in names]

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return self.data.shape[1]

    def find(self, name):
        """Index of a vector, or None when the plot does not hold it."""
        wanted = name.strip().lower()
        exact = [i for i, raw in enumerate(self.names) if raw.lower() == wanted]
        if len(exact) == 1:
            return exact[0]
        loose = [i for i, key in enumerate(self.keys) if key == normalize(wanted)]
        if not loose:
            return None
        first = self.data[loose[0]]
        for index in loose[1:]:
            if not np.array_equal(self.data[index], first, equal_nan=True):
                raise MeasureError(
                    f"{self.path}: vector {name} is ambiguous "
                    f"({', '.join(self.names[i] for i in loose)})")
        return loose[0]

    def has(self, name):
        return self.find(name) is not None

    def vector(self, name, real=False):
        """Finite vector by name; real=True also demands a zero imaginary part."""
        index = self.find(name)
        if index is None:
            raise MeasureError(f"{self.path}: vector {name} is missing "
                               f"from plot '{self.plotname}'")
        values = self.data[index]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{self.path}: vector {name} holds NaN or infinite values")
        if real:
            if np.iscomplexobj(values):
                if np.any(values.imag != 0):
                    raise MeasureError(f"{self.path}: vector {name} should be real")
                values = values.real
            return np.array(values, dtype=float)
        return values.copy()


def read(path):
    """All plots of a raw file; fails on anything it cannot account for."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file is missing")
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.strip():
        raise MeasureError(f"{path}: file is empty")

    plots = []
    position = 0
    while True:
        position = skip_blank(blob, position)
        if position >= len(blob):
            break
        if not blob.startswith(HEADER_START, position):
            if not plots:
                raise MeasureError(f"{path}: not an ngspice raw file")
            raise MeasureError(f"{path}: unexpected bytes after plot {len(plots)}")
        plot, position = read_plot(path, blob, position)
        plots.append(plot)
    return plots


def skip_blank(blob, position):
    while position < len(blob) and blob[position:position + 1] in (b" ", b"\t", b"\r", b"\n"):
        position += 1
    return position


def read_plot(path, blob, position):
    fields = {}
    names = []
    types = []
    in_variables = False
    mode = None

    # Header
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header is truncated")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            mode = stripped[:-1].lower()
            break
        if in_variables and (line[:1] in (" ", "\t")):
            parts = stripped.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"{path}: bad variable line '{stripped}'")
            names.append(parts[1])
            types.append(parts[2])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: bad header line '{stripped[:60]}'")
        key = key.strip().lower()
        in_variables = key == "variables"
        fields[key] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count < 1:
        raise MeasureError(f"{path}: header lists {len(names)} variables, expected {count}")
    if points < 1:
        raise MeasureError(f"{path}: plot '{fields.get('plotname', '')}' has no points")
    flags = fields.get("flags", "real").lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise MeasureError(f"{path}: unknown flags '{fields.get('flags')}'")

    if mode == "binary":
        data, position = read_binary(path, blob, position, count, points, is_complex)
    else:
        data, position = read_ascii(path, blob, position, count, points, is_complex)

    plot = Plot(path, fields.get("title", ""), fields.get("plotname", ""),
                flags, names, types, data)
    return plot, position


def read_binary(path, blob, position, count, points, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if position + size > len(blob):
        raise MeasureError(f"{path}: binary data is truncated "
                           f"({len(blob) - position} of {size} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count, width)
    if is_complex:
        data = (values[:, :, 0] + 1j * values[:, :, 1]).T
    else:
        data = values[:, :, 0].T.copy()
    return data, position + size


def read_ascii(path, blob, position, count, points, is_complex):
    # Values run until the next plot header or the end of the file.
    end = len(blob)
    for start in HEADER_START:
        found = blob.find(b"\n" + start, position)
        if found >= 0:
            end = min(end, found + 1)
    tokens = blob[position:end].decode("latin-1").split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: ascii data holds {len(tokens)} fields, "
                           f"expected {points * (count + 1)}")
    data = np.empty((count, points), dtype=complex if is_complex else float)
    cursor = 0
    try:
        for point in range(points):
            if int(tokens[cursor]) != point:
                raise ValueError
            cursor += 1
            for variable in range(count):
                data[variable, point] = parse_value(tokens[cursor], is_complex)
                cursor += 1
    except ValueError:
        raise MeasureError(f"{path}: unreadable ascii value near point {point}") from None
    return data, end


def parse_value(token, is_complex):
    if is_complex:
        real, comma, imag = token.partition(",")
        if not comma:
            raise ValueError
        return complex(float(real), float(imag))
    return float(token)


def plot_with(path, needed):
    """First plot in a file that holds every needed vector."""
    plots = read(path)
    for plot in plots:
        if all(plot.has(name) for name in needed):
            return plot
    best = max(plots, key=lambda plot: sum(plot.has(name) for name in needed))
    missing = [name for name in needed if not best.has(name)]
    raise MeasureError(f"{path}: vector {', '.join(missing)} missing "
                       f"(plot '{best.plotname}' has {', '.join(best.names[:12])}"
                       f"{' ...' if len(best.names) > 12 else ''})")
