import re
from pathlib import Path

import numpy as np

KEY_LINE = re.compile(r"([A-Za-z][A-Za-z. ]*):[ \t]*(.*)")
NEXT_HEADER = re.compile(rb"^[A-Za-z]", re.M)
PLOT_START = re.compile(rb"\s*(Title|Plotname):")
NEEDED = ("plotname", "flags", "no. variables", "no. points")
SHOWN = 60  # characters of a bad line quoted in a message


class RawFileError(Exception):
    """A raw file that is empty, truncated or garbled, or a plot without the vector asked for."""


class Plot:
    """One plot of a raw file.

    vectors maps each lower-case name to a numpy array (complex in a complex plot, except a scale
    whose imaginary part is all zero); scale is the name of the first vector; plotname and title
    are as written.
    """

    def __init__(self, path, title, plotname, flags, vectors):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.vectors = vectors
        self.scale = next(iter(vectors))

    def vector(self, name):
        """The vector called name (any case); RawFileError if the plot has none."""
        key = name.strip().lower()
        if key not in self.vectors:
            raise RawFileError(f"{self.path}: plot '{self.plotname}' has no vector '{name}'; "
                               f"it has {', '.join(self.vectors)}")
        return self.vectors[key]

    def __repr__(self):
        return f"Plot({self.plotname!r}, {len(self.vectors)} vectors, {len(self.vectors[self.scale])} points)"


def read(path, plot=None):
    """The plot in a raw file: the last one, or the last one whose Plotname is plot (a str), or plots[plot] (an int)."""
    plots = read_all(path)
    if plot is None:
        return plots[-1]
    if isinstance(plot, int):
        if -len(plots) <= plot < len(plots):
            return plots[plot]
        raise RawFileError(f"{path}: has {len(plots)} plots, no plot {plot}")
    matches = [p for p in plots if p.plotname.lower() == str(plot).strip().lower()]
    if not matches:
        raise RawFileError(f"{path}: has no plot named '{plot}'; it has {', '.join(repr(p.plotname) for p in plots)}")
    return matches[-1]


