"""Waveform files written by ngspice's wrdata, and edge and level helpers."""
import math
import re

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, names, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict of arrays keyed by the requested names, plus the scale ("time", or "frequency"
    for a noise or AC plot).
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: no vector-name header starting with {scale}")
    if not rows:
        raise MeasurementError(f"{path}: no data")

    try:
        data = np.array([[float(item) for item in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed value: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")

    columns = {vector_name(name): data[:, index] for index, name in enumerate(header)}
    result = {scale: columns[scale]}
    for name in names:
        key = vector_name(name)
        if key not in columns:
            raise MeasurementError(f"{path}: vector {name} is missing")
        result[name] = columns[key]
    if np.any(np.diff(result[scale]) < 0):
        raise MeasurementError(f"{path}: {scale} is not monotonic")
    return result


def vector_name(name):
    """wrdata's header name in the form the benches use: v(x) is x, i(x) is x#branch."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    above = values > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, at):
    """Values at the given times; every time must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("sample time outside the record")
    return np.interp(at, time, values)


def logic_level(values, vdd, name="signal"):
    """Map voltages to 0 and 1; anything between 10% and 90% of vdd is an error."""
    values = np.atleast_1d(values)
    low = values < 0.1 * vdd
    high = values > 0.9 * vdd
    if not np.all(low | high):
        worst = values[~(low | high)][0]
        raise MeasurementError(f"{name} at {worst:.3f} V is neither 0 nor 1 (vdd {vdd} V)")
    return high.astype(int)


def window_average(time, values, start, stop):
    """Mean of a waveform over [start, stop], by trapezoidal integration."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("averaging window outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((sample(time, values, start), values[inside], sample(time, values, stop)))
    return float(np.trapezoid(v, t) / (stop - start))


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    return value


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
SPICE_VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)$")


def spice_value(text, name="value"):
    """A number with an optional SPICE scale suffix (10k, 100p, 2.2meg)."""
    match = SPICE_VALUE.match(text.strip().lower())
    if not match:
        raise MeasurementError(f"{name} = {text!r} is not a SPICE value")
    return float(match.group(1)) * SCALES[match.group(2)]
