"""ngspice output readers"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """Raised when a measurement cannot be made from its input."""


class WrData:
    """Columns of one wrdata file, looked up by vector name.

    Names are matched without regard to case, as ngspice does.
    """

    def __init__(self, path, scale_name, scale, vectors):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self._vectors = vectors

    @property
    def names(self):
        return list(self._vectors)

    def __contains__(self, name):
        return name.lower() in self._vectors

    def vector(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            raise MeasurementError(
                f"{self.path}: no vector {name!r} (file has "
                f"{', '.join(self._vectors) or 'no vectors'})") from None


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    A name given once is a real vector. A name given twice in a row is a
    complex vector stored as real and imaginary columns.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line
             in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")
    header_line, header = lines[0]
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")

    # group header columns into vectors
    scale_name = header[0].lower()
    groups, scale_copies = [], []
    for column, name in enumerate(header[1:], start=1):
        name = name.lower()
        # 'wrdata FILE all' writes the scale once more as a vector
        if name == scale_name and not scale_copies and column == 1:
            scale_copies.append(column)
            continue
        if groups and groups[-1][0] == name and len(groups[-1][1]) == 1:
            groups[-1][1].append(column)
            continue
        if name == scale_name or any(name == group[0] for group in groups):
            raise MeasurementError(
                f"{path}:{header_line}: vector {name!r} appears twice in the "
                "header (was wr_singlescale set?)")
        groups.append((name, [column]))
    if not groups:
        raise MeasurementError(f"{path}:{header_line}: header names no vectors")

    # parse rows
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: row has {len(fields)} columns, header has "
                f"{len(header)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"{path}:{number}: non-numeric entry {field!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: entry {field!r} is not finite")
            table[index, column] = value

    # check the scale
    scale = table[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path}:{rows[bad][0]}: {scale_name} does not increase "
            f"({scale[bad - 1]:g} then {scale[bad]:g})")

    for column in scale_copies:
        if not np.array_equal(table[:, column], scale):
            raise MeasurementError(f"{path}:{header_line}: a second {scale_name!r} column differs from the scale")

    vectors = {}
    for name, columns in groups:
        if len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            vectors[name] = table[:, columns[0]].copy()
    return WrData(path, scale_name, scale, vectors)


def read_operating_point(path):
    """Node voltages and branch currents of an operating point that 'write' saved as an ascii raw file.

    Voltages come back under their node names (xdut.xcore.d1), currents as i(NAME).
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    if "Variables:" not in lines or "Values:" not in lines:
        raise MeasurementError(f"{path}: no Variables and Values sections, not an ascii raw file")

    # header
    start, values_at = lines.index("Variables:"), lines.index("Values:")
    header = dict(line.partition(":")[::2] for line in lines[:start])
    header = {key.strip(): value.strip() for key, value in header.items()}
    if header.get("Plotname") != "Operating Point":
        raise MeasurementError(f"{path}: plot is {header.get('Plotname')!r}, not an operating point")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header gives no count of variables and points") from None
    if points != 1:
        raise MeasurementError(f"{path}: {points} points, an operating point has one")

    # names, then one value each after the point's index
    names = []
    for number, line in enumerate(lines[start + 1:values_at], start=start + 2):
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise MeasurementError(f"{path}:{number}: variable line {line!r} is not 'INDEX NAME TYPE'")
        names.append(fields[1].lower())
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(names) != count or len(tokens) != count + 1 or tokens[0] != "0":
        raise MeasurementError(
            f"{path}: header counts {count} variables, the file names {len(names)} and holds "
            f"{max(len(tokens) - 1, 0)} values")
    result = {}
    for name, token in zip(names, tokens[1:]):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        result[key] = finite_number(token, path, f"value of {name}")
    return result


def finite_number(text, where, what="value"):
    """A number read from text, refused when it is not one or not finite."""
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {what} {text!r} is not finite")
    return value


def check_waveform(t, v, name="waveform", least=3):
    """Return t and v as real arrays after checking a transient record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise MeasurementError(f"{name} must be real")
    v = v.astype(float)
    if t.ndim != 1 or t.shape != v.shape or t.size < least:
        raise MeasurementError(f"{name} needs matching time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{name} contains values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError(f"{name} time does not increase")
    return t, v


def check_sweep(freq, values, name="values"):
    """Return freq and values as arrays after checking that they match."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasurementError("frequency sweep needs at least two points")
    if values.shape[:1] != freq.shape:
        raise MeasurementError(
            f"{name} has {values.shape[:1]} points, sweep has {freq.size}")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency sweep must be finite and increasing")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} contains values that are not finite")
    return freq, values


def band_values(freq, values, f_lo, f_hi):
    """Values over f_lo..f_hi inclusive, with the edges interpolated.

    Sweep points inside the band are kept and the band edges are added by
    linear interpolation, so an edge between two sweep points still counts.
    """
    check_band(freq, f_lo, f_hi)
    inside = (freq > f_lo) & (freq < f_hi)
    edges = [interpolate_at(freq, values, f_lo), interpolate_at(freq, values, f_hi)]
    return np.concatenate([values[inside], edges])


def check_band(freq, f_lo, f_hi):
    # Allow rounding in the printed sweep end points (1 ppm).
    slack = 1e-6
    if f_lo >= f_hi:
        raise MeasurementError(f"band {f_lo:g}..{f_hi:g} Hz is empty")
    if freq[0] > f_lo * (1 + slack) or freq[-1] < f_hi * (1 - slack):
        raise MeasurementError(
            f"sweep {freq[0]:g}..{freq[-1]:g} Hz does not cover the band "
            f"{f_lo:g}..{f_hi:g} Hz")


def interpolate_at(freq, values, f):
    """Linear interpolation of values at f, which must lie in the sweep."""
    slack = 1e-6
    if f < freq[0] * (1 - slack) or f > freq[-1] * (1 + slack):
        raise MeasurementError(
            f"{f:g} Hz is outside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    return float(np.interp(f, freq, values))
