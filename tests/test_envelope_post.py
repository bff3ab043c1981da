import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import envelope_post  # noqa: E402
import lazosc_measure as measure  # noqa: E402

FREQUENCY = 3.72e6
VDD = 1.8


def regulated(peak=0.33, final=0.27, ripple=0.0, dc=1.35, top=1.75, bottom=0.9, ok_after=50e-6):
    time = np.arange(0, 120e-6, 2e-9)
    rise = np.clip(time / 40e-6, 0, 1)
    bump = (peak - final) * np.exp(-((time - 45e-6) / 6e-6) ** 2)
    wobble = 0.5 * ripple * final * np.sin(2 * np.pi * 100e3 * time)
    envelope = np.where(time < 45e-6, peak * rise ** 2, final + bump + wobble)
    xin = dc + envelope * np.sin(2 * np.pi * FREQUENCY * time)
    xout = dc - 0.25 * envelope * np.sin(2 * np.pi * FREQUENCY * time)
    return {
        "time": time,
        "xin": xin,
        "xout": xout,
        "rail_top": np.full_like(time, top),
        "rail_bottom": np.full_like(time, bottom),
        "ok": np.where(time > ok_after, VDD, 0.0),
    }


def figures(data):
    return envelope_post.envelope_figures(data, VDD, FREQUENCY, 10e-6, 20e-6)


def test_settled_amplitude_and_overshoot():
    result = figures(regulated())
    assert result["amplitude_v"] == pytest.approx(0.27, rel=0.005)
    assert result["overshoot_pct"] == pytest.approx(100 * (0.33 / 0.27 - 1), abs=1.0)
    assert result["ripple_pct"] < 0.2
    assert result["ok_high"] == 1


def test_no_overshoot_reads_near_zero():
    result = figures(regulated(peak=0.27))
    assert abs(result["overshoot_pct"]) < 1.0


def test_ripple_peak_to_peak():
    result = figures(regulated(ripple=0.04))
    assert result["ripple_pct"] == pytest.approx(4.0, abs=0.3)


def test_xin_margin_takes_the_nearer_rail():
    high = figures(regulated(dc=1.45))
    assert high["xin_margin_v"] == pytest.approx(VDD - 1.45 - 0.27, abs=0.005)
    low = figures(regulated(dc=0.35))
    assert low["xin_margin_v"] == pytest.approx(0.35 - 0.27, abs=0.005)
    assert high["xin_dc_v"] == pytest.approx(1.45, abs=0.005)


def test_swing_margin_takes_the_nearer_virtual_rail():
    near_top = figures(regulated(top=1.45, bottom=0.9))
    assert near_top["swing_margin_v"] == pytest.approx(1.45 - 1.35 - 0.25 * 0.27, abs=0.003)
    near_bottom = figures(regulated(top=1.75, bottom=1.25))
    assert near_bottom["swing_margin_v"] == pytest.approx(1.35 - 0.25 * 0.27 - 1.25, abs=0.003)


def test_ok_low_in_the_settled_span():
    assert figures(regulated(ok_after=115e-6))["ok_high"] == 0


def test_short_run_fails():
    data = regulated()
    keep = data["time"] < 25e-6
    with pytest.raises(measure.MeasureError):
        figures({name: value[keep] for name, value in data.items()})


def test_missing_and_garbled_data_fail(tmp_path):
    script = os.path.join(ROOT, "tools", "envelope_post.py")
    missing = subprocess.run([sys.executable, script, "--data", str(tmp_path / "none.dat"), "--vdd", "1.8"],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2 3 4 5\n1e-9 1 2 x 4 5\n")
    result = subprocess.run([sys.executable, script, "--data", str(garbled), "--vdd", "1.8"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
