# ngspice raw file reader

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = {
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "dimensions", "command", "option", "variables", "binary", "values",
}
KEY_PATTERN = re.compile(rb"^([A-Za-z][A-Za-z .]*):(.*)$")
TOKEN_PATTERN = re.compile(rb"\S+")


class RawError(Exception):
    """A raw file that is missing, incomplete or cannot be read."""


class SignalNotFound(RawError):
    """A requested vector that is not in the raw file."""


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: list
    names: list
    types: list
    vectors: dict = field(repr=False)

    @property
    def points(self):
        return len(self.vectors[self.names[0]])

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def find(self, name):
        """Return the stored name for name, or None."""
        wanted = name.strip().lower()
        for stored in self.names:
            if stored.lower() == wanted:
                return stored

        # Accept a bare node name for its voltage, as ngspice does
        for stored in self.names:
            if stored.lower() == f"v({wanted})":
                return stored
        return None

    def __contains__(self, name):
        return self.find(name) is not None

    def __getitem__(self, name):
        stored = self.find(name)
        if stored is None:
            raise SignalNotFound(
                f"signal '{name}' is not in plot '{self.name}' "
                f"(it holds {', '.join(self.names)})")
        return self.vectors[stored]


def read_plots(path):
    """Return every plot in an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such file") from None
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    if not content.strip():
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while content[position:].strip():
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    return plots


def read_raw(path, names=()):
    """Return the first plot of a raw file that holds every name in names."""
    plots = read_plots(path)
    for plot in plots:
        if all(name in plot for name in names):
            return plot
    missing = [name for name in names if name not in plots[0]]
    raise SignalNotFound(
        f"{path}: signal {', '.join(repr(name) for name in missing)} not found "
        f"(the file holds {', '.join(plots[0].names)})")


def _read_plot(content, position, path):
    header, position, section = _read_header(content, position, path)
    title = header.get("title", "")
    where = f"{path}, plot '{header.get('plotname', '?')}'"

    # Check the fields the data section depends on
    for key in ("plotname", "flags", "no. variables", "no. points", "variables"):
        if key not in header:
            raise RawError(f"{where}: header has no '{key.title()}' line")
    variables = _count(header["no. variables"], "No. Variables", where)
    points = _count(header["no. points"], "No. Points", where)
    if variables < 1:
        raise RawError(f"{where}: No. Variables is {variables}")
    if len(header["variables"]) != variables:
        raise RawError(
            f"{where}: header lists {len(header['variables'])} variables, "
            f"No. Variables says {variables}")

    flags = header["flags"].lower().split()
    if "unpadded" in flags:
        raise RawError(f"{where}: unpadded raw files are not supported")
    if "complex" in flags:
        width = 2
    elif "real" in flags:
        width = 1
    else:
        raise RawError(f"{where}: Flags line '{header['flags']}' names neither real nor complex")

    # Read the data section
    if section == "binary":
        data, position = _read_binary(content, position, points, variables, width, where)
    else:
        data, position = _read_ascii(content, position, points, variables, width, where)

    # Reject values that cannot come from a finished simulation
    bad = ~np.isfinite(data)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        name = header["variables"][column][0]
        raise RawError(f"{where}: value of {name} at point {point} is not finite")

    names = [name for name, _ in header["variables"]]
    types = [kind for _, kind in header["variables"]]
    vectors = {}
    for column, name in enumerate(names):
        vector = data[:, column]
        if column == 0 and np.iscomplexobj(vector) and not vector.imag.any():
            vector = vector.real.copy()
        vectors[name] = vector
    plot = Plot(title=title, date=header.get("date", ""), name=header["plotname"],
                flags=flags, names=names, types=types, vectors=vectors)
    return plot, position


def _read_header(content, position, path):
    header = {}
    start = position
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            if position == start:
                raise RawError(f"{path}: cannot parse header at byte {position}")
            raise RawError(f"{path}: file ends inside the header, before the data section")
        line = content[position:end].rstrip(b"\r")
        position = end + 1
        if not line.strip() and not header:
            continue

        match = KEY_PATTERN.match(line)
        key = match.group(1).decode().strip().lower() if match else None
        if key not in HEADER_KEYS:
            text = line[:60].decode("latin-1")
            raise RawError(f"{path}: cannot parse header line '{text}'")
        if not header and key != "title":
            raise RawError(f"{path}: header does not begin with a Title line")
        value = match.group(2).decode("utf-8", errors="replace").strip()

        # Stop at the data section
        if key in ("binary", "values"):
            return header, position, key

        # Read the variable table that follows its label
        if key == "variables":
            count = _count(header.get("no. variables", ""), "No. Variables", path)
            table = []
            for index in range(count):
                end = content.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: file ends inside the variable table")
                tokens = content[position:end].decode("latin-1").split()
                position = end + 1
                if len(tokens) < 3 or tokens[0] != str(index):
                    raise RawError(f"{path}: cannot parse variable line {index}: "
                                   f"'{' '.join(tokens)[:60]}'")
                table.append((tokens[1], tokens[2]))
            header["variables"] = table
        elif key in ("command", "option", "dimensions"):
            header.setdefault(key, []).append(value)
        else:
            header[key] = value


def _count(text, label, where):
    try:
        count = int(text)
    except ValueError:
        raise RawError(f"{where}: cannot parse {label} '{text}'") from None
    if count < 0:
        raise RawError(f"{where}: {label} is negative")
    return count


def _read_binary(content, position, points, variables, width, where):
    # Read little-endian doubles point by point, complex as real then imaginary
    count = points * variables * width
    available = (len(content) - position) // 8
    if available < count:
        whole = available // (variables * width)
        raise RawError(f"{where}: truncated binary data, {whole} of {points} points "
                       f"({len(content) - position} of {count * 8} bytes)")
    values = np.frombuffer(content, dtype="<f8", count=count, offset=position)
    position += count * 8
    if width == 2:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), position


def _read_ascii(content, position, points, variables, width, where):
    dtype = complex if width == 2 else float
    data = np.empty((points, variables), dtype=dtype)
    tokens = TOKEN_PATTERN.finditer(content, position)
    end = position
    for point in range(points):

        # Check the point index that leads each point
        token = next(tokens, None)
        if token is None:
            raise RawError(f"{where}: truncated ASCII data, {point} of {points} points")
        if token.group() != str(point).encode():
            raise RawError(f"{where}: expected point index {point}, "
                           f"found '{token.group()[:40].decode('latin-1')}'")

        # Parse each value
        for column in range(variables):
            token = next(tokens, None)
            if token is None:
                raise RawError(f"{where}: truncated ASCII data, {point} of {points} points")
            text = token.group().decode("latin-1")
            try:
                if width == 2:
                    real, imaginary = text.split(",")
                    data[point, column] = complex(float(real), float(imaginary))
                else:
                    data[point, column] = float(text)
            except ValueError:
                raise RawError(f"{where}: garbled value '{text[:40]}' "
                               f"at point {point}, variable {column}") from None
            end = token.end()

    # Refuse a last value cut short by the end of the file
    if points and content[end:end + 1] not in (b"\n", b"\r"):
        raise RawError(f"{where}: truncated ASCII data, last value has no line end")
    return data, end
