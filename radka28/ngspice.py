"""ngspice output readers"""

import re
from pathlib import Path

import numpy as np
import skrf

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
TOUCHSTONE_FORMATS = ("ri", "ma", "db")
HEADER = re.compile(r"([A-Za-z][A-Za-z. ]*):\s*(.*)")
ASSIGNMENT = re.compile(r"\s*([A-Za-z_@][^\s=]*)\s*=(.*)")
TRAILER = re.compile(r"(?:\s*[A-Za-z]+=\s*" + NUMBER.pattern + r")*\s*")


class OutputError(Exception):
    """An ngspice output that is missing, empty, truncated or garbled."""

    def __init__(self, source, reason, line=None):
        self.source = str(source)
        self.reason = reason
        self.line = line
        where = self.source if line is None else f"{self.source}, line {line}"
        super().__init__(f"{where}: {reason}")


class RawData(dict):
    """Vectors of one plot of a raw file, by name as ngspice writes them.

    The plot's name is in `plotname`, and `kinds` gives each vector's type
    (voltage, current, voltage-density, voltage^2-density, ...).
    """

    def __init__(self, source, title, plotname, kinds, vectors, dropped=()):
        super().__init__(vectors)
        self.source = source
        self.title = title
        self.plotname = plotname
        self.kinds = kinds
        self.dropped = tuple(dropped)

    def __missing__(self, name):
        raise OutputError(self.source, f"no vector {name!r} in plot {self.plotname!r} "
                          f"(it has {', '.join(self)})")


def parse_number(text, source, line):
    """Read one real number as ngspice prints it, or raise OutputError."""
    if not NUMBER.fullmatch(text):
        raise OutputError(source, f"{text!r} is not a number", line)
    return float(text)


