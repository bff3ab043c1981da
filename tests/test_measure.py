import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import channel_post  # noqa: E402
import lazosc_measure as measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def square(time, frequency, duty, delay=0.0, high=1.8):
    phase = ((time - delay) * frequency) % 1.0
    return np.where(phase < duty, high, 0.0)


def test_frequency_of_sine():
    time = np.arange(0, 20e-6, 0.5e-9)
    value = 0.9 + 0.3 * np.sin(2 * np.pi * 3.71e6 * time)
    assert measure.frequency(time, value, 0.9, 1e-6, 19e-6) == pytest.approx(3.71e6, rel=1e-5)


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.3, 0.0, 1.0) * np.where(time < 0.7, 1.0, 0.0)
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.2995], abs=1e-3)
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([0.6995], abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5, "both")


def test_duty_cycle_is_high_time():
    time = np.arange(0, 10e-6, 0.1e-9)
    value = square(time, 3.6e6, 0.3, delay=0.05e-6)
    assert measure.duty_cycle(time, value, 0.9, 0.5e-6, 9.5e-6) == pytest.approx(30.0, abs=0.1)
    assert measure.duty_cycle(time, 1.8 - value, 0.9, 0.5e-6, 9.5e-6) == pytest.approx(70.0, abs=0.1)


def test_rise_time_of_growing_amplitude():
    time = np.linspace(0, 100e-6, 10001)
    amplitude = 0.4 * (1 - np.exp(-time / 10e-6))
    expected = -10e-6 * np.log(0.1)
    assert measure.rise_time_to_fraction(time, amplitude, 0.0, 0.4) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.rise_time_to_fraction(time, amplitude, 0.0, 1.0)


def test_serial_word_is_msb_first():
    time = np.arange(0, 3e-6, 1e-9)
    bits = [1, 1, 0, 1, 0, 0]
    sclk = np.zeros_like(time)
    sdo = np.zeros_like(time)
    for k, bit in enumerate(bits):
        start = 0.5e-6 + k * 100e-9
        sclk[(time >= start + 50e-9) & (time < start + 100e-9)] = 1.8
        sdo[(time >= start) & (time < start + 100e-9)] = 1.8 * bit
    assert measure.serial_word(time, sdo, sclk, 0.9, 0.0, 6) == 0b110100
    with pytest.raises(measure.MeasureError):
        measure.serial_word(time, sdo, sclk, 0.9, 0.0, 7)


def test_mean_value():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.mean_value(time, 3e-6 + 1e-6 * np.sin(2 * np.pi * 5e6 * time), 0, 1e-6) == pytest.approx(3e-6, rel=1e-3)


def synthetic_channel(count, margin_top, margin_bottom):
    """A channel run with known answers: en at 2 us, growth with a 10 us time constant, 3.7 MHz,
    a busy window from 160 us to 175 us, then the frame read at 10 MHz from 182 us."""
    step = 0.5e-9
    time = np.arange(0, 190e-6, step)
    vdd, f_osc = 1.8, 3.7e6
    en = np.where(time >= 2e-6, vdd, 0.0)
    amplitude = np.where(time >= 2e-6, 0.4 * (1 - np.exp(-(time - 2e-6) / 10e-6)), 0.0)
    xin = 0.8 + amplitude * np.sin(2 * np.pi * f_osc * time)
    xout = 0.8 - 0.5 * np.sin(2 * np.pi * f_osc * time)
    rail_top = np.full_like(time, 0.8 + 0.5 + margin_top)
    rail_bottom = np.full_like(time, 0.8 - 0.5 - margin_bottom)
    clk = square(time, f_osc, 0.5, delay=0.1e-6)
    busy = np.where((time >= 160e-6) & (time < 175e-6), vdd, 0.0)
    idd = np.full_like(time, 20e-6)
    frame = (0 << 20) | (0 << 19) | count
    sclk = np.zeros_like(time)
    sdo = np.zeros_like(time)
    for k in range(21):
        start = 187e-6 + k * 100e-9
        sclk[(time >= start) & (time < start + 50e-9)] = vdd
        bit = (frame >> (20 - k)) & 1
        sdo[(time >= start - 50e-9) & (time < start + 50e-9)] = vdd * bit
    data = {"time": time, "en": en, "xin": xin, "xout": xout, "clk": clk, "busy": busy, "sclk": sclk,
            "sdo": sdo, "idd": idd, "rail_top": rail_top, "rail_bottom": rail_bottom}
    return data


