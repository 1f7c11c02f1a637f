"""Reading ngspice wrdata files and taking crossings, settling times and peaks from them."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The waveform is missing, garbled, or never does what was measured."""


def read(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} names of its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = dict(zip(header, data.T))
    for name in names or ():
        if name.lower() not in columns:
            raise MeasureError(f"{path} has no column {name}")
    return columns


def crossings(time, value, level, edge="either", start=-math.inf, stop=math.inf):
    """Interpolated times at which value crosses level, rising, falling or either, within [start, stop]."""
    if edge not in ("rise", "fall", "either"):
        raise ValueError(f"edge is rise, fall or either, not {edge}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment <= stop:
            found.append(moment)
    return found


def first_crossing(time, value, level, edge, start=-math.inf, stop=math.inf, what="signal"):
    found = crossings(time, value, level, edge, start, stop)
    if not found:
        raise MeasureError(f"{what} never crosses {level:g} ({edge}) between {start:g} s and {stop:g} s")
    return found[0]


def at(time, value, moment):
    """The value at a moment, interpolated; the moment must lie inside the run."""
    time = np.asarray(time, float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(moment, time, value))


def settle_time(time, value, target, tolerance, start):
    """Time after start from which |value - target| stays within tolerance to the end; 0 if it already does.

    target may be a number or an array on the same time points (a reference that moves with the supply).
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    target = np.broadcast_to(np.asarray(target, float), value.shape)
    inside = time >= start
    if not inside.any():
        raise MeasureError(f"the run ends before {start:g} s")
    error = np.abs(value - target)[inside]
    moments = time[inside]
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == error.size - 1:
        raise MeasureError(f"the signal is still outside the tolerance at the end of the run ({moments[-1]:g} s)")
    return float(moments[outside[-1] + 1] - start)


def peak_ratio(time, numerator, denominator, where):
    """Highest numerator / denominator over the points where the mask holds."""
    where = np.asarray(where, bool)
    if not where.any():
        raise MeasureError("no point of the run lies in the window")
    return float(np.max(np.asarray(numerator, float)[where] / np.asarray(denominator, float)[where]))


def rising_edges(time, value, level, start, stop):
    """How many times value rises through level within (start, stop]."""
    return sum(1 for moment in crossings(time, value, level, "rise", start, stop) if moment > start)


def running_mean(time, value, window):
    """Mean of value over the window that ends at each time point (shorter at the start of the run)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    start = np.maximum(time - window, time[0])
    span = time - start
    mean = value.copy()
    inside = span > 0
    mean[inside] = (area[inside] - np.interp(start[inside], time, area)) / span[inside]
    return mean


def code_of(bits, supply):
    """The trim code from the five bit voltages (trim0 first), each read against half the supply."""
    if len(bits) != 5 or supply <= 0:
        raise MeasureError("a code needs five bits and a supply above 0 V")
    return sum(1 << bit for bit, level in enumerate(bits) if level > supply / 2)
