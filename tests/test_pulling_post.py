import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pulling_post  # noqa: E402
from lazosc_measure import MeasureError  # noqa: E402

POST = os.path.join(os.path.dirname(__file__), "..", "tools", "pulling_post.py")
F = 3.72e6
TIME = np.arange(0, 60e-6, 1e-9)


def sine(frequency, amplitude=0.43, mean=1.3, drift_ppm=0.0):
    # drift_ppm moves the frequency linearly over the 60 us
    instantaneous = frequency * (1 + 1e-6 * drift_ppm * TIME / TIME[-1])
    phase = 2 * np.pi * np.cumsum(instantaneous) * (TIME[1] - TIME[0])
    return mean + amplitude * np.sin(phase)


def write(path, values):
    np.savetxt(path, np.column_stack([TIME, values]))
    return str(path)


def run_post(low, high, window="35e-6,60e-6"):
    return subprocess.run([sys.executable, POST, "--low", low, "--high", high, "--window", window],
                          capture_output=True, text=True)


def test_settled_frequency_of_a_steady_sine():
    data = {"time": TIME, "xin": sine(F)}
    assert pulling_post.settled_frequency(data, 35e-6, 60e-6, 1 / F) == pytest.approx(F, rel=2e-7)


def test_settled_frequency_is_not_moved_by_a_drifting_mean():
    # 1 mV/us at 0.43 V of amplitude moves the rising crossings alone by about 100 ppm
    data = {"time": TIME, "xin": sine(F) + 1e3 * TIME}
    assert pulling_post.settled_frequency(data, 35e-6, 60e-6, 1 / F) == pytest.approx(F, rel=1e-6)
    assert abs(pulling_post.window_frequency(TIME, data["xin"], 35e-6, 60e-6) / F - 1) > 5e-5


def test_settled_frequency_refuses_a_drifting_frequency():
    data = {"time": TIME, "xin": sine(F, drift_ppm=-40)}
    with pytest.raises(MeasureError, match="drifts"):
        pulling_post.settled_frequency(data, 35e-6, 60e-6, 1 / F)


def test_settled_frequency_refuses_a_growing_envelope():
    amplitude = 0.43 * (1 + 0.03 * TIME / TIME[-1])
    data = {"time": TIME, "xin": 1.3 + amplitude * np.sin(2 * np.pi * F * TIME)}
    with pytest.raises(MeasureError, match="envelope"):
        pulling_post.settled_frequency(data, 35e-6, 60e-6, 1 / F)


def test_pull_of_two_runs_in_both_orders(tmp_path):
    # the mean of xin moves with the supply, as in the channel
    low = write(tmp_path / "low.dat", sine(F, mean=1.3))
    high = write(tmp_path / "high.dat", sine(F * (1 + 40e-6), amplitude=0.45, mean=1.5))
    for first, second in ((low, high), (high, low)):
        result = run_post(first, second)
        assert result.returncode == 0, result.stderr
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        assert float(figures["pull_ppm"]) == pytest.approx(40, abs=0.1)
    figures = dict(line.split(" = ") for line in run_post(low, high).stdout.splitlines())
    assert float(figures["f_low_hz"]) == pytest.approx(F, rel=2e-7)


def test_missing_garbled_or_unsettled_input_fails(tmp_path):
    low = write(tmp_path / "low.dat", sine(F))
    assert run_post(low, str(tmp_path / "missing.dat")).returncode != 0
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1.3\n1e-9 x\n")
    assert run_post(low, str(garbled)).returncode != 0
    drifting = write(tmp_path / "drifting.dat", sine(F, drift_ppm=60))
    assert run_post(low, drifting).returncode != 0
    assert run_post(low, low, window="60e-6,35e-6").returncode != 0
