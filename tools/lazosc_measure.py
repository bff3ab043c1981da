"""Waveform measurements for the lazosc transient benches."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale: time, then one column a vector."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    columns = len(names) + 1
    try:
        values = np.array(text.split(), dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if values.size == 0 or values.size % columns:
        raise MeasureError(f"{path} does not hold {columns} columns")
    table = values.reshape(-1, columns)
    if table.shape[0] < 2 or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} has no increasing time column")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, index + 1]
    return data


def window(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start} and {stop}")
    return time[keep], value[keep]


def crossings(time, value, level, edge):
    """Times at which value crosses level, by linear interpolation; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start, stop):
    """Mean frequency of the rising crossings between start and stop."""
    t, v = window(time, value, start, stop)
    edges = crossings(t, v, level, "rise")
    if edges.size < 3:
        raise MeasureError("fewer than three rising edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start, stop):
    """High time over period in percent, over the whole cycles between start and stop."""
    t, v = window(time, value, start, stop)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 3:
        raise MeasureError("fewer than three rising edges in the window")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < last)]
        if fall.size != 1:
            raise MeasureError("the signal does not fall once in every cycle")
        high += fall[0] - first
    return 100.0 * high / (rises[-1] - rises[0])


def periods(time, value, period, minimum):
    """Each whole period from the first sample: its start time and its samples."""
    count = int((time[-1] - time[0]) // period)
    for k in range(count):
        start = time[0] + k * period
        keep = (time >= start) & (time < start + period)
        if np.count_nonzero(keep) < minimum:
            raise MeasureError(f"fewer than {minimum} samples in a period")
        yield start, time[keep], value[keep]


def peak_envelope(time, value, period):
    """Half the peak-to-peak value in each whole period from the first sample on."""
    count = int((time[-1] - time[0]) // period)
    if count < 1:
        raise MeasureError("shorter than one period")
    centres, amplitudes = [], []
    for k in range(count):
        start = time[0] + k * period
        keep = (time >= start) & (time < start + period)
        if not np.any(keep):
            raise MeasureError("a period holds no sample")
        centres.append(start + 0.5 * period)
        amplitudes.append(0.5 * (value[keep].max() - value[keep].min()))
    return np.array(centres), np.array(amplitudes)


def rise_time_to_fraction(time, amplitude, start, final, fraction=0.9):
    """Time after start at which amplitude first reaches fraction of final."""
    if not final > 0:
        raise MeasureError("the final amplitude is not positive")
    reached = np.nonzero((time >= start) & (amplitude >= fraction * final))[0]
    if reached.size == 0:
        raise MeasureError("the amplitude never reaches the fraction")
    return time[reached[0]] - start


def settled_level(time, amplitude, stop, span, tolerance):
    """Mean amplitude over the span before stop, provided that it moved by at most tolerance
    (a fraction) from the span before that."""
    last = amplitude[(time >= stop - span) & (time < stop)]
    earlier = amplitude[(time >= stop - 2 * span) & (time < stop - span)]
    if last.size == 0 or earlier.size == 0:
        raise MeasureError("no amplitude in the two spans before the stop")
    level = float(np.mean(last))
    if not level > 0:
        raise MeasureError("the amplitude is not positive")
    change = abs(level - float(np.mean(earlier))) / level
    if change > tolerance:
        raise MeasureError(f"the amplitude still moves by {100 * change:.2f}% between the last two spans")
    return level


def sample_at(time, value, instants):
    return np.interp(instants, time, value)


def serial_word(time, sdo, sclk, level, start, bits):
    """Bits of sdo taken at the rising edges of sclk after start, first bit first."""
    edges = crossings(time, sclk, level, "rise")
    edges = edges[edges > start]
    if edges.size < bits:
        raise MeasureError(f"only {edges.size} sclk edges, {bits} needed")
    levels = sample_at(time, sdo, edges[:bits])
    word = 0
    for sample in levels:
        word = (word << 1) | int(sample > level)
    return word


def mean_value(time, value, start, stop):
    """Time average by the trapezoidal rule."""
    t, v = window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def ppm(value, reference):
    if reference == 0 or not math.isfinite(reference):
        raise MeasureError("no reference for a ppm figure")
    return 1e6 * (value - reference) / reference
