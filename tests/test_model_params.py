import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_params as params  # noqa: E402
from lazosc_measure import MeasureError  # noqa: E402

OMEGA = 2 * math.pi * 3.7e6


def pi_network(ya, yb, yf, gm):
    y = np.array([[ya + yf, -yf], [gm - yf, yb + yf]])
    return np.linalg.inv(y)


def test_network_admittances_recovers_a_known_pi_network():
    ya, yb, yf, gm = 2e-6 + 1j * OMEGA * 6e-12, 4e-6 + 1j * OMEGA * 24e-12, 4e-7 + 1j * OMEGA * 50e-15, 3.6e-4 - 2e-5j
    z = pi_network(ya, yb, yf, gm)
    found = params.network_admittances(z[0, 0], z[0, 1], z[1, 0], z[1, 1], OMEGA)
    assert found["ya"] == pytest.approx(ya, rel=1e-9)
    assert found["yb"] == pytest.approx(yb, rel=1e-9)
    assert found["yf"] == pytest.approx(yf, rel=1e-9)
    assert found["gm"] == pytest.approx(gm, rel=1e-9)


def test_network_admittances_tells_xin_from_xout():
    # unequal node capacitances, so a swap of the two nodes or of z12 and z21 shows
    ya, yb, yf, gm = 1j * OMEGA * 6e-12, 1j * OMEGA * 24e-12, 1j * OMEGA * 50e-15, 3.6e-4
    z = pi_network(ya, yb, yf, gm)
    swapped = params.network_admittances(z[0, 0], z[1, 0], z[0, 1], z[1, 1], OMEGA)
    assert swapped["gm"] != pytest.approx(gm, rel=1e-3)
    found = params.network_admittances(z[0, 0], z[0, 1], z[1, 0], z[1, 1], OMEGA)
    assert found["ya"].imag / OMEGA == pytest.approx(6e-12, rel=1e-9)


def test_network_admittances_rejects_a_singular_matrix():
    with pytest.raises(MeasureError):
        params.network_admittances(1, 1, 1, 1, OMEGA)
    with pytest.raises(MeasureError):
        params.network_admittances(float("nan"), 1, 0, 1, OMEGA)


def test_port_impedance_of_the_classic_pierce():
    # yf = 0: Rneg = gm / (w^2 C1 C2), series capacitance C1 C2 / (C1 + C2)
    c1, c2, gm = 6e-12, 24e-12, 3e-4
    z = params.port_impedance(1j * OMEGA * c1, 1j * OMEGA * c2, 0, gm)
    assert -z.real == pytest.approx(gm / (OMEGA**2 * c1 * c2), rel=1e-12)
    assert -1 / (OMEGA * z.imag) == pytest.approx(c1 * c2 / (c1 + c2), rel=1e-12)


def test_port_impedance_matches_a_current_driven_solution():
    ya, yb, yf, gm = 1e-6 + 1j * OMEGA * 6e-12, 3e-6 + 1j * OMEGA * 24e-12, 4e-7 + 1j * OMEGA * 2e-12, 3e-4 + 1e-5j
    z = pi_network(ya, yb, yf, gm)
    v = z @ np.array([1.0, -1.0])
    assert params.port_impedance(ya, yb, yf, gm) == pytest.approx(v[0] - v[1], rel=1e-12)


def test_phasor_of_a_known_sine_with_a_trend():
    f = 3.7e6
    t = np.linspace(0, 20 / f, 4001)
    v = 0.9 + 1e3 * t + 0.3 * np.sin(2 * math.pi * f * t + 0.4)
    found = params.phasor(t, v, f)
    assert abs(found) == pytest.approx(0.3, rel=1e-4)
    assert math.atan2(found.imag, found.real) == pytest.approx(0.4, abs=1e-4)


def test_phasor_sign_of_a_cosine():
    f = 3.7e6
    t = np.linspace(0, 10 / f, 2001)
    found = params.phasor(t, np.cos(2 * math.pi * f * t), f)
    assert found == pytest.approx(1j, abs=1e-6)


def test_phasor_rejects_short_or_garbled_input():
    f = 3.7e6
    with pytest.raises(MeasureError):
        params.phasor(np.linspace(0, 2 / f, 100), np.zeros(100), f)
    with pytest.raises(MeasureError):
        params.phasor([0, 1, 2], [0, 1, 2], f)
    with pytest.raises(MeasureError):
        params.phasor(np.linspace(0, 10 / f, 100), np.zeros(99), f)


