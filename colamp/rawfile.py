from pathlib import Path

import numpy as np

from colamp import ColampError


class RawFileError(ColampError):
    pass


REQUIRED_FIELDS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")


class Plot:
    """One plot of a raw file, with ngspice's vector names kept as written."""

    def __init__(self, title, date, plotname, is_complex, names, kinds, vectors):
        self.title = title
        self.date = date
        self.plotname = plotname
        self.is_complex = is_complex
        self.names = names
        self.kinds = kinds
        self.vectors = vectors
        self.points = len(vectors[names[0]])

    def _lookup(self, name):
        if name in self.vectors:
            return name
        folded = {key.lower(): key for key in self.names}
        wanted = name.lower()
        candidates = [wanted]

        # a node voltage can be asked for as v(node) or by the bare node name
        if wanted.startswith("v(") and wanted.endswith(")"):
            candidates.append(wanted[2:-1])
        else:
            candidates.append(f"v({wanted})")
        for candidate in candidates:
            if candidate in folded:
                return folded[candidate]
        return None

    def has(self, name):
        return self._lookup(name) is not None

    def vector(self, name):
        key = self._lookup(name)
        if key is None:
            raise RawFileError(f"plot '{self.plotname}' has no vector {name} (has {', '.join(self.names)})")
        return self.vectors[key]


def read_raw(path):
    """Return every plot in the file, in file order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not blob.strip():
        raise RawFileError(f"{path}: raw file is empty")
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (no Title line at the start)")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path, len(plots) + 1)
        plots.append(plot)

        # ascii plots may be followed by blank lines before the next Title
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
        if position < len(blob) and not blob.startswith(b"Title:", position):
            raise RawFileError(f"{path}: unexpected data after plot {len(plots)}")
    return plots


def find_plot(plots, names, path="raw file"):
    """The one plot that holds every vector in names."""
    matches = [plot for plot in plots if all(plot.has(name) for name in names)]
    if not matches:
        found = "; ".join(f"'{plot.plotname}': {', '.join(plot.names)}" for plot in plots)
        raise RawFileError(f"{path}: no plot holds {', '.join(names)} (found {found})")
    if len(matches) > 1:
        raise RawFileError(f"{path}: {len(matches)} plots hold {', '.join(names)}, "
                           "which is ambiguous (stale plots appended by a rerun?)")
    return matches[0]


# HEADER

def _next_line(blob, position, path, what):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated in the header ({what})")
    try:
        text = blob[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header ({what})") from None
    return text, end + 1


def _header_int(fields, key, path, number):
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: plot {number}: cannot parse '{key}: {fields[key]}'") from None
    return value


def _read_plot(blob, position, path, number):
    fields = {}
    while True:
        line, position = _next_line(blob, position, path, f"plot {number}")
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: plot {number}: garbled header line '{line[:40]}'")
        key = key.strip()
        if key == "Variables":
            break
        if key in ("Binary", "Values"):
            raise RawFileError(f"{path}: plot {number}: data starts before the Variables list")
        if key in fields and key in REQUIRED_FIELDS:
            raise RawFileError(f"{path}: plot {number}: header field '{key}' given twice")
        fields[key] = value.strip()

    missing = [key for key in REQUIRED_FIELDS if key not in fields]
    if missing:
        raise RawFileError(f"{path}: plot {number}: header field {', '.join(missing)} missing")
    variable_count = _header_int(fields, "No. Variables", path, number)
    point_count = _header_int(fields, "No. Points", path, number)
    if variable_count < 1:
        raise RawFileError(f"{path}: plot {number}: No. Variables is {variable_count}")
    if point_count < 1:
        raise RawFileError(f"{path}: plot {number}: no points (No. Points is {point_count})")

    flags = fields["Flags"].lower().split()
    kinds_given = [flag for flag in flags if flag in ("real", "complex")]
    unknown = [flag for flag in flags if flag not in ("real", "complex", "padded")]
    if len(kinds_given) != 1 or unknown:
        raise RawFileError(f"{path}: plot {number}: unsupported Flags '{fields['Flags']}'")
    is_complex = kinds_given[0] == "complex"

    # variable list
    names, kinds = [], []
    while True:
        line, position = _next_line(blob, position, path, f"plot {number} variables")
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            break
        words = stripped.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise RawFileError(f"{path}: plot {number}: garbled variable line '{line[:40]}'")
        names.append(words[1])
        kinds.append(words[2])
    if len(names) != variable_count:
        raise RawFileError(f"{path}: plot {number}: {len(names)} variables listed, "
                           f"No. Variables says {variable_count}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: plot {number}: a variable name is repeated")

    if stripped == "Binary:":
        table, position = _binary_data(blob, position, path, number, point_count, variable_count, is_complex)
    else:
        table, position = _ascii_data(blob, position, path, number, point_count, variable_count, is_complex)

    for column, name in enumerate(names):
        if not np.all(np.isfinite(table[:, column])):
            raise RawFileError(f"{path}: plot {number}: vector {name} holds NaN or inf")
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    plot = Plot(fields["Title"], fields["Date"], fields["Plotname"], is_complex, names, kinds, vectors)
    return plot, position


# DATA

def _binary_data(blob, position, path, number, point_count, variable_count, is_complex):
    width = 2 if is_complex else 1
    count = point_count * variable_count * width
    size = 8 * count
    available = len(blob) - position
    if available < size:
        raise RawFileError(f"{path}: plot {number}: truncated, {available} of {size} data bytes")
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=position)
    if is_complex:
        pairs = values.reshape(point_count, variable_count, 2)
        table = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        table = values.reshape(point_count, variable_count)
    return table, position + size


def _ascii_data(blob, position, path, number, point_count, variable_count, is_complex):
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    try:
        text = blob[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: plot {number}: garbled ascii data") from None

    # A cut inside the last number still parses, so the block must end on a newline.
    if not text.endswith("\n"):
        raise RawFileError(f"{path}: plot {number}: truncated, data ends inside a line")

    words = text.split()
    stride = variable_count + 1
    if len(words) < point_count * stride:
        raise RawFileError(f"{path}: plot {number}: truncated, {len(words) // stride} of "
                           f"{point_count} points")
    if len(words) > point_count * stride:
        raise RawFileError(f"{path}: plot {number}: more values than No. Points and No. Variables allow")

    table = np.empty((point_count, variable_count), dtype=complex if is_complex else float)
    try:
        for point in range(point_count):
            row = words[point * stride:(point + 1) * stride]
            if int(row[0]) != point:
                raise RawFileError(f"{path}: plot {number}: point index {row[0]} where {point} was expected")
            for column, word in enumerate(row[1:]):
                if is_complex:
                    real, comma, imaginary = word.partition(",")
                    if not comma:
                        raise ValueError(word)
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(word)
    except ValueError as error:
        raise RawFileError(f"{path}: plot {number}: garbled value ({error})") from None
    return table, end
