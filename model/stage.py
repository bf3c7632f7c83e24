# ----------------------------------------------------------------------------
# stage.py                   Stages as two-ports with AM-AM and AM-PM
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
import skrf
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, curve_fit

from measure.compression import dbm
from measure.sparam import Z_DIFF
from measure.table import MeasureError

# PA input as the load: 100 ohm differential, 30 fF a side
LOAD_OHMS = 100.0
LOAD_SIDE_FARADS = 30e-15


# ---------------------------------------------------------------- AM-AM and AM-PM
def rapp(amplitude, saturation, smoothness):
    """Rapp gain compression |G(A)| / G0 = (1 + (A / A_sat)^2p)^(-1/2p), A at the input."""
    # in logarithms, so that a large p (a hard limiter) does not overflow
    with np.errstate(divide="ignore"):
        power = 2 * smoothness * np.log(np.asarray(amplitude, float) / saturation)
    return np.exp(-np.logaddexp(0, power) / (2 * smoothness))


def saleh_phase(amplitude, alpha, beta):
    """Saleh phase shift alpha A^2 / (1 + beta A^2), in radians."""
    square = np.asarray(amplitude) ** 2
    return alpha * square / (1 + beta * square)


@dataclass
class Distortion:
    """Memoryless compression of one stage against its input amplitude (V peak, differential)."""

    saturation: float = np.inf
    smoothness: float = 2.0
    alpha: float = 0.0
    beta: float = 0.0

    def __call__(self, amplitude):
        amplitude = np.abs(amplitude)
        return rapp(amplitude, self.saturation, self.smoothness) * np.exp(1j * saleh_phase(amplitude, self.alpha, self.beta))


