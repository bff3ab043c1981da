"""Lock range of the pair from the two runs of the crosstalk deck.

Adler's relation is used in its series form: an oscillator is pulled into lock when its detuning is
under 1 / 2Q times the voltage injected in series with its motional arm over its own loss voltage
Rm Im. Each run gives the open-circuit voltage across the quiet channel's pins at the oscillating
channel's frequency and the oscillating channel's motional current, so each direction's injection is
compared with the loss voltage of the channel that receives it, and the two directions are added.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lazosc_measure as measure  # noqa: E402

COLUMNS = ["xin_a", "xout_a", "xin_b", "xout_b", "m1_a", "m1_b"]
RM = 500.0
Q = 200.0


def tone(time, value, frequency, start, stop):
    """Peak amplitude of value at frequency over the whole periods between start and stop, after the
    straight-line trend is taken away and a Hann window is applied, so that a bias still drifting
    does not leak into the bin."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 8:
        raise measure.MeasureError("fewer than eight periods in the window")
    t, v = measure.window(time, value, stop - cycles / frequency, stop)
    v = v - np.polyval(np.polyfit(t - t[0], v, 1), t - t[0])
    weight = 0.5 - 0.5 * np.cos(2 * math.pi * (t - t[0]) / (t[-1] - t[0]))
    phasor = np.trapezoid(weight * v * np.exp(-2j * math.pi * frequency * t), t)
    return 2.0 * abs(phasor) / np.trapezoid(weight, t)


def rising_frequency(time, value, start, stop, hysteresis=0.1):
    """Frequency of the rising crossings of the window's mean, each counted only after value has
    fallen a tenth of its peak-to-peak below the mean. The bond wires ring with the rail bypass near
    500 MHz, and that ringing would cross the mean several times at each edge."""
    t, v = measure.window(time, value, start, stop)
    level = measure.mean_value(t, v, start, stop)
    low = level - hysteresis * (v.max() - v.min())
    edges = []
    armed = False
    for index in range(1, v.size):
        if v[index] < low:
            armed = True
        elif armed and v[index - 1] < level <= v[index]:
            fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
            edges.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
            armed = False
    if len(edges) < 3:
        raise measure.MeasureError("fewer than three rising crossings in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def direction(data, active, quiet, start, stop):
    """Frequency and motional current of the active channel, and the voltage across the quiet one."""
    time = data["time"]
    f_active = rising_frequency(time, data["xin_" + active], start, stop)
    motional = (data["xin_" + active] - data["m1_" + active]) / RM
    current = tone(time, motional, f_active, start, stop)
    if not current > 0:
        raise measure.MeasureError(f"channel {active} does not oscillate")
    across = tone(time, data["xin_" + quiet] - data["xout_" + quiet], f_active, start, stop)
    return f_active, current, across


def crosstalk_figures(first, second, start, stop):
    f_a, current_a, into_b = direction(first, "a", "b", start, stop)
    f_b, current_b, into_a = direction(second, "b", "a", start, stop)
    lock = (into_b / (RM * current_b) + into_a / (RM * current_a)) / (2 * Q)
    return {
        "f_a_hz": f_a,
        "f_b_hz": f_b,
        "im_a_ua": current_a * 1e6,
        "im_b_ua": current_b * 1e6,
        "v_into_b_uv": into_b * 1e6,
        "v_into_a_uv": into_a * 1e6,
        "lock_ppm": lock * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", default=os.path.join(folder, "crosstalk_1.dat"), help="channel a oscillating")
    parser.add_argument("--second", default=os.path.join(folder, "crosstalk_2.dat"), help="channel b oscillating")
    parser.add_argument("--window", required=True, help="start,stop in seconds")
    args = parser.parse_args()
    try:
        start, stop = (float(field) for field in args.window.split(","))
        if not stop > start:
            raise ValueError
    except ValueError:
        print("error: the window is start,stop with stop after start", file=sys.stderr)
        return 1
    try:
        figures = crosstalk_figures(measure.read_wrdata(args.first, COLUMNS),
                                    measure.read_wrdata(args.second, COLUMNS), start, stop)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
