# ----------------------------------------------------------------------------
# test_sparam.py             Mixed-mode waves, two-port, mu, steps
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.sparam import (MeasureError, band, db20, differential_waves, gain_steps_db, mu_factor,
                            phase_spread_deg, two_port, value_at)


def test_matched_load_reflects_nothing():
    # 1 V differential across 100 ohm: 10 mA into the p pin, out of the n pin
    a, b = differential_waves(0.5, -0.5, 0.01, -0.01)
    assert a == pytest.approx(0.1)
    assert b == pytest.approx(0.0)


def test_open_port_reflects_everything():
    a, b = differential_waves(0.5, -0.5, 0.0, 0.0)
    assert b / a == pytest.approx(1.0)


def test_short_reflects_inverted():
    a, b = differential_waves(0.0, 0.0, 0.01, -0.01)
    assert b / a == pytest.approx(-1.0)


def test_two_port_recovers_known_matrix():
    known = np.array([[0.2 + 0.1j, 0.05], [3.0 - 1.0j, -0.3j]])
    drives = np.array([[1.0, 0.3], [0.1j, 0.8]])   # a1, a2 of each drive as columns
    waves = known @ drives
    forward = (drives[0, 0], waves[0, 0], drives[1, 0], waves[1, 0])
    reverse = (drives[0, 1], waves[0, 1], drives[1, 1], waves[1, 1])
    assert np.allclose(two_port(forward, reverse), known)


def test_two_port_refuses_one_drive_twice():
    drive = (1.0, 0.2, 0.0, 2.0)
    with pytest.raises(MeasureError):
        two_port(drive, drive)


def test_mu_of_textbook_case():
    s = np.array([[0.5, 0.1], [2.0, 0.5]])
    # delta = 0.05, mu = 0.75 / (0.475 + 0.2)
    assert mu_factor(s) == pytest.approx(0.75 / 0.675)


def test_mu_below_one_when_unstable():
    s = np.array([[0.9, 0.5], [5.0, 0.9]])
    assert mu_factor(s) < 1


def test_steps_keep_their_sign_in_both_orders():
    gains = np.array([[1.0, 1.0], [0.5, 0.5]])
    assert np.allclose(gain_steps_db(gains), 20 * np.log10(2))
    assert np.allclose(gain_steps_db(gains[::-1]), -20 * np.log10(2))


def test_phase_spread_in_any_order():
    phases = np.deg2rad([0.0, 10.0, -5.0])
    gains = 2.0 * np.exp(1j * phases)
    assert phase_spread_deg(gains) == pytest.approx(15.0)
    assert phase_spread_deg(gains[::-1]) == pytest.approx(15.0)


def test_value_at_interpolates_and_refuses_outside():
    freq = np.array([1e9, 2e9])
    assert value_at(freq, np.array([1.0, 3.0j]), 1.5e9) == pytest.approx(0.5 + 1.5j)
    with pytest.raises(MeasureError):
        value_at(freq, np.array([1.0, 2.0]), 3e9)


def test_band_needs_points():
    freq = np.linspace(10e9, 50e9, 401)
    assert band(freq, 26.5e9, 29.5e9).sum() == 31
    with pytest.raises(MeasureError):
        band(freq, 60e9, 70e9)


def test_db20_of_ten_is_twenty():
    assert db20(10.0) == pytest.approx(20.0)
