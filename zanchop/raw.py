"""ngspice raw file reader"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or not in ngspice's format."""


@dataclass
class Plot:
    title: str
    date: str
    name: str
    complex: bool
    variables: list
    types: list
    points: int
    dimensions: str = ""
    commands: list = field(default_factory=list)
    options: list = field(default_factory=list)
    data: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}; it holds {', '.join(self.variables)}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    @property
    def scale(self):
        values = self.data[self.variables[0].lower()]
        return values.real if self.complex else values


def read(path, repeated=False):
    """Return the list of plots in an ngspice raw file, binary or ASCII.

    A name that appears twice in a plot is an error unless repeated is set, as for the per-device
    noise vectors, whose names repeat: each plot then keeps every column in order in columns, and
    the first of a name under that name."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read: {error.strerror}") from None
    if not content.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    title = ""
    date = ""
    preamble = []
    header = {}
    while position < len(content):
        line, position, line_number = _next_line(content, position)
        if not line.strip():
            continue
        label, _, value = line.partition(":")
        label = label.strip().lower()
        value = value.strip()
        where = f"{path}: line {line_number}"

        # plot header
        if label == "title":
            title = value
        elif label == "date":
            date = value
        elif label == "command" and not header:
            preamble.append(value)
        elif label == "plotname":
            if header:
                raise RawFileError(f"{where}: plot {value!r} starts before plot {header['name']!r} has data")
            header = {"name": value, "commands": preamble, "options": [], "repeated": repeated}
            preamble = []
        elif label in ("flags", "no. variables", "no. points", "dimensions", "command", "option", "variables"):
            if not header:
                raise RawFileError(f"{where}: {line.strip()!r} before any 'Plotname:' line")
            if label == "flags":
                header["complex"] = _flags(value, where)
            elif label == "no. variables":
                header["nvars"] = _count(value, "No. Variables", where)
            elif label == "no. points":
                header["npoints"] = _count(value, "No. Points", where)
            elif label == "dimensions":
                header["dimensions"] = value
            elif label == "command":
                header["commands"].append(value)
            elif label == "option":
                header["options"].append(value)
            else:
                position = _variables(content, position, value, header, path)

        # plot data
        elif label in ("binary", "values"):
            if not header:
                raise RawFileError(f"{where}: data before any 'Plotname:' line")
            for key, text in (("complex", "Flags"), ("nvars", "No. Variables"),
                              ("npoints", "No. Points"), ("variables", "Variables")):
                if key not in header:
                    raise RawFileError(f"{where}: data of plot {header['name']!r} without a '{text}:' line")
            if label == "binary":
                arrays, position = _binary(content, position, header, path)
            else:
                arrays, position = _ascii(content, position, header, path, line_number)
            plots.append(_plot(title, date, header, arrays))
            header = {}
        elif line[0].isspace() and header and "variables" not in header:
            raise RawFileError(f"{where}: variable line {line.strip()!r} without a 'Variables:' line")
        else:
            raise RawFileError(f"{where}: not a raw file header line: {line.strip()[:60]!r}")

    if header:
        raise RawFileError(f"{path}: plot {header['name']!r} has no 'Binary:' or 'Values:' section")
    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def read_plot(path, name=None, repeated=False):
    """Return one plot of a raw file: the one whose name starts with name, or the only one."""
    plots = read(path, repeated)
    if name is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots; name the one wanted")
        return plots[0]
    matches = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(matches) != 1:
        names = ", ".join(repr(plot.name) for plot in plots)
        raise RawFileError(f"{path}: {len(matches)} plots match {name!r}; the file holds {names}")
    return matches[0]


def device_densities(plot):
    """Each device's output noise density, keyed by its instance path below the bench's xdut.

    ngspice names a device's total onoise_<element> and each of its generators onoise_<element>_<kind>,
    and repeats some generator names: only the totals are kept, and a device outside xdut (a bench
    part) is left out."""
    names = {name.lower() for name, _ in plot.columns}
    densities = {}
    for name, values in plot.columns:
        name = name.lower()
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(name.startswith(other + "_") for other in names if len(other) < len(name)):
            continue
        element = name[len("onoise_"):]
        _, _, path = element.partition(".")
        if not path.startswith("xdut."):
            continue
        path = path[len("xdut."):]
        if path in densities:
            raise ValueError(f"device {path} appears twice in the noise plot")
        densities[path] = np.abs(np.asarray(values))
    if not densities:
        raise ValueError("the noise plot holds no per-device contributions (onoise_<device> vectors)")
    return densities


def _next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    line_number = content.count(b"\n", 0, position) + 1
    return content[position:end].decode("latin-1"), end + 1, line_number


def _flags(value, where):
    complex_flags = []
    for flag in value.lower().split():
        if flag in ("real", "complex"):
            complex_flags.append(flag == "complex")
        elif flag == "padded":
            continue
        elif flag == "unpadded":
            raise RawFileError(f"{where}: unpadded raw files are not supported")
        else:
            raise RawFileError(f"{where}: unknown flag {flag!r}")
    if len(complex_flags) != 1:
        raise RawFileError(f"{where}: 'Flags:' must name exactly one of real and complex, got {value!r}")
    return complex_flags[0]


def _count(value, text, where):
    try:
        count = int(value)
    except ValueError:
        raise RawFileError(f"{where}: '{text}:' is not a whole number: {value!r}") from None
    if count < 0:
        raise RawFileError(f"{where}: '{text}:' is negative: {count}")
    return count


def _variables(content, position, rest, header, path):
    if "nvars" not in header:
        raise RawFileError(f"{path}: 'Variables:' of plot {header['name']!r} before 'No. Variables:'")
    if rest:
        raise RawFileError(f"{path}: unexpected text after 'Variables:' in plot {header['name']!r}: {rest!r}")
    names, types = [], []
    while len(names) < header["nvars"]:
        if position >= len(content):
            raise RawFileError(f"{path}: file ends inside the variable list of plot {header['name']!r}")
        line, position, line_number = _next_line(content, position)
        fields = line.split()
        where = f"{path}: line {line_number}"
        if len(fields) < 3:
            raise RawFileError(f"{where}: bad variable line {line.strip()!r} "
                               f"(plot {header['name']!r} declares {header['nvars']} variables)")
        if fields[0] != str(len(names)):
            raise RawFileError(f"{where}: variable index {fields[0]!r}, expected {len(names)}")
        if not header["repeated"] and fields[1].lower() in (name.lower() for name in names):
            raise RawFileError(f"{where}: variable {fields[1]!r} appears twice")
        names.append(fields[1])
        types.append(fields[2])
    if not names:
        raise RawFileError(f"{path}: plot {header['name']!r} has no variables")
    header["variables"] = names
    header["types"] = types
    return position


def _binary(content, position, header, path):
    nvars, npoints = len(header["variables"]), header["npoints"]
    width = 2 if header["complex"] else 1
    point_bytes = nvars * width * 8
    available = len(content) - position
    if available < npoints * point_bytes:
        whole, extra = divmod(available, point_bytes)
        short = f" and {extra} bytes of a partial point" if extra else ""
        raise RawFileError(f"{path}: truncated: plot {header['name']!r} declares {npoints} points, "
                           f"the file holds {whole}{short}")
    values = np.frombuffer(content, dtype="<f8", count=npoints * nvars * width, offset=position)
    values = values.reshape(npoints, nvars, width)
    if header["complex"]:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0].copy()
    return [table[:, column] for column in range(nvars)], position + npoints * point_bytes


def _ascii(content, position, header, path, values_line):
    nvars, npoints = len(header["variables"]), header["npoints"]
    wanted = npoints * (nvars + 1)
    tokens = []

    # value lines are indented; the next plot's header is not
    while len(tokens) < wanted and position < len(content):
        end = content.find(b"\n", position)
        end = len(content) if end < 0 else end
        line = content[position:end].decode("latin-1")
        if line.strip() and not line[0].isspace():
            break
        tokens.extend(line.split())
        position = end + 1
    if len(tokens) < wanted:
        whole = len(tokens) // (nvars + 1)
        raise RawFileError(f"{path}: truncated: plot {header['name']!r} declares {npoints} points, "
                           f"the file holds {whole} whole points")

    table = np.empty((npoints, nvars), dtype=complex if header["complex"] else float)
    for point in range(npoints):
        row = tokens[point * (nvars + 1):(point + 1) * (nvars + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point index {row[0]!r} where {point} was expected "
                               f"in plot {header['name']!r} (values from line {values_line})")
        for column, text in enumerate(row[1:]):
            table[point, column] = _number(text, header["complex"], path, header["name"], point)
    return [table[:, column] for column in range(nvars)], position


def _number(text, is_complex, path, plot_name, point):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        kind = "complex 're,im'" if is_complex else "real"
        raise RawFileError(f"{path}: {text!r} is not a {kind} value (point {point} of plot {plot_name!r})") from None


def _plot(title, date, header, arrays):
    plot = Plot(title=title, date=date, name=header["name"], complex=header["complex"],
                variables=header["variables"], types=header["types"], points=header["npoints"],
                dimensions=header.get("dimensions", ""), commands=header["commands"], options=header["options"])
    plot.columns = list(zip(header["variables"], arrays))
    plot.data = {}
    for name, values in plot.columns:
        plot.data.setdefault(name.lower(), values)
    return plot
