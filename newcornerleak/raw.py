# ======================================================================
# raw.py  ngspice binary raw files of appended op plots
# ======================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import errors

# ---- format ----------------------------------------------------------

BINARY     = b"\nBinary:\n"
VARIABLES  = b"\nVariables:\n"
KEYS       = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points",
              "Dimensions", "Option")
REQUIRED   = ("Plotname", "Flags", "No. Variables", "No. Points")
DOUBLE     = np.dtype("<f8")


class RawError(errors.Error):
    pass


@dataclass(frozen=True)
class Plot:
    number:  int
    name:    str
    names:   tuple
    values:  np.ndarray

    def pick(self, path, names):
        """Columns of the named variables in that order; a name the plot lacks names the file."""
        index   = {name: column for column, name in enumerate(self.names)}
        missing = [name for name in names if name not in index]
        if missing:
            raise RawError(f"{path}: plot {self.number} has no variable "
                           + ", ".join(missing[:3]))
        return self.values[:, [index[name] for name in names]]


def written_name(probe):
    """Name under which ngspice's write files a saved probe.

    A vector of type current is written as i(NAME), and the quantities of a
    device saved with @ are currents, so they gain the same wrapper.
    """
    probe = probe.lower()
    return f"i({probe})" if probe.startswith("@") else probe


# ---- reading ---------------------------------------------------------

def read(path):
    """Every plot of a binary raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file is missing") from None
    except OSError as error:
        raise RawError(f"{path}: raw file cannot be read ({error.strerror})") from None

    # The plots of one deck share their variable table, which is parsed once.
    plots, offset, tables = [], 0, {}
    while offset < len(data):
        plot, offset = _plot(path, data, offset, len(plots) + 1, tables)
        plots.append(plot)
    return plots


def _plot(path, data, offset, number, tables):
    where = f"{path}: plot {number} at byte {offset}"
    end = data.find(BINARY, offset)
    if end < 0:
        raise RawError(f"{where} has no Binary: line, so the file is truncated or garbled")
    middle = data.find(VARIABLES, offset, end)
    if middle < 0:
        raise RawError(f"{where} lacks the Variables: line")
    try:
        lines = data[offset:middle].decode("ascii").split("\n")
    except UnicodeDecodeError:
        raise RawError(f"{where} has a header that is not text") from None

    # header lines
    header = {}
    for line in lines:
        key, colon, value = line.partition(": ")
        if not colon or key not in KEYS or (key in header and key != "Option"):
            raise RawError(f"{where} has the header line '{line}'")
        header[key] = value
    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise RawError(f"{where} lacks {', '.join(missing)}")
    if header["Flags"] != "real":
        raise RawError(f"{where} has flags '{header['Flags']}', not real")
    count, points = _count(where, header, "No. Variables"), _count(where, header, "No. Points")

    # variable table
    table = data[middle + len(VARIABLES):end]
    if table not in tables:
        tables[table] = _names(where, table)
    names = tables[table]
    if len(names) != count:
        raise RawError(f"{where} lists {len(names)} variables, not the {count} of its header")

    # binary block
    start = end + len(BINARY)
    size  = count * points * DOUBLE.itemsize
    if start + size > len(data):
        raise RawError(f"{where} needs {size} bytes of values but the file holds "
                       f"{len(data) - start}, so it is truncated")
    values = np.frombuffer(data, dtype=DOUBLE, count=count * points, offset=start)
    return (Plot(number=number, name=header["Plotname"], names=names,
                 values=values.reshape(points, count)), start + size)


def _names(where, table):
    try:
        rows = table.decode("ascii").split("\n")
    except UnicodeDecodeError:
        raise RawError(f"{where} has a variable table that is not text") from None
    names = []
    for index, row in enumerate(rows):
        fields = row.split("\t")
        if len(fields) != 4 or fields[0] != "" or fields[1] != str(index) or not fields[2]:
            raise RawError(f"{where} has the variable line '{row.strip()}'")
        names.append(fields[2])
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise RawError(f"{where} names {', '.join(twice[:3])} twice")
    return tuple(names)


def _count(where, header, key):
    text = header[key]
    if not text.isdigit() or int(text) < 1:
        raise RawError(f"{where} has '{key}: {text}'")
    return int(text)
