"""Figures of the pair bench: each channel's count against its own squarer output, and the pair's
supply current over the gate."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lazosc_measure as measure  # noqa: E402

COLUMNS = ["clk_a", "clk_b", "busy", "sclk", "sdo", "idd"]
COUNT_BITS = 24
CHANNEL_BITS = COUNT_BITS + 2
FRAME_BITS = 2 * CHANNEL_BITS


def split_frame(frame):
    """The two channel words of a 52-bit frame, channel a first: no_clock, overflow, count."""
    channels = {}
    for channel, shift in (("a", CHANNEL_BITS), ("b", 0)):
        word = (frame >> shift) & ((1 << CHANNEL_BITS) - 1)
        channels[channel] = {
            "no_clock": word >> (COUNT_BITS + 1),
            "overflow": (word >> COUNT_BITS) & 1,
            "count": word & ((1 << COUNT_BITS) - 1),
        }
    return channels


def pair_figures(data, vdd, gate):
    time = data["time"]
    half = 0.5 * vdd

    busy_rise = measure.crossings(time, data["busy"], half, "rise")
    busy_fall = measure.crossings(time, data["busy"], half, "fall")
    if busy_rise.size != 1 or busy_fall.size != 1 or busy_fall[0] <= busy_rise[0]:
        raise measure.MeasureError("busy does not mark exactly one gate")
    gate_start, gate_end = busy_rise[0], busy_fall[0]

    channels = split_frame(measure.serial_word(time, data["sdo"], data["sclk"], half, gate_end, FRAME_BITS))
    figures = {}
    for channel, word in channels.items():
        if word["no_clock"] or word["overflow"]:
            raise measure.MeasureError(f"the counter flagged no_clock or overflow on channel {channel}")
        f_osc = measure.frequency(time, data["clk_" + channel], half, gate_start, gate_end)
        figures[f"count_{channel}"] = word["count"]
        figures[f"f_{channel}_hz"] = f_osc
        figures[f"count_error_{channel}"] = word["count"] - 2.0 * f_osc * gate
    figures["idd_ua"] = measure.mean_value(time, data["idd"], gate_start, gate_end) * 1e6
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pair.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--gate", type=float, required=True, help="gate length in seconds")
    args = parser.parse_args()
    if not np.isfinite(args.vdd):
        print("error: no supply voltage given", file=sys.stderr)
        return 1
    try:
        figures = pair_figures(measure.read_wrdata(args.data, COLUMNS), args.vdd, args.gate)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
