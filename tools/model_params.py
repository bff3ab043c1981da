"""Block-run measurements that set the real-number model's parameters."""

import math
import re

import numpy as np

from lazosc_measure import MeasureError, crossings, window

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text, names):
    """Values that ngspice printed as 'name = number'; every name must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"'{name} = number' printed {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def network_admittances(z11, z12, z21, z22, omega):
    """Pi model of the amplifier network from its open-circuit impedances at one frequency:
    xin to ground (ya), xout to ground (yb), xin to xout (yf), transconductance (gm)."""
    z = np.array([[z11, z12], [z21, z22]], dtype=complex)
    if not np.all(np.isfinite(z)) or abs(np.linalg.det(z)) == 0:
        raise MeasureError("the impedance matrix is singular or not finite")
    y = np.linalg.inv(z)
    yf = -y[0, 1]
    return {
        "ya": y[0, 0] - yf,
        "yb": y[1, 1] - yf,
        "yf": yf,
        "gm": y[1, 0] + yf,
        "omega": omega,
    }


def port_impedance(ya, yb, yf, gm):
    """Impedance between xin and xout, seen by the motional arm."""
    total = ya + yb + gm
    return total / (ya * yb + yf * total)


def phasor(time, value, frequency):
    """Fundamental of a waveform as a phasor against sin(2 pi f t), after a straight trend is taken out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 8 or time.size != value.size:
        raise MeasureError("too few samples for a phasor")
    cycles = (time[-1] - time[0]) * frequency
    if cycles < 4:
        raise MeasureError("fewer than four cycles for a phasor")
    phase = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), time - time[0], np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(solution[2], solution[3])


def large_signal(current, v_in, v_out, yb, yf):
    """Admittance of the xin node and transconductance at one drive: current into xin and out of
    xout, with the xout node and the xin to xout branch taken from the small-signal network."""
    if v_in == 0:
        raise MeasureError("no swing at xin")
    ya = (current - yf * (v_in - v_out)) / v_in
    gm = (-current - yb * v_out - yf * (v_out - v_in)) / v_in
    return ya, gm


def trip_level(duty, amplitude):
    """Level above the mean of a sine of this amplitude at which a comparator gives this duty."""
    if not 0 < duty < 1:
        raise MeasureError("duty cycle outside 0 to 1")
    return amplitude * math.cos(math.pi * duty)


def settled_from(time, amplitude, tolerance, tail):
    """First instant after which the envelope stays within tolerance of its mean over the last
    tail seconds."""
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    last = time >= time[-1] - tail
    if last.sum() < 3:
        raise MeasureError("too few envelope points at the end")
    final = amplitude[last].mean()
    outside = np.flatnonzero(np.abs(amplitude - final) > tolerance * final)
    if outside.size == 0:
        return time[0], final
    if outside[-1] + 1 >= time.size:
        raise MeasureError("the envelope is not within tolerance at its end")
    return time[outside[-1] + 1], final


def two_edge_frequency(time, value, level, start, stop):
    """Mean of the frequencies of the rising and of the falling crossings between start and stop.
    A trip level or a bias that drifts moves the two kinds of crossing in opposite directions, so
    their mean follows the oscillation alone."""
    t, v = window(np.asarray(time, dtype=float), np.asarray(value, dtype=float), start, stop)
    frequencies = []
    for edge in ("rise", "fall"):
        edges = crossings(t, v, level, edge)
        if edges.size < 3:
            raise MeasureError(f"fewer than three {edge} crossings in the window")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    return 0.5 * (frequencies[0] + frequencies[1])