def test_large_signal_recovers_the_network_it_was_driven_through():
    ya, yb, yf, gm = 2e-6 + 1j * OMEGA * 5.8e-12, 4e-6 + 1j * OMEGA * 24e-12, 4e-7 + 1j * OMEGA * 2e-12, 9e-5 + 6e-6j
    current = 20e-6
    v = np.linalg.solve(np.array([[ya + yf, -yf], [gm - yf, yb + yf]]), np.array([current, -current]))
    found_ya, found_gm = params.large_signal(current, v[0], v[1], yb, yf)
    assert found_ya == pytest.approx(ya, rel=1e-9)
    assert found_gm == pytest.approx(gm, rel=1e-9)


def test_large_signal_needs_a_swing():
    with pytest.raises(MeasureError):
        params.large_signal(1e-6, 0, 0.1, 1e-6, 1e-6)


def test_trip_level_of_known_duties():
    assert params.trip_level(0.5, 0.4) == pytest.approx(0.0, abs=1e-15)
    # a third of the period high: the sine is above half its amplitude
    assert params.trip_level(1 / 3, 0.4) == pytest.approx(0.2, rel=1e-12)
    assert params.trip_level(2 / 3, 0.4) == pytest.approx(-0.2, rel=1e-12)
    with pytest.raises(MeasureError):
        params.trip_level(1.2, 0.4)


def test_settled_from_finds_the_last_excursion():
    t = np.arange(0, 40e-6, 0.25e-6)
    envelope = 0.45 * (1 + 0.1 * np.exp(-t / 4e-6))
    start, final = params.settled_from(t, envelope, 0.02, 3e-6)
    # 0.1 exp(-t/4us) falls under 0.02 at 4 us ln 5 = 6.44 us
    assert start == pytest.approx(6.5e-6, abs=0.3e-6)
    assert final == pytest.approx(0.45, rel=1e-3)
    falling = 0.45 * (1 - 0.1 * np.exp(-t / 4e-6))
    assert params.settled_from(t, falling, 0.02, 3e-6)[0] == pytest.approx(start)


def test_settled_from_fails_on_a_growing_envelope():
    t = np.arange(0, 40e-6, 0.25e-6)
    with pytest.raises(MeasureError):
        params.settled_from(t, np.exp(t / 1e-6), 0.02, 3e-6)
    with pytest.raises(MeasureError):
        params.settled_from(t[:2], np.ones(2), 0.02, 3e-6)


def test_printed_values_reads_each_name_once():
    text = "z11_re_nom = 1.5e+03\nother line\nz11_im_nom = -2.0e3\n"
    assert params.printed_values(text, ["z11_re_nom", "z11_im_nom"]) == {"z11_re_nom": 1500.0, "z11_im_nom": -2000.0}
    with pytest.raises(MeasureError):
        params.printed_values(text, ["z12_re_nom"])
    with pytest.raises(MeasureError):
        params.printed_values(text + "z11_re_nom = 3\n", ["z11_re_nom"])
    with pytest.raises(MeasureError):
        params.printed_values("z11_re_nom = nan\n", ["z11_re_nom"])


def test_two_edge_frequency_of_a_sine_through_a_drifting_level():
    f = 3.7e6
    t = np.linspace(0, 40 / f, 400001)
    # the mean of the sine drifts by 10% of its amplitude over the window
    v = 0.4 * np.sin(2 * math.pi * f * t) + 0.04 * t / t[-1]
    assert params.two_edge_frequency(t, v, 0.0, 0.0, t[-1]) == pytest.approx(f, rel=2e-5)
    from lazosc_measure import frequency
    assert abs(frequency(t, v, 0.0, 0.0, t[-1]) / f - 1) > 1e-4


def test_two_edge_frequency_catches_a_factor_of_two_and_needs_edges():
    f = 3.7e6
    t = np.linspace(0, 20 / f, 200001)
    v = np.sin(2 * math.pi * 2 * f * t)
    assert params.two_edge_frequency(t, v, 0.0, 0.0, t[-1]) == pytest.approx(2 * f, rel=1e-4)
    with pytest.raises(MeasureError):
        params.two_edge_frequency(t, np.zeros_like(t), 0.5, 0.0, t[-1])
