# ----------------------------------------------------------------------------
# rawfile.py  Reader for ngspice raw files
# ----------------------------------------------------------------------------

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return the plots of an ngspice raw file as a list of {name: array}."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    for key in ("no. variables", "no. points", "flags"):
        if key not in header:
            raise RawError(f"{path}: header lacks '{key}'")
    count = int(header["no. variables"])
    points = int(header["no. points"])
    complex_values = "complex" in header["flags"].lower()
    width = 2 if complex_values else 1
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")

    if not binary:
        raise RawError(f"{path}: ASCII raw files are not read; set filetype=binary")
    size = points * count * width * 8
    block = data[position:position + size]
    if len(block) != size:
        raise RawError(f"{path}: {len(block)} bytes of data, {size} expected")
    values = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
    position += size

    plot = {}
    for index, name in enumerate(names):
        if complex_values:
            plot[name] = values[:, 2 * index] + 1j * values[:, 2 * index + 1]
        else:
            plot[name] = values[:, index].copy()
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
        position += 1
    return plot, position
