import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crosstalk_post  # noqa: E402
import lazosc_measure as measure  # noqa: E402

TIME = np.arange(0, 30e-6, 0.5e-9)


def run(active, frequency, current, injected, drift=1e-3):
    """One run of the deck: the active channel oscillating with a known motional current, the
    quiet channel's pins carrying a known tone at the active frequency on a drifting bias."""
    omega = 2 * np.pi * frequency
    quiet = "b" if active == "a" else "a"
    data = {"time": TIME}
    data["xin_" + active] = 0.9 + 0.44 * np.sin(omega * TIME)
    data["m1_" + active] = data["xin_" + active] - crosstalk_post.RM * current * np.sin(omega * TIME + 0.3)
    data["xout_" + active] = 0.9 - 0.11 * np.sin(omega * TIME)
    data["xin_" + quiet] = 0.9 + drift * TIME / TIME[-1] + injected * np.sin(omega * TIME + 1.1)
    data["xout_" + quiet] = np.full_like(TIME, 0.85)
    data["m1_" + quiet] = data["xin_" + quiet]
    return data


def test_tone_reads_a_small_signal_on_a_drifting_bias():
    value = 0.9 + 2e-3 * TIME / TIME[-1] + 5e-6 * np.sin(2 * np.pi * 3.72e6 * TIME)
    assert crosstalk_post.tone(TIME, value, 3.72e6, 20e-6, 30e-6) == pytest.approx(5e-6, rel=0.02)


def test_each_injection_is_taken_over_the_receiving_channel():
    first = run("a", 3.72e6, 80e-6, 3e-6)
    second = run("b", 3.7275e6, 100e-6, 7e-6)
    figures = crosstalk_post.crosstalk_figures(first, second, 20e-6, 30e-6)
    assert figures["im_a_ua"] == pytest.approx(80, rel=0.01)
    assert figures["im_b_ua"] == pytest.approx(100, rel=0.01)
    assert figures["v_into_b_uv"] == pytest.approx(3, rel=0.02)
    assert figures["v_into_a_uv"] == pytest.approx(7, rel=0.02)
    expected = (3e-6 / (500 * 100e-6) + 7e-6 / (500 * 80e-6)) / 400 * 1e6
    assert figures["lock_ppm"] == pytest.approx(expected, rel=0.03)
    swapped = crosstalk_post.crosstalk_figures(run("a", 3.72e6, 100e-6, 7e-6), run("b", 3.7275e6, 80e-6, 3e-6),
                                               20e-6, 30e-6)
    assert swapped["lock_ppm"] == pytest.approx((7e-6 / (500 * 80e-6) + 3e-6 / (500 * 100e-6)) / 400 * 1e6,
                                                rel=0.03)


def test_run_without_oscillation_is_refused():
    first = run("a", 3.72e6, 80e-6, 3e-6)
    second = run("b", 3.72e6, 0.0, 3e-6)
    with pytest.raises(measure.MeasureError):
        crosstalk_post.crosstalk_figures(first, second, 20e-6, 30e-6)


def write(path, data):
    table = np.column_stack([data["time"]] + [data[name] for name in crosstalk_post.COLUMNS])
    np.savetxt(path, table[::4])


def test_script_prints_figures_and_fails_on_bad_input(tmp_path):
    script = os.path.join(ROOT, "tools", "crosstalk_post.py")
    write(tmp_path / "crosstalk_1.dat", run("a", 3.72e6, 80e-6, 3e-6))
    write(tmp_path / "crosstalk_2.dat", run("b", 3.72e6, 80e-6, 3e-6))
    done = subprocess.run([sys.executable, script, "--window", "20e-6,30e-6"], cwd=tmp_path,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "lock_ppm = " in done.stdout
    (tmp_path / "crosstalk_2.dat").write_text("0 1 2\n1 x 3\n")
    done = subprocess.run([sys.executable, script, "--window", "20e-6,30e-6"], cwd=tmp_path,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    os.remove(tmp_path / "crosstalk_2.dat")
    done = subprocess.run([sys.executable, script, "--window", "20e-6,30e-6"], cwd=tmp_path,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
