"""Figures of the channel bench from the waveforms that its deck writes."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lazosc_measure as measure  # noqa: E402

COLUMNS = ["en", "xin", "xout", "clk", "busy", "sclk", "sdo", "idd", "rail_top", "rail_bottom"]
FRAME_BITS = 21
RESULT_BITS = 19


def detrended_envelope(time, value, period):
    """Half peak-to-peak in each period after the straight line through its ends is taken away,
    so that a bias that is still moving does not read as amplitude."""
    centres, amplitudes = [], []
    for start, t, v in measure.periods(time, value, period, 4):
        trend = v[0] + (v[-1] - v[0]) * (t - t[0]) / (t[-1] - t[0])
        residue = v - trend
        centres.append(start + 0.5 * period)
        amplitudes.append(0.5 * (residue.max() - residue.min()))
    return np.array(centres), np.array(amplitudes)


def channel_figures(data, vdd, gate):
    time = data["time"]
    half = 0.5 * vdd

    en_edges = measure.crossings(time, data["en"], half, "rise")
    if en_edges.size != 1:
        raise measure.MeasureError("en does not rise exactly once")
    enable = en_edges[0]

    busy_rise = measure.crossings(time, data["busy"], half, "rise")
    busy_fall = measure.crossings(time, data["busy"], half, "fall")
    if busy_rise.size != 1 or busy_fall.size != 1 or busy_fall[0] <= busy_rise[0]:
        raise measure.MeasureError("busy does not mark exactly one gate")
    gate_start, gate_end = busy_rise[0], busy_fall[0]

    f_osc = measure.frequency(time, data["clk"], half, gate_start, gate_end)

    period = 1.0 / f_osc
    centres, amplitude = detrended_envelope(*measure.window(time, data["xin"], enable, gate_start), period)
    final = measure.settled_level(centres, amplitude, gate_start, 10e-6, 0.01)
    startup = measure.rise_time_to_fraction(centres, amplitude, enable, final)

    frame = measure.serial_word(time, data["sdo"], data["sclk"], half, gate_end, FRAME_BITS)
    no_clock = frame >> (RESULT_BITS + 1)
    overflow = (frame >> RESULT_BITS) & 1
    count = frame & ((1 << RESULT_BITS) - 1)

    idd = measure.mean_value(time, data["idd"], gate_start - 10e-6, gate_start)

    t, xout = measure.window(time, data["xout"], gate_start - 10e-6, gate_start)
    top = measure.window(time, data["rail_top"], gate_start - 10e-6, gate_start)[1]
    bottom = measure.window(time, data["rail_bottom"], gate_start - 10e-6, gate_start)[1]
    margin = float(min(np.min(top - xout), np.min(xout - bottom)))

    return {
        "startup_us": startup * 1e6,
        "count": count,
        "no_clock": no_clock,
        "overflow": overflow,
        "count_error": count - 2.0 * f_osc * gate,
        "idd_ua": idd * 1e6,
        "f_osc_hz": f_osc,
        "amplitude_v": final,
        "swing_margin_v": margin,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "channel.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--gate", type=float, required=True, help="gate length in seconds")
    args = parser.parse_args()
    if not np.isfinite(args.vdd):
        print("error: no supply voltage given", file=sys.stderr)
        return 1
    try:
        figures = channel_figures(measure.read_wrdata(args.data, COLUMNS), args.vdd, args.gate)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if figures["no_clock"] or figures["overflow"]:
        print("error: the counter flagged no_clock or overflow", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