def read_all(path):
    """Every plot in a raw file, in file order."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read: {error.strerror or error}") from error
    if not data.strip():
        raise RawFileError(f"{path}: empty file")
    plots = []
    pos = 0
    while True:
        plot, pos = _read_plot(path, data, pos, len(plots) + 1)
        plots.append(plot)
        rest = data[pos:]
        if not rest.strip():
            return plots
        if b"\n" not in rest.lstrip():
            raise RawFileError(f"{path}: truncated: the file stops inside the header of plot {len(plots) + 1}")
        if not PLOT_START.match(rest):
            raise RawFileError(f"{path}: garbled: {len(rest)} bytes follow plot {len(plots)} and do not start "
                               f"another plot; the header's point count does not fit its data")


# HEADER

def _read_plot(path, data, pos, number):
    where = f"{path}: plot {number}"
    fields = {}
    names, dims = [], []
    listing = False
    marker = None
    line_number = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawFileError(f"{where}: truncated: the header stops at byte {len(data)} "
                               f"before its 'Binary:' or 'Values:' line")
        raw_line, pos = data[pos:end], end + 1
        line_number += 1
        try:
            line = raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{where}: garbled header: line {line_number} is not text") from None
        if not line.strip():
            continue
        if listing and line[0] in " \t":
            _add_variable(where, line, names, dims)
            continue
        match = KEY_LINE.fullmatch(line)
        if not match:
            raise RawFileError(f"{where}: garbled header: line {line_number} '{line[:SHOWN]}' is neither "
                               f"'Key: value' nor a vector of the 'Variables:' list")
        key, value = match.group(1).strip().lower(), match.group(2).strip()
        if key in ("binary", "values"):
            if not listing:
                raise RawFileError(f"{where}: garbled header: '{match.group(1)}:' comes before any 'Variables:' list")
            marker = key
            break
        if listing:
            raise RawFileError(f"{where}: garbled header: line {line_number} '{line[:SHOWN]}' "
                               f"interrupts the 'Variables:' list")
        if key == "variables":
            listing = True
            if value:
                _add_variable(where, value, names, dims)
            continue
        fields[key] = value
    missing = [key for key in NEEDED if key not in fields]
    if missing:
        raise RawFileError(f"{where}: garbled header: it lacks {', '.join(repr(k.title() + ':') for k in missing)}")
    count = _count(where, fields, "no. variables")
    points = _count(where, fields, "no. points")
    if count != len(names):
        raise RawFileError(f"{where}: garbled header: 'No. Variables: {count}' but the list names {len(names)}")
    if count == 0:
        raise RawFileError(f"{where}: garbled header: it lists no vectors")
    if points == 0:
        raise RawFileError(f"{where}: the plot holds no points")
    flags = fields["flags"].lower().split()
    if "unpadded" in flags:
        raise RawFileError(f"{where}: unpadded plots are not read; write vectors of one length")
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    if len(kinds) != 1:
        raise RawFileError(f"{where}: garbled header: 'Flags: {fields['flags']}' is neither real nor complex")
    is_complex = kinds[0] == "complex"
    if marker == "binary":
        table, pos = _binary(where, data, pos, count, points, is_complex)
    else:
        table, pos = _ascii(where, data, pos, count, points, is_complex)
    vectors = {}
    for column, (name, size) in enumerate(zip(names, dims)):
        if name in vectors:
            continue  # the same vector written twice
        vector = table[:, column]
        if size is not None and size < points:
            vector = vector[:size]  # a shorter vector, padded to the plot's length
        vectors[name] = vector
    scale = names[0]
    if is_complex and not np.any(vectors[scale].imag):
        vectors[scale] = vectors[scale].real.copy()
    return Plot(path, fields.get("title", ""), fields["plotname"], fields["flags"], vectors), pos


def _add_variable(where, text, names, dims):
    parts = text.split()
    if len(parts) < 3 or not parts[0].isdigit():
        raise RawFileError(f"{where}: garbled header: variable line '{text.strip()[:SHOWN]}' "
                           f"is not 'index name type'")
    if int(parts[0]) != len(names):
        raise RawFileError(f"{where}: garbled header: variable '{parts[1]}' has index {parts[0]}, "
                           f"expected {len(names)}")
    size = None
    for extra in parts[3:]:
        if extra.startswith("dims=") and extra[5:].isdigit():
            size = int(extra[5:])
    names.append(parts[1].lower())
    dims.append(size)


def _count(where, fields, key):
    value = fields[key]
    if not value.isdigit():
        raise RawFileError(f"{where}: garbled header: '{key.title()}: {value[:SHOWN]}' is not a count")
    return int(value)


# DATA

def _binary(where, data, pos, count, points, is_complex):
    width = count * (2 if is_complex else 1)
    needed = points * width * 8
    held = len(data) - pos
    if held < needed:
        raise RawFileError(f"{where}: truncated: the header says {points} points of {count} vectors "
                           f"({needed} bytes) but the binary block holds {held} bytes")
    table = np.frombuffer(data, dtype="<f8", count=points * width, offset=pos).reshape(points, width)
    if is_complex:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return table.copy(), pos + needed


def _ascii(where, data, pos, count, points, is_complex):
    following = NEXT_HEADER.search(data, pos)
    end = following.start() if following else len(data)
    try:
        block = data[pos:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: garbled: the Values block is not text") from None
    tokens = block.split()
    needed = points * (count + 1)
    if len(tokens) < needed:
        raise RawFileError(f"{where}: truncated: the header says {points} points of {count} vectors "
                           f"({needed} numbers with the point indices) but the Values block holds {len(tokens)}")
    if len(tokens) > needed:
        raise RawFileError(f"{where}: garbled: the Values block holds {len(tokens)} numbers, "
                           f"more than the {needed} of the header's {points} points")
    if following is None and not block.rstrip(" \t").endswith("\n"):
        raise RawFileError(f"{where}: truncated: the file stops inside the last number")
    grid = np.array(tokens, dtype=object).reshape(points, count + 1)
    indices = grid[:, 0]
    if not all(text.isdigit() for text in indices) or np.any(indices.astype(np.int64) != np.arange(points)):
        bad = next(i for i, text in enumerate(indices) if not text.isdigit() or int(text) != i)
        raise RawFileError(f"{where}: garbled: point {bad} of the Values block is numbered '{indices[bad][:SHOWN]}'")
    values = grid[:, 1:].ravel().tolist()
    if is_complex:
        parts = ",".join(values).split(",")
        if len(parts) != 2 * len(values):
            raise RawFileError(f"{where}: garbled: a value of the complex Values block is not 're,im'")
        values = parts
    try:
        numbers = np.array(values, dtype=float)
    except ValueError as error:
        raise RawFileError(f"{where}: garbled: the Values block holds a value that is not a number ({error})") from None
    if is_complex:
        numbers = numbers[0::2] + 1j * numbers[1::2]
    return numbers.reshape(points, count), end
