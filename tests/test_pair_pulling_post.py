import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import pair_pulling_post  # noqa: E402

TIME = np.arange(0, 60e-6, 0.5e-9)
STEP = 30e-6


def stepped(frequency, pull_ppm, offset):
    high = frequency * (1 + pull_ppm * 1e-6)
    phase = np.where(TIME < STEP, 2 * np.pi * frequency * TIME,
                     2 * np.pi * frequency * STEP + 2 * np.pi * high * (TIME - STEP))
    return np.where(TIME < STEP, offset, offset + 0.1) + 0.4 * np.sin(phase)


def test_each_pull_and_their_difference():
    data = {"time": TIME, "xin_a": stepped(3.72e6, 97, 1.2), "xin_b": stepped(3.7274e6, 89, 1.25)}
    figures = pair_pulling_post.pair_pulls(data, (5e-6, 25e-6), (35e-6, 55e-6))
    assert figures["pull_a_ppm"] == pytest.approx(97, abs=1)
    assert figures["pull_b_ppm"] == pytest.approx(89, abs=1)
    assert figures["diff_pull_ppm"] == pytest.approx(8, abs=1)
    swapped = {"time": TIME, "xin_a": data["xin_b"], "xin_b": data["xin_a"]}
    assert pair_pulling_post.pair_pulls(swapped, (5e-6, 25e-6), (35e-6, 55e-6))["diff_pull_ppm"] == \
        pytest.approx(8, abs=1)


def test_drifting_bias_is_not_read_as_pull():
    drift = 2e3 * np.clip(TIME - STEP, 0, None)
    data = {"time": TIME, "xin_a": stepped(3.72e6, 40, 1.2) + drift, "xin_b": stepped(3.7274e6, 40, 1.2)}
    figures = pair_pulling_post.pair_pulls(data, (5e-6, 25e-6), (35e-6, 55e-6))
    assert figures["pull_a_ppm"] == pytest.approx(40, abs=1)
    assert figures["diff_pull_ppm"] == pytest.approx(0, abs=1)


def test_pull_sign_follows_the_frequency():
    data = {"time": TIME, "xin_a": stepped(3.72e6, -40, 1.2), "xin_b": stepped(3.7274e6, 30, 1.2)}
    figures = pair_pulling_post.pair_pulls(data, (5e-6, 25e-6), (35e-6, 55e-6))
    assert figures["pull_a_ppm"] == pytest.approx(-40, abs=1)
    assert figures["pull_b_ppm"] == pytest.approx(30, abs=1)
    assert figures["diff_pull_ppm"] == pytest.approx(70, abs=1)


def test_script_fails_on_missing_or_garbled_data(tmp_path):
    script = os.path.join(ROOT, "tools", "pair_pulling_post.py")
    arguments = ["--before", "5e-6,25e-6", "--after", "35e-6,55e-6"]
    table = np.column_stack([TIME, stepped(3.72e6, 97, 1.2), stepped(3.7274e6, 89, 1.2)])[::2]
    np.savetxt(tmp_path / "good.dat", table)
    done = subprocess.run([sys.executable, script, "--data", str(tmp_path / "good.dat"), *arguments],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "diff_pull_ppm = " in done.stdout
    (tmp_path / "bad.dat").write_text("0 1.2\n1e-9 1.3\n")
    for path in (tmp_path / "bad.dat", tmp_path / "absent.dat"):
        done = subprocess.run([sys.executable, script, "--data", str(path), *arguments], capture_output=True, text=True)
        assert done.returncode != 0
