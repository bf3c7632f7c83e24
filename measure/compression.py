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


# ---------------------------------------------------------------- trapezoidal step rule
def trapezoidal_drive_hz(frequency_hz, step_s):
    """Tone frequency whose trapezoidal-rule response at a fixed step equals
    the circuit's response at frequency_hz.

    The rule maps s to (2/h)(z-1)/(z+1), so a sampled tone at f is seen by the
    circuit at (1/(pi h)) tan(pi f h). Driving at the inverse of that map puts
    the circuit's own frequency back on frequency_hz.
    """
    if step_s <= 0 or frequency_hz <= 0 or frequency_hz * step_s >= 0.5:
        raise MeasureError(f"no trapezoidal drive for {frequency_hz:g} Hz at a {step_s:g} s step")
    return float(np.arctan(np.pi * frequency_hz * step_s) / (np.pi * step_s))


def uniform_step_s(time, start, stop, tolerance=1e-3):
    """The one time step of a run between start and stop.

    The warped drive holds only at a fixed step, so a run whose step moved
    inside the window fails here. The run's last step, which lands on its
    stop time, is left out.
    """
    time = np.asarray(time, float)[:-1]
    inside = time[(time >= start) & (time <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"fewer than three time points between {start:g} and {stop:g} s")
    steps = np.diff(inside)
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > tolerance * step:
        raise MeasureError(f"the time step moved from {steps.min():g} to {steps.max():g} s inside the window")
    return step
