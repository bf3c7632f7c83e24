# ----------------------------------------------------------------------------
# compression.py             Output 1 dB compression point
# ----------------------------------------------------------------------------

import numpy as np

from .table import MeasureError


def dbm(volts_peak, resistance):
    """Power of a sine of the given peak voltage into a resistance, in dBm."""
    return 10 * np.log10(np.asarray(volts_peak) ** 2 / (2 * resistance) / 1e-3)


def output_p1db_dbm(input_dbm, output_dbm):
    """Output power where the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is that of the lowest drive. The sweep must rise in
    input power and must reach compression.
    """
    pin, pout = np.asarray(input_dbm, float), np.asarray(output_dbm, float)
    if len(pin) < 3 or np.any(np.diff(pin) <= 0):
        raise MeasureError("compression needs at least three rising input levels")
    compression = (pout[0] - pin[0]) - (pout - pin)
    beyond = np.nonzero(compression >= 1)[0]
    if len(beyond) == 0:
        raise MeasureError("the sweep never reaches 1 dB of compression")
    index = beyond[0]
    if index == 0:
        raise MeasureError("the lowest drive is already compressed")
    share = (1 - compression[index - 1]) / (compression[index] - compression[index - 1])
    return float(pout[index - 1] + share * (pout[index] - pout[index - 1]))
