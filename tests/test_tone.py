# ----------------------------------------------------------------------------
# test_tone.py               Tone phasor, envelope, settling, crossings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.tone import MeasureError, average, crossing, envelope_db, settle_time, tone_phasor, tone_phasor_on_points

TONE = 28e9


def sine(time, amplitude, degrees, offset=0.0):
    return offset + amplitude * np.cos(2 * np.pi * TONE * time + np.deg2rad(degrees))


def test_phasor_of_known_tone():
    time = np.sort(np.random.default_rng(3).uniform(0, 1e-9, 4000))
    phasor = tone_phasor(time, sine(time, 0.3, 40, offset=1.2), TONE, 0.2e-9, 0.9e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasor, deg=True) == pytest.approx(40, abs=0.2)


def test_phasor_refuses_window_outside_run():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        tone_phasor(time, sine(time, 1, 0), TONE, 0.5e-9, 1.5e-9)


def test_envelope_follows_a_step():
    time = np.linspace(0, 4e-9, 40001)
    source = sine(time, 1.0, 0)
    output = np.where(time < 2e-9, 0.5, 2.5) * sine(time, 1.0, 30)
    centres, gains = envelope_db(time, output, source, TONE, 0, 4e-9, 0.5e-9)
    assert len(centres) == 8
    assert gains[0] == pytest.approx(0.0, abs=0.01)          # 2 x 0.5 / 1
    assert gains[-1] == pytest.approx(20 * np.log10(5), abs=0.01)


def test_settle_time_from_the_last_miss():
    centres = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert settle_time(centres, [0.0, 9.0, 10.8, 9.9, 10.1], 10.0, 0.5, 0.5) == pytest.approx(2.5)
    assert settle_time(centres, [9.9, 10.1, 10.8, 9.0, 10.0], 10.0, 0.5, 0.5) == pytest.approx(3.5)


def test_settle_time_refuses_unsettled_end():
    with pytest.raises(MeasureError):
        settle_time([1.0, 2.0], [10.0, 12.0], 10.0, 0.5, 0.0)


def test_crossing_picks_the_asked_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossing(time, signal, 0.5) == pytest.approx(0.5)
    assert crossing(time, signal, 0.5, rising=False) == pytest.approx(1.5)
    assert crossing(time, signal, 0.5, after=1.0, rising=True) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        crossing(time, signal, 2.0)


def test_average_of_a_ramp():
    time = np.array([0.0, 1.0, 4.0])
    assert average(time, time * 2, 0.0, 4.0) == pytest.approx(4.0)
    assert average(time, time * 2, 1.0, 3.0) == pytest.approx(4.0)


def test_envelope_window_ending_on_the_last_sample():
    # from 90 ns in 2.5 ns windows, the last edge lands past 100 ns by rounding
    time = np.linspace(90e-9, 100e-9, 20001)
    source = sine(time, 1.0, 0)
    centres, gains = envelope_db(time, 2 * sine(time, 1.0, 10), source, TONE, 90e-9, time[-1], 2.5e-9)
    assert len(centres) == 4
    assert gains == pytest.approx(np.full(4, 20 * np.log10(4)), abs=1e-3)


def test_envelope_past_the_run_fails():
    time = np.linspace(90e-9, 100e-9, 20001)
    source = sine(time, 1.0, 0)
    with pytest.raises(MeasureError):
        envelope_db(time, source, source, TONE, 90.1e-9, 100.1e-9, 2.5e-9)


def test_tone_on_points_of_a_coarse_run():
    # 14 points a period, where resampling loses about 0.13 dB
    time = np.linspace(0, 1.6e-9, 641)
    signal = 0.2 * np.cos(2 * np.pi * 27.561e9 * time - 0.4) + 0.05
    phasor = tone_phasor_on_points(time, signal, 27.561e9, 1.1e-9, 1.6e-9)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(-0.4, abs=1e-6)


def test_tone_on_points_outside_the_run_fails():
    time = np.linspace(0, 1.6e-9, 641)
    with pytest.raises(MeasureError):
        tone_phasor_on_points(time, np.cos(time), 28e9, 1.1e-9, 1.7e-9)
    with pytest.raises(MeasureError):
        tone_phasor_on_points(time, np.cos(time), 28e9, 1.1e-9, 1.12e-9)
