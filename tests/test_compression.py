# ----------------------------------------------------------------------------
# test_compression.py        Output 1 dB compression point
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.compression import MeasureError, dbm, output_p1db_dbm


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
