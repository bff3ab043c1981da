"""Supply pulling of the oscillation frequency from the waveforms that the pulling deck writes."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lazosc_measure as measure  # noqa: E402
from channel_post import detrended_envelope  # noqa: E402
from model_params import two_edge_frequency  # noqa: E402

ENVELOPE_TOLERANCE = 0.01
DRIFT_TOLERANCE_PPM = 3.0


def window_frequency(time, value, start, stop):
    """Frequency of the rising crossings of the window's own mean, so that a bias that moves
    with the supply does not bias the reading."""
    t, v = measure.window(time, value, start, stop)
    return measure.frequency(t, v, measure.mean_value(t, v, start, stop), start, stop)


def pull_ppm(data, before, after):
    f_low = window_frequency(data["time"], data["xin"], *before)
    f_high = window_frequency(data["time"], data["xin"], *after)
    return f_low, f_high, abs(measure.ppm(f_high, f_low))


def settled_frequency(data, start, stop, period):
    """Mean of the rising and falling crossing frequencies over the window, provided that the
    envelope moves by ENVELOPE_TOLERANCE or less of its mean there and the two halves of the window
    agree within DRIFT_TOLERANCE_PPM. The mean of xin still moves by millivolts over the window,
    which the rising crossings alone would read as a frequency."""
    time, xin = measure.window(data["time"], data["xin"], start, stop)
    _, envelope = detrended_envelope(time, xin, period)
    if envelope.size < 4:
        raise measure.MeasureError("fewer than four periods in the window")
    level = envelope.mean()
    spread = (envelope.max() - envelope.min()) / level
    if spread > ENVELOPE_TOLERANCE:
        raise measure.MeasureError(f"the envelope moves by {100 * spread:.2f}% in the window")

    def frequency(first, last):
        return two_edge_frequency(time, xin, measure.mean_value(time, xin, first, last), first, last)

    middle = 0.5 * (start + stop)
    drift = measure.ppm(frequency(middle, stop), frequency(start, middle))
    if abs(drift) > DRIFT_TOLERANCE_PPM:
        raise measure.MeasureError(f"the frequency drifts by {drift:.2f} ppm across the window")
    return frequency(start, stop)


def pair(text):
    start, stop = (float(field) for field in text.split(","))
    if not stop > start:
        raise argparse.ArgumentTypeError("a window ends after it starts")
    return start, stop


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("--low", default=os.path.join(folder, "pulling_0.dat"), help="waveform at 1.7 V")
    parser.add_argument("--high", default=os.path.join(folder, "pulling_1.dat"), help="waveform at 1.9 V")
    parser.add_argument("--window", type=pair, required=True, help="start,stop in seconds, in each run")
    args = parser.parse_args()
    try:
        low = measure.read_wrdata(args.low, ["xin"])
        high = measure.read_wrdata(args.high, ["xin"])
        # the period only sets the envelope's bins, so a rough frequency serves
        period = 1.0 / window_frequency(low["time"], low["xin"], *args.window)
        f_low = settled_frequency(low, *args.window, period)
        f_high = settled_frequency(high, *args.window, period)
        pulled = abs(measure.ppm(f_high, f_low))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"f_low_hz = {f_low:.9g}")
    print(f"f_high_hz = {f_high:.9g}")
    print(f"pull_ppm = {pulled:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
