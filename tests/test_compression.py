# ----------------------------------------------------------------------------
# test_compression.py        Output 1 dB compression point
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.compression import MeasureError, dbm, output_p1db_dbm, trapezoidal_drive_hz, uniform_step_s


def test_dbm_of_one_milliwatt():
    # 0.316 V peak into 50 ohm is 1 mW
    assert dbm(np.sqrt(0.1), 50.0) == pytest.approx(0.0)


def test_p1db_of_a_hard_knee():
    pin = np.arange(-30.0, 0.0, 1.0)
    # 15 dB of gain, then 0.5 dB of compression for every dB past -15 dBm in
    compression = np.clip(pin + 15, 0, None) * 0.5
    pout = pin + 15 - compression
    # 1 dB of compression at -13 dBm in, so 1 dBm out
    assert output_p1db_dbm(pin, pout) == pytest.approx(1.0)


def test_expansion_is_not_compression():
    pin = np.arange(-30.0, 0.0, 2.0)
    with pytest.raises(MeasureError):
        output_p1db_dbm(pin, pin + 15 + 0.01 * (pin + 30))


@pytest.mark.parametrize("pin, pout", [
    ([-20.0, -25.0, -10.0], [-5.0, -10.0, 0.0]),
    ([-20.0, -10.0], [-5.0, 0.0]),
])
def test_garbled_sweeps_fail(pin, pout):
    with pytest.raises(MeasureError):
        output_p1db_dbm(pin, pout)


# ---------------------------------------------------------------- trapezoidal step rule
def test_trapezoidal_drive_undoes_the_warp():
    step = 2.5e-12
    drive = trapezoidal_drive_hz(28e9, step)
    assert drive == pytest.approx(27.561e9, rel=1e-4)
    assert np.tan(np.pi * drive * step) / (np.pi * step) == pytest.approx(28e9, rel=1e-12)


def test_trapezoidal_drive_shrinks_with_the_step():
    assert trapezoidal_drive_hz(28e9, 1.25e-12) > trapezoidal_drive_hz(28e9, 2.5e-12)
    assert trapezoidal_drive_hz(28e9, 1e-15) == pytest.approx(28e9, rel=1e-6)


def test_trapezoidal_drive_refuses_a_step_past_nyquist():
    with pytest.raises(MeasureError):
        trapezoidal_drive_hz(28e9, 20e-12)
    with pytest.raises(MeasureError):
        trapezoidal_drive_hz(28e9, 0.0)


def test_uniform_step_reads_the_step():
    time = np.concatenate([[0.0, 1e-14, 5e-14], 5e-14 + 2.5e-12 * np.arange(1, 400)])
    assert uniform_step_s(time, 0.1e-9, 0.9e-9) == pytest.approx(2.5e-12)
    # a short last step that lands on the stop time
    time = np.append(time, time[-1] + 1.8e-12)
    assert uniform_step_s(time, 0.1e-9, time[-1]) == pytest.approx(2.5e-12)


def test_uniform_step_fails_on_a_cut_step():
    time = 2.5e-12 * np.arange(400)
    time = np.sort(np.append(time, 0.5e-9 + 1.25e-12))
    with pytest.raises(MeasureError):
        uniform_step_s(time, 0.1e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        uniform_step_s(time, 2e-9, 3e-9)
