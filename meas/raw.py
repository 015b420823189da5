"""ngspice raw file reader"""

import numpy as np


class RawError(ValueError):
    pass


class Raw:
    """One plot of a raw file: names in file order, data as a dict of arrays."""

    def __init__(self, title, plotname, names, data):
        self.title = title
        self.plotname = plotname
        self.names = names
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"{name}: not in the raw file")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    @property
    def time(self):
        return self["time"]


def _header(blob, start):
    fields = {}
    names = []
    position = start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("raw header ends early")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0].lower(), position
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "0"))
            if count <= 0:
                raise RawError("raw header has no variable count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError("raw variable list ends early")
                parts = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawError(f"garbled variable line: {' '.join(parts)}")
                names.append(parts[1].lower())
            continue
        if ":" not in line:
            raise RawError(f"unparsed header line: {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()


def read(path):
    """Read every plot of an ngspice raw file (binary or ASCII)."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawError(f"{path}: empty raw file")
    plots = []
    position = 0
    while position < len(blob):
        if not blob.startswith(b"Title:", position):
            raise RawError(f"{path}: no 'Title:' at byte {position}")
        fields, names, kind, position = _header(blob, position)
        count = int(fields.get("no. points", "-1"))
        if count < 0 or len(names) != int(fields["no. variables"]):
            raise RawError(f"{path}: garbled header")
        complex_data = "complex" in fields.get("flags", "")
        width = len(names)
        if kind == "binary":
            dtype = np.complex128 if complex_data else np.float64
            size = np.dtype(dtype).itemsize * width * count
            if position + size > len(blob):
                raise RawError(f"{path}: data ends after {len(blob) - position} of {size} bytes")
            table = np.frombuffer(blob, dtype=dtype, count=width * count, offset=position)
            table = table.reshape(count, width)
            position += size
        else:
            tokens = blob[position:].decode("latin-1").split()
            needed = (width + 1) * count
            if len(tokens) < needed:
                raise RawError(f"{path}: ASCII data has {len(tokens)} of {needed} fields")
            table = np.empty((count, width), dtype=np.complex128 if complex_data else np.float64)
            for row in range(count):
                base = row * (width + 1)
                if int(tokens[base]) != row:
                    raise RawError(f"{path}: point {row} is numbered {tokens[base]}")
                for column in range(width):
                    text = tokens[base + 1 + column]
                    if complex_data:
                        real, imag = text.split(",")
                        table[row, column] = complex(float(real), float(imag))
                    else:
                        table[row, column] = float(text)
            position = len(blob)
        data = {name: (table[:, i].real.copy() if name == "time" or name == "frequency" else table[:, i].copy())
                for i, name in enumerate(names)}
        if not complex_data:
            data = {name: np.asarray(values, dtype=np.float64) for name, values in data.items()}
        plots.append(Raw(fields.get("title", ""), fields.get("plotname", ""), names, data))
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def read_tran(path):
    """The transient plot of a raw file, with a strictly increasing time axis."""
    for plot in read(path):
        if "transient" in plot.plotname.lower():
            time = plot.time
            if len(time) < 2 or np.any(np.diff(time) < 0):
                raise RawError(f"{path}: time axis not increasing")
            return plot
    raise RawError(f"{path}: no transient plot")
