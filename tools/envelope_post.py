"""Figures of the regulated envelope from the waveforms that the amp_envelope deck writes."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lazosc_measure as measure  # noqa: E402

COLUMNS = ["xin", "xout", "rail_top", "rail_bottom", "ok"]


def fundamental_envelope(time, value, frequency):
    """Amplitude of the fundamental in each period, fitted with an offset and a slope, so that
    neither the sampling grid nor a bias that is still moving reads as ripple."""
    period = 1.0 / frequency
    centres, amplitudes = [], []
    for start, t, v in measure.periods(time, value, period, 8):
        phase = 2 * np.pi * frequency * t
        basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(t), t - t.mean()])
        coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
        centres.append(start + 0.5 * period)
        amplitudes.append(float(np.hypot(coefficients[0], coefficients[1])))
    return np.array(centres), np.array(amplitudes)


def envelope_figures(data, vdd, frequency, settled_span, ripple_span):
    time = data["time"]
    if time[-1] - time[0] < settled_span + ripple_span:
        raise measure.MeasureError("the run is shorter than the settled and ripple spans")
    centres, amplitude = fundamental_envelope(time, data["xin"], frequency)
    end = time[-1]

    settled = amplitude[centres >= end - settled_span]
    last = amplitude[centres >= end - ripple_span]
    if settled.size < 4 or last.size < 4:
        raise measure.MeasureError("fewer than four periods in the settled span")
    final = float(np.mean(settled))
    if final <= 0:
        raise measure.MeasureError("no oscillation at the end of the run")

    t, xin = measure.window(time, data["xin"], end - settled_span, end)
    top = measure.window(time, data["rail_top"], end - settled_span, end)[1]
    bottom = measure.window(time, data["rail_bottom"], end - settled_span, end)[1]
    xout = measure.window(time, data["xout"], end - settled_span, end)[1]
    ok = measure.window(time, data["ok"], end - settled_span, end)[1]

    return {
        "amplitude_v": final,
        "overshoot_pct": 100.0 * (float(np.max(amplitude)) / final - 1.0),
        "ripple_pct": 100.0 * float(np.max(last) - np.min(last)) / final,
        "xin_dc_v": float(np.mean(xin)),
        "xin_margin_v": float(min(vdd - np.max(xin), np.min(xin))),
        "swing_margin_v": float(min(np.min(top - xout), np.min(xout - bottom))),
        "ok_high": float(np.min(ok) > 0.5 * vdd),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "envelope.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--frequency", type=float, default=3.72e6, help="oscillation frequency for the envelope periods")
    parser.add_argument("--settled", type=float, default=10e-6, help="span at the end that gives the settled amplitude")
    parser.add_argument("--ripple", type=float, default=20e-6, help="span at the end over which the ripple is taken")
    args = parser.parse_args()
    if not np.isfinite(args.vdd):
        print("error: no supply voltage given", file=sys.stderr)
        return 1
    try:
        figures = envelope_figures(measure.read_wrdata(args.data, COLUMNS), args.vdd, args.frequency,
                                   args.settled, args.ripple)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