def test_channel_figures_known_answers():
    figures = channel_post.channel_figures(synthetic_channel(75, 0.2, 0.3), 1.8, 10e-6)
    assert figures["f_osc_hz"] == pytest.approx(3.7e6, rel=1e-5)
    assert figures["count"] == 75
    assert figures["count_error"] == pytest.approx(75 - 74.0, abs=1e-3)
    assert figures["startup_us"] == pytest.approx(10 * np.log(10), abs=0.4)
    assert figures["idd_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["amplitude_v"] == pytest.approx(0.4, rel=0.01)


def test_swing_margin_takes_the_worse_rail_in_both_orders():
    top_worse = channel_post.channel_figures(synthetic_channel(74, 0.1, 0.3), 1.8, 10e-6)
    bottom_worse = channel_post.channel_figures(synthetic_channel(74, 0.3, 0.1), 1.8, 10e-6)
    assert top_worse["swing_margin_v"] == pytest.approx(0.1, abs=1e-3)
    assert bottom_worse["swing_margin_v"] == pytest.approx(0.1, abs=1e-3)


def test_channel_needs_one_gate():
    data = synthetic_channel(74, 0.2, 0.2)
    data["busy"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        channel_post.channel_figures(data, 1.8, 10e-6)


def run_post(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "channel_post.py"), "--data", path,
                           "--vdd", "1.8", "--gate", "10e-6"], capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run_post(str(tmp_path / "absent.dat"))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_file_fails():
    result = run_post(os.path.join(CASES, "garbled_channel.dat"))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_wrong_column_count_fails():
    result = run_post(os.path.join(CASES, "short_row_channel.dat"))
    assert result.returncode != 0


def test_pull_is_the_frequency_change_in_ppm_both_ways():
    import pulling_post

    time = np.arange(0, 60e-6, 0.5e-9)
    low, high = 3.7e6, 3.7e6 * (1 + 150e-6)
    phase = np.where(time < 30e-6, 2 * np.pi * low * time,
                     2 * np.pi * low * 30e-6 + 2 * np.pi * high * (time - 30e-6))
    offset = np.where(time < 30e-6, 0.8, 0.9)
    data = {"time": time, "xin": offset + 0.3 * np.sin(phase)}
    f_low, f_high, pulled = pulling_post.pull_ppm(data, (5e-6, 25e-6), (35e-6, 55e-6))
    assert f_low == pytest.approx(low, rel=1e-7)
    assert pulled == pytest.approx(150, abs=2)
    assert pulling_post.pull_ppm(data, (35e-6, 55e-6), (5e-6, 25e-6))[2] == pytest.approx(150, abs=2)


def test_settled_level_of_flat_envelope():
    time = np.arange(0.5e-6, 160e-6, 1e-6)
    amplitude = 0.4 * (1 - np.exp(-time / 10e-6))
    assert measure.settled_level(time, amplitude, 160e-6, 10e-6, 0.01) == pytest.approx(0.4, rel=1e-4)


def test_settled_level_refuses_creeping_envelope():
    time = np.arange(0.5e-6, 160e-6, 1e-6)
    rising = 0.4 * (1 - np.exp(-time / 60e-6))
    falling = 0.4 * (1 + np.exp(-time / 60e-6))
    for amplitude in (rising, falling):
        with pytest.raises(measure.MeasureError):
            measure.settled_level(time, amplitude, 160e-6, 10e-6, 0.01)


def test_settled_level_needs_both_spans():
    time = np.arange(152e-6, 160e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settled_level(time, np.full_like(time, 0.4), 160e-6, 10e-6, 0.01)
