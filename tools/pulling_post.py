"""Supply pulling of the oscillation frequency from the waveform that the pulling deck writes."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lazosc_measure as measure  # noqa: E402


def window_frequency(time, value, start, stop):
    """Frequency of the rising crossings of the window's own mean, so that a bias that moves
    with the supply does not bias the reading."""
    t, v = measure.window(time, value, start, stop)
    return measure.frequency(t, v, measure.mean_value(t, v, start, stop), start, stop)


def pull_ppm(data, before, after):
    f_low = window_frequency(data["time"], data["xin"], *before)
    f_high = window_frequency(data["time"], data["xin"], *after)
    return f_low, f_high, abs(measure.ppm(f_high, f_low))


def pair(text):
    start, stop = (float(field) for field in text.split(","))
    if not stop > start:
        raise argparse.ArgumentTypeError("a window ends after it starts")
    return start, stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pulling.dat"))
    parser.add_argument("--before", type=pair, required=True, help="start,stop in seconds at 1.7 V")
    parser.add_argument("--after", type=pair, required=True, help="start,stop in seconds at 1.9 V")
    args = parser.parse_args()
    try:
        f_low, f_high, pulled = pull_ppm(measure.read_wrdata(args.data, ["xin"]), args.before, args.after)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"f_low_hz = {f_low:.9g}")
    print(f"f_high_hz = {f_high:.9g}")
    print(f"pull_ppm = {pulled:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
