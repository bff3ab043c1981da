"""Supply pull of each channel of the pair, and of their difference, from the pair pulling deck."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lazosc_measure as measure  # noqa: E402
from model_params import two_edge_frequency  # noqa: E402
from pulling_post import pair  # noqa: E402

COLUMNS = ["xin_a", "xin_b"]


def window_frequency(time, value, start, stop):
    """Frequency of the crossings of the window's own mean, rising and falling. The bias of xin is
    still moving for tens of microseconds after the start and after the step, and a moving bias shifts
    the rising crossings one way and the falling ones the other, so only their mean follows the
    oscillation."""
    t, v = measure.window(time, value, start, stop)
    return two_edge_frequency(t, v, measure.mean_value(t, v, start, stop), start, stop)


def pair_pulls(data, before, after):
    figures = {}
    for channel in ("a", "b"):
        low = window_frequency(data["time"], data["xin_" + channel], *before)
        high = window_frequency(data["time"], data["xin_" + channel], *after)
        figures[f"f_{channel}_low_hz"] = low
        figures[f"f_{channel}_high_hz"] = high
        figures[f"pull_{channel}_ppm"] = measure.ppm(high, low)
    # the host reads the difference of the two frequencies, so its pull is taken against channel a
    difference_low = figures["f_a_low_hz"] - figures["f_b_low_hz"]
    difference_high = figures["f_a_high_hz"] - figures["f_b_high_hz"]
    figures["diff_pull_ppm"] = abs(1e6 * (difference_high - difference_low) / figures["f_a_low_hz"])
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pair_pulling.dat"))
    parser.add_argument("--before", type=pair, required=True, help="start,stop in seconds at 1.7 V")
    parser.add_argument("--after", type=pair, required=True, help="start,stop in seconds at 1.9 V")
    args = parser.parse_args()
    try:
        figures = pair_pulls(measure.read_wrdata(args.data, COLUMNS), args.before, args.after)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