def load_text(path):
    """Return the text of an output file that exists, is not empty and ends a line."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise OutputError(path, "file is missing") from None
    except OSError as error:
        raise OutputError(path, f"cannot be read ({error.strerror})") from None
    if not data.strip():
        raise OutputError(path, "file is empty")

    # A file cut inside a number still parses, so demand the final newline.
    if not data.endswith(b"\n"):
        raise OutputError(path, "file ends in the middle of a line (truncated)")
    try:
        return data.decode("ascii")
    except UnicodeDecodeError:
        raise OutputError(path, "not an ASCII text file (binary raw files are not read; "
                          "set filetype=ascii)") from None


def read_touchstone(path):
    """Read a two-port Touchstone file written by wrs2p into an skrf.Network.

    Port 1 and port 2 are the deck's portnum=1 and portnum=2. Frequency is in Hz.
    """
    text = load_text(path)
    option = None
    rows = []
    row_lines = []

    # Parse option line and data rows
    for number, line in enumerate(text.splitlines(), 1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if option is not None:
                raise OutputError(path, "second option line", number)
            if rows:
                raise OutputError(path, "option line after the data", number)
            option = touchstone_option(content[1:].split(), path, number)
            continue
        if content.startswith("["):
            raise OutputError(path, f"Touchstone 2 keyword {content.split()[0]} is not read", number)
        if option is None:
            raise OutputError(path, "data before the option line", number)
        fields = content.split()
        if len(fields) != 9:
            raise OutputError(path, f"a two-port row needs 9 numbers, found {len(fields)}", number)
        rows.append([parse_number(field, path, number) for field in fields])
        row_lines.append(number)

    if option is None:
        raise OutputError(path, "no option line (# ...)")
    if not rows:
        raise OutputError(path, "no data rows")
    scale, form, resistance = option
    data = np.array(rows)
    frequency = data[:, 0] * scale

    # Check the sweep
    falling = np.nonzero(np.diff(frequency) <= 0)[0]
    if falling.size:
        index = falling[0] + 1
        raise OutputError(path, f"frequency {data[index, 0]:g} does not increase "
                          f"(noise data or a garbled row)", row_lines[index])

    # Convert pairs to complex S
    first, second = data[:, 1::2], data[:, 2::2]
    if form == "ri":
        values = first + 1j * second
    elif form == "ma":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = values[:, 0]
    s[:, 1, 0] = values[:, 1]
    s[:, 0, 1] = values[:, 2]
    s[:, 1, 1] = values[:, 3]

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                        z0=resistance, name=Path(path).stem)


def touchstone_option(tokens, path, line):
    """Return (Hz per unit, format, reference ohms) from the tokens after '#'."""
    scale, form, resistance = 1e9, "ma", 50.0
    index = 0
    while index < len(tokens):
        token = tokens[index].lower()
        if token in FREQUENCY_UNITS:
            scale = FREQUENCY_UNITS[token]
        elif token in TOUCHSTONE_FORMATS:
            form = token
        elif token == "s":
            pass
        elif token in ("y", "z", "g", "h"):
            raise OutputError(path, f"{token.upper()} parameters are not read, only S", line)
        elif token == "r" and index + 1 < len(tokens):
            index += 1
            resistance = parse_number(tokens[index], path, line)
            if resistance <= 0:
                raise OutputError(path, f"reference resistance {resistance:g} is not positive", line)
        else:
            raise OutputError(path, f"unknown option {tokens[index]!r}", line)
        index += 1
    return scale, form, resistance


def read_raw(path, repeated="refuse"):
    """Read an ASCII raw file of exactly one plot into a RawData.

    ngspice can give two vectors one name, as it does for the noise parts of
    some OpenVAF devices. By default such a file is refused. With
    repeated="drop" every vector of a repeated name is left out, and the names
    are listed in the plot's `dropped`.
    """
    plots = read_raw_plots(path, repeated)
    if len(plots) != 1:
        names = ", ".join(plot.plotname for plot in plots)
        raise OutputError(path, f"holds {len(plots)} plots ({names}); read it with read_raw_plots")
    return plots[0]


def read_raw_plots(path, repeated="refuse"):
    """Read every plot of an ASCII raw file (write with set appendwrite) into a list of RawData."""
    if repeated not in ("refuse", "drop"):
        raise ValueError(f"repeated must be 'refuse' or 'drop', not {repeated!r}")
    lines = load_text(path).splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        plot, index = read_plot(lines, index, path, repeated)
        plots.append(plot)
    return plots


def read_plot(lines, index, path, repeated="refuse"):
    """Read one plot that starts at lines[index]; return it and the index after it."""
    header = {}

    # Read header up to the variable list
    while True:
        if index >= len(lines):
            raise OutputError(path, "header ends before 'Variables:' (truncated)", len(lines))
        line = lines[index]
        index += 1
        if line.strip() == "Variables:":
            break
        match = HEADER.fullmatch(line.rstrip())
        if not match:
            raise OutputError(path, f"unexpected header line {line.strip()!r}", index)
        key = match.group(1).strip()
        if key == "Binary":
            raise OutputError(path, "binary raw file; set filetype=ascii", index)
        header[key] = match.group(2)

    for key in ("Title", "Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise OutputError(path, f"header has no '{key}:' line", index)
    flags = header["Flags"].split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise OutputError(path, f"unknown flags {header['Flags']!r}", index)
    count = header_count(header, "No. Variables", path, index)
    points = header_count(header, "No. Points", path, index)

    # Read the variable list
    names = []
    kinds = {}
    for position in range(count):
        if index >= len(lines):
            raise OutputError(path, "variable list is cut short (truncated)", len(lines))
        fields = [field for field in lines[index].split("\t") if field.strip()]
        index += 1
        if (len(fields) < 3 or fields[0].strip() != str(position)
                or not fields[2].split()):
            raise OutputError(path, f"variable {position} is garbled: {lines[index - 1].strip()!r}",
                              index)
        name = fields[1].strip()
        if name in kinds and repeated == "refuse":
            raise OutputError(path, f"vector {name!r} is listed twice", index)
        names.append(name)
        kinds[name] = fields[2].split()[0]
    dropped = sorted({name for name in names if names.count(name) > 1})
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise OutputError(path, "no 'Values:' line after the variable list", index + 1)
    index += 1

    # Read points, one value per line
    values = np.empty((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        while index < len(lines) and not lines[index].strip():
            index += 1
        for position in range(count):
            if index >= len(lines) or HEADER.fullmatch(lines[index].rstrip()):
                raise OutputError(path, f"'No. Points' is {points} but the data stop in point "
                                  f"{point} (truncated)", min(index + 1, len(lines)))
            fields = lines[index].split()
            index += 1
            if position == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise OutputError(path, f"expected point {point} and its first value, found "
                                      f"{lines[index - 1].strip()!r} (a row has the wrong number "
                                      f"of values for 'No. Variables' {count})", index)
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise OutputError(path, f"expected value {position} of point {point}, found "
                                      f"{lines[index - 1].strip()!r} (a row has the wrong number "
                                      f"of values for 'No. Variables' {count})", index)
                text = fields[0]
            values[point, position] = raw_value(text, complex_data, path, index)

    # Check nothing but the next plot follows
    while index < len(lines) and not lines[index].strip():
        index += 1
    if index < len(lines) and not lines[index].startswith("Title:"):
        raise OutputError(path, f"more data than 'No. Points' {points} or 'No. Variables' "
                          f"{count}: {lines[index].strip()!r}", index + 1)

    vectors = {name: values[:, position] for position, name in enumerate(names)
               if name not in dropped}
    kinds = {name: kind for name, kind in kinds.items() if name not in dropped}
    plot = RawData(str(path), header["Title"], header["Plotname"], kinds, vectors, dropped)
    return plot, index


def header_count(header, key, path, line):
    text = header[key].strip()
    if not text.isdigit() or int(text) == 0:
        raise OutputError(path, f"'{key}' is {text!r}, not a count above zero", line)
    return int(text)


def raw_value(text, complex_data, path, line):
    parts = text.split(",")
    if complex_data:
        if len(parts) != 2:
            raise OutputError(path, f"{text!r} is not a complex value (re,im)", line)
        return complex(parse_number(parts[0], path, line), parse_number(parts[1], path, line))
    if len(parts) != 1:
        raise OutputError(path, f"{text!r} is complex in a real plot", line)
    return parse_number(text, path, line)


def read_values(text, required=(), source="ngspice output"):
    """Collect `name = number` lines that .meas and print write.

    Returns name -> list of floats in the order printed. A failed .meas prints
    no such line, so every name in `required` must appear at least once.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = ASSIGNMENT.fullmatch(line)
        if not match:
            continue
        name, rest = match.group(1), match.group(2).split(None, 1)
        if not rest:
            raise OutputError(source, f"{name} has no value", number)
        value = parse_number(rest[0], source, number)

        # Allow only the at=, from= and to= fields of .meas after the value
        if len(rest) > 1 and not TRAILER.fullmatch(rest[1]):
            raise OutputError(source, f"unexpected text after the value of {name}: "
                              f"{rest[1].strip()!r}", number)
        values.setdefault(name, []).append(value)

    missing = [name for name in required if name not in values]
    if missing:
        raise OutputError(source, f"no value printed for {', '.join(missing)}")
    return values
