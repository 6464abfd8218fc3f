import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, columns, scale, repeated=None):
        self.path = path
        self.columns = columns
        self.scale_name = scale
        self.repeated = repeated or {}

    @property
    def names(self):
        return list(self.columns) + list(self.repeated)

    @property
    def scale(self):
        values = self.columns[self.scale_name]
        if np.iscomplexobj(values):
            values = values.real
        return values

    def column(self, name):
        key = name.lower()
        if key in self.repeated:
            raise MeasureError(f"{self.path}: column {name} appears {self.repeated[key]} times")
        if key not in self.columns:
            raise MeasureError(f"{self.path}: no column named {name}")
        return self.columns[key]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is complex, a real vector was expected")
        return values

    def __len__(self):
        return len(self.columns[self.scale_name])


def read_table(path):
    """Read a table written by ngspice wrdata with wr_singlescale and wr_vecnames, or an ASCII rawfile."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if lines and lines[0].startswith("Title:"):
        return _read_raw(path, lines)

    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: file is empty")
    header_number, header = numbered[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}:{header_number}: no header line (is wr_vecnames set?)")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.array(rows)

    positions = {}
    for index, name in enumerate(header):
        positions.setdefault(name.lower(), []).append(index)
    columns = {}
    for name, indices in positions.items():
        if len(indices) == 1:
            columns[name] = data[:, indices[0]]
        elif len(indices) == 2:
            columns[name] = data[:, indices[0]] + 1j * data[:, indices[1]]
        else:
            raise MeasureError(f"{path}: column {name} appears {len(indices)} times")
    return Table(path, columns, header[0].lower())


def _read_raw(path, lines):
    """ASCII rawfile of one plot, as ngspice writes it with filetype=ascii."""
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise MeasureError(f"{path}: rawfile has no Variables section")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: rawfile header lacks the numbers of variables and points") from None
    if "complex" in header.get("flags", ""):
        raise MeasureError(f"{path}: complex rawfiles are not read")

    # names may hold spaces, so the variable lines are split at tabs only
    start = number + 1
    names = []
    for number in range(start, start + count):
        fields = lines[number].split("\t") if number < len(lines) else []
        if len(fields) < 3 or fields[1].strip() != str(len(names)):
            raise MeasureError(f"{path}:{number + 1}: variable {len(names)} expected")
        names.append(fields[2].strip().lower())
    values_line = start + count
    if values_line >= len(lines) or not lines[values_line].startswith("Values:"):
        raise MeasureError(f"{path}:{values_line + 1}: Values section expected")

    fields = [(number, field) for number, line in enumerate(lines[values_line + 1:], start=values_line + 2)
              for field in line.split()]
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path}: {len(fields)} fields in Values, {points} points of {count} variables need "
                           f"{points * (count + 1)}")
    data = np.empty((points, count))
    for point in range(points):
        row = fields[point * (count + 1):(point + 1) * (count + 1)]
        if row[0][1] != str(point):
            raise MeasureError(f"{path}:{row[0][0]}: point {point} expected")
        for index, (number, field) in enumerate(row[1:]):
            try:
                data[point, index] = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value is not finite")

    columns, repeated = {}, {}
    for index, name in enumerate(names):
        if name in columns or name in repeated:
            repeated[name] = repeated.get(name, 1) + 1
            columns.pop(name, None)
        else:
            columns[name] = data[:, index]
    if names[0] in repeated:
        raise MeasureError(f"{path}: scale {names[0]} appears more than once")
    return Table(path, columns, names[0], repeated)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_increasing(frequency, path):
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: scale is not strictly increasing")


def _check_covered(frequency, low, high, path):
    tolerance = 1e-9 * max(abs(frequency[0]), abs(frequency[-1]))
    if low < frequency[0] - tolerance or high > frequency[-1] + tolerance:
        raise MeasureError(
            f"{path}: {low:g} to {high:g} Hz is not covered by the sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")


def band_values(frequency, values, low, high, path):
    """Values inside [low, high], with both edges interpolated from the neighbouring points."""
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    check_increasing(frequency, path)
    _check_covered(frequency, low, high, path)
    inside = values[(frequency > low) & (frequency < high)]
    edges = np.interp([low, high], frequency, values)
    return np.concatenate([edges[:1], inside, edges[1:]])


def value_at(frequency, values, target, path):
    check_increasing(frequency, path)
    _check_covered(frequency, target, target, path)
    if np.iscomplexobj(values):
        return np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag)
    return float(np.interp(target, frequency, values))


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def report(results):
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    for name, value in results.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


def run(main):
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
