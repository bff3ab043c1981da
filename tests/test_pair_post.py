import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import pair_post  # noqa: E402
import lazosc_measure as measure  # noqa: E402

VDD = 1.8
TIME = np.arange(0, 25e-6, 0.5e-9)
GATE = (4e-6, 14e-6)


def square(frequency):
    return np.where(((TIME * frequency) % 1.0) < 0.5, VDD, 0.0)


def frame(count_a, count_b, flags_a=0, flags_b=0):
    return (((flags_a << 24) | count_a) << 26) | (flags_b << 24) | count_b


def bench_data(word, f_a=3.72e6, f_b=3.7274e6):
    sclk = np.zeros_like(TIME)
    sdo = np.zeros_like(TIME)
    for index in range(pair_post.FRAME_BITS):
        start = 16e-6 + index * 100e-9
        sclk[(TIME >= start + 50e-9) & (TIME < start + 100e-9)] = VDD
        sdo[(TIME >= start) & (TIME < start + 100e-9)] = VDD * ((word >> (pair_post.FRAME_BITS - 1 - index)) & 1)
    busy = np.where((TIME >= GATE[0]) & (TIME < GATE[1]), VDD, 0.0)
    idd = np.where((TIME >= GATE[0]) & (TIME < GATE[1]), 27e-6, 40e-6)
    return {"time": TIME, "clk_a": square(f_a), "clk_b": square(f_b), "busy": busy, "sclk": sclk, "sdo": sdo,
            "idd": idd}


def test_frame_splits_channel_a_first():
    channels = pair_post.split_frame(frame(74, 75, flags_b=2))
    assert channels["a"] == {"no_clock": 0, "overflow": 0, "count": 74}
    assert channels["b"] == {"no_clock": 1, "overflow": 0, "count": 75}


def test_each_count_against_its_own_clock():
    figures = pair_post.pair_figures(bench_data(frame(75, 74)), VDD, 10e-6)
    assert figures["count_a"] == 75 and figures["count_b"] == 74
    assert figures["f_a_hz"] == pytest.approx(3.72e6, rel=1e-3)
    assert figures["f_b_hz"] == pytest.approx(3.7274e6, rel=1e-3)
    assert figures["count_error_a"] == pytest.approx(75 - 74.4, abs=0.1)
    assert figures["count_error_b"] == pytest.approx(74 - 74.548, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(27, rel=0.01)
    swapped = pair_post.pair_figures(bench_data(frame(74, 75), f_a=3.7274e6, f_b=3.72e6), VDD, 10e-6)
    assert swapped["count_error_a"] == pytest.approx(74 - 74.548, abs=0.1)
    assert swapped["count_error_b"] == pytest.approx(75 - 74.4, abs=0.1)


def test_flagged_channel_is_refused():
    for word in (frame(75, 74, flags_a=2), frame(75, 74, flags_b=1)):
        with pytest.raises(measure.MeasureError):
            pair_post.pair_figures(bench_data(word), VDD, 10e-6)


def test_script_fails_on_missing_or_garbled_data(tmp_path):
    script = os.path.join(ROOT, "tools", "pair_post.py")
    data = bench_data(frame(75, 74))
    table = np.column_stack([data["time"]] + [data[name] for name in pair_post.COLUMNS])
    np.savetxt(tmp_path / "pair.dat", table)
    arguments = ["--vdd", "1.8", "--gate", "10e-6"]
    done = subprocess.run([sys.executable, script, "--data", str(tmp_path / "pair.dat"), *arguments],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "count_error_a = " in done.stdout
    (tmp_path / "bad.dat").write_text("0 1 2 3\n")
    for path in (tmp_path / "bad.dat", tmp_path / "absent.dat"):
        done = subprocess.run([sys.executable, script, "--data", str(path), *arguments], capture_output=True, text=True)
        assert done.returncode != 0
