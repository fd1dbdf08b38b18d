"""ngspice raw files"""

from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """A raw file that is truncated, garbled or not a raw file at all."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"plot '{self.name}' has no vector '{name}'") from None


def _header(data, position, source):
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{source}: header ends without data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, names, key, position
        if key == "variables":
            count = _count(fields, "no. variables", source)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{source}: variable list is cut short")
                parts = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawFileError(f"{source}: bad variable line {parts}")
                names.append(parts[1].lower())
            continue
        if not key and not value:
            continue
        if not value and key not in ("title",):
            raise RawFileError(f"{source}: unexpected header line '{line[:60]}'")
        fields[key] = value.strip()


def _count(fields, key, source):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{source}: header has no valid '{key}'") from None


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        fields, names, kind, position = _header(data, position, path)
        variables = _count(fields, "no. variables", path)
        points = _count(fields, "no. points", path)
        if len(names) != variables:
            raise RawFileError(f"{path}: {len(names)} variables listed, {variables} declared")
        is_complex = "complex" in fields.get("flags", "").lower()
        width = 2 if is_complex else 1

        # Unpack the values
        if kind == "binary":
            size = points * variables * width * 8
            block = data[position:position + size]
            if len(block) != size:
                raise RawFileError(
                    f"{path}: truncated, {len(block)} of {size} data bytes in plot '{fields.get('plotname')}'")
            values = np.frombuffer(block, dtype="<f8").reshape(points, variables * width)
            position += size
        else:
            values, position = _ascii_values(data, position, points, variables, is_complex, path)

        plot = Plot(fields.get("title", ""), fields.get("plotname", ""), is_complex)
        for index, name in enumerate(names):
            if is_complex:
                column = values[:, 2 * index] + 1j * values[:, 2 * index + 1]
            else:
                column = values[:, index].copy()
            plot.vectors[name] = column
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: plot '{plot.name}' holds values that are not finite")
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def _ascii_values(data, position, points, variables, is_complex, source):
    width = 2 if is_complex else 1
    values = np.empty((points, variables * width))
    text = data[position:].decode("ascii", "replace").splitlines(keepends=True)
    line_index = 0
    consumed = 0
    for point in range(points):
        for variable in range(variables):
            while line_index < len(text) and not text[line_index].strip():
                consumed += len(text[line_index])
                line_index += 1
            if line_index >= len(text):
                raise RawFileError(f"{source}: truncated at point {point} of {points}")
            parts = text[line_index].split()
            consumed += len(text[line_index])
            line_index += 1
            token = parts[-1] if variable else (parts[1] if len(parts) > 1 else "")
            if variable == 0 and (len(parts) != 2 or int(parts[0]) != point):
                raise RawFileError(f"{source}: garbled point index near point {point}")
            try:
                if is_complex:
                    real, _, imag = token.partition(",")
                    values[point, 2 * variable] = float(real)
                    values[point, 2 * variable + 1] = float(imag)
                else:
                    values[point, variable] = float(token)
            except ValueError:
                raise RawFileError(f"{source}: garbled value '{token}' at point {point}") from None
    return values, position + consumed


def find_plot(plots, prefix):
    """Return the first plot whose ngspice name starts with prefix (tran, ac, noise1, noise2)."""
    for plot in plots:
        if plot.name.lower().startswith(prefix.lower()) or plot.title.lower().startswith(prefix.lower()):
            return plot
    raise RawFileError(f"no plot named like '{prefix}' among {[plot.name for plot in plots]}")