def fit_distortion(amplitude, gain):
    """Rapp and Saleh parameters from input amplitudes and complex gains normalised to the small signal."""
    amplitude, gain = np.asarray(amplitude, float), np.asarray(gain, complex)
    if len(amplitude) < 6 or np.any(amplitude <= 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("AM-AM fit needs at least six positive amplitudes and finite gains")
    magnitude, phase = np.abs(gain), np.unwrap(np.angle(gain))
    if magnitude.min() > 0.97:
        raise MeasureError("the ramp never compresses the stage by 0.25 dB")

    # Rapp in dB, so the small and the large levels weigh alike
    def rapp_db(level, log_saturation, smoothness):
        return 20 * np.log10(rapp(level, np.exp(log_saturation), smoothness))

    guess = np.log(amplitude[np.argmin(np.abs(magnitude - 10 ** (-1 / 20)))] * 1.5)
    (log_saturation, smoothness), _ = curve_fit(rapp_db, amplitude, 20 * np.log10(magnitude), p0=[guess, 2.0],
                                                bounds=([-10, 0.3], [5, 20]))
    # a start on the bound beta = 0 leaves the solver where it began
    scale = amplitude.max()
    (alpha, beta), _ = curve_fit(lambda level, a, b: saleh_phase(level / scale, a, b), amplitude, phase,
                                 p0=[phase[-1] or 1e-3, 0.1], bounds=([-20, 0], [20, 50]))
    return Distortion(float(np.exp(log_saturation)), float(smoothness), float(alpha / scale ** 2), float(beta / scale ** 2))


# ---------------------------------------------------------------- linear two-ports
def load_reflection(frequency, ohms=LOAD_OHMS, farads=LOAD_SIDE_FARADS, z0=Z_DIFF):
    """Differential reflection of the load, whose side capacitors are in series across it."""
    admittance = 1 / ohms + 2j * np.pi * np.asarray(frequency) * farads / 2
    impedance = 1 / admittance
    return (impedance - z0) / (impedance + z0)


def network(freq, s, name):
    frequency = skrf.Frequency.from_f(np.asarray(freq), unit="Hz")
    return skrf.Network(frequency=frequency, s=np.asarray(s), z0=Z_DIFF, name=name)


@dataclass
class Stage:
    """A differential two-port and the compression of its voltage gain."""

    network: skrf.Network
    distortion: Distortion


def cascade(*networks):
    """Cascade of two-ports, first to last."""
    total = networks[0]
    for following in networks[1:]:
        total = total ** following
    return total


def node_gains(first, second, frequency=None, gamma_load=None):
    """Voltage at the input, the split and the output for a unit source EMF.

    The source is 100 ohm differential, so it launches a1 = E / (2 sqrt Z0),
    and the node voltage of a port is sqrt Z0 (a + b).
    """
    freq = first.frequency.f if frequency is None else np.asarray(frequency, float)
    s_a, s_b = (interpolate_s(item, freq) for item in (first, second))
    gamma_load = load_reflection(freq) if gamma_load is None else gamma_load
    root = np.sqrt(Z_DIFF)

    # reflections looking into the driver and into the VGA
    gamma_b = s_b[:, 0, 0] + s_b[:, 0, 1] * s_b[:, 1, 0] * gamma_load / (1 - s_b[:, 1, 1] * gamma_load)
    gamma_in = s_a[:, 0, 0] + s_a[:, 0, 1] * s_a[:, 1, 0] * gamma_b / (1 - s_a[:, 1, 1] * gamma_b)

    incident = 1 / (2 * root)
    into_driver = s_a[:, 1, 0] * incident / (1 - s_a[:, 1, 1] * gamma_b)
    out_of_driver = s_b[:, 1, 0] * into_driver / (1 - s_b[:, 1, 1] * gamma_load)
    return (root * incident * (1 + gamma_in),
            root * into_driver * (1 + gamma_b),
            root * out_of_driver * (1 + gamma_load))


def interpolate_s(item, freq):
    """S matrices of a network at other frequencies inside its sweep, by cubic splines."""
    grid = item.frequency.f
    if np.array_equal(grid, freq):
        return item.s
    if freq.min() < grid[0] or freq.max() > grid[-1]:
        raise MeasureError("a frequency lies outside the stage's sweep")
    spline = CubicSpline(grid, item.s, axis=0)
    return spline(freq)


# ---------------------------------------------------------------- cascaded model
@dataclass
class Chain:
    """VGA stage and driver of one code and corner."""

    vga: Stage
    driver: Stage

    def linear(self):
        return cascade(self.vga.network, self.driver.network)

    def s21(self, frequency):
        """Gain into the PA's resistor, with its 30 fF a side, as the sparam bench reads it."""
        _, _, output = node_gains(self.vga.network, self.driver.network, [frequency])
        return complex(2 * output[0])

    def response(self, frequencies):
        """Voltage gains of the VGA stage and the driver, and the input node's gain from the source EMF."""
        inputs, split, output = node_gains(self.vga.network, self.driver.network, frequencies)
        return inputs, split / inputs, output / split

    def envelope(self, source, response):
        """Output envelope for a source EMF envelope whose FFT bins sit at the
        frequencies of the response."""
        inputs, vga_gain, driver_gain = response
        at_input = np.fft.ifft(np.fft.fft(source) * inputs)
        at_split = self.vga.distortion(at_input) * np.fft.ifft(np.fft.fft(at_input) * vga_gain)
        return self.driver.distortion(at_split) * np.fft.ifft(np.fft.fft(at_split) * driver_gain)

    def tone(self, source_volts, frequency):
        """Output phasor for a CW source EMF phasor (V peak, differential)."""
        inputs, split, output = (value[0] for value in node_gains(self.vga.network, self.driver.network, [frequency]))
        at_input = inputs * np.asarray(source_volts)
        at_split = self.vga.distortion(at_input) * at_input * split / inputs
        return self.driver.distortion(at_split) * at_split * output / split


def available_dbm(source_volts):
    """Available power of a 100 ohm source of the given EMF (V peak)."""
    return dbm(np.abs(source_volts) / 2, Z_DIFF)


def output_dbm(output_volts):
    return dbm(np.abs(output_volts), LOAD_OHMS)


def output_p1db_dbm(chain, frequency, low_dbm=-50.0, high_dbm=20.0):
    """Output power at which the model's gain is 1 dB below its small-signal value."""
    def emf(level_dbm):
        return np.sqrt(8 * Z_DIFF * 1e-3 * 10 ** (level_dbm / 10))

    small = output_dbm(chain.tone(emf(low_dbm), frequency)) - low_dbm

    def compression(level_dbm):
        return small - (output_dbm(chain.tone(emf(level_dbm), frequency)) - level_dbm) - 1

    if compression(high_dbm) < 0:
        raise MeasureError(f"the model does not compress by 1 dB below {high_dbm:g} dBm available")
    level = brentq(compression, low_dbm, high_dbm, xtol=1e-6)
    return float(output_dbm(chain.tone(emf(level), frequency)))
