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

# AM-AM fits
MIN_LEVELS = 5
LINEAR_DB = 0.02


# ---------------------------------------------------------------- AM-AM and AM-PM
def rapp(amplitude, saturation, smoothness):
    """Rapp gain compression |G(A)| / G0 = (1 + (A / A_sat)^2p)^(-1/2p), A at the input."""
    # in logarithms, so that a large p (a hard limiter) does not overflow
    with np.errstate(divide="ignore"):
        power = 2 * smoothness * np.log(np.asarray(amplitude, float) / saturation)
    return np.exp(-np.logaddexp(0, power) / (2 * smoothness))


def saleh_phase(amplitude, alpha, beta, power=2.0):
    """Saleh phase shift alpha A^q / (1 + beta A^q) in radians, with Saleh's q = 2 unless given."""
    raised = np.asarray(amplitude, float) ** power
    return alpha * raised / (1 + beta * raised)


@dataclass
class Distortion:
    """Memoryless compression of one stage against its input amplitude (V peak, differential)."""

    saturation: float = np.inf
    smoothness: float = 2.0
    alpha: float = 0.0
    beta: float = 0.0
    power: float = 2.0

    def __call__(self, amplitude):
        amplitude = np.abs(amplitude)
        phase = saleh_phase(amplitude, self.alpha, self.beta, self.power)
        return rapp(amplitude, self.saturation, self.smoothness) * np.exp(1j * phase)


def fit_distortion(amplitude, gain):
    """Rapp and Saleh parameters from input amplitudes and complex gains normalised to the small signal.

    The AM-PM's power is fitted too: the driver's phase grows as about the
    third power of its input, where Saleh's square missed it by 1.5 degrees
    on both sides. A stage that stays within LINEAR_DB of its small-signal
    gain (the attenuator) keeps an infinite saturation, and only its AM-PM
    is fitted. The core's own compression is checked apart.
    """
    amplitude, gain = np.asarray(amplitude, float), np.asarray(gain, complex)
    if len(amplitude) < MIN_LEVELS or amplitude.shape != gain.shape:
        raise MeasureError(f"AM-AM fit needs at least {MIN_LEVELS} levels with one gain each")
    if np.any(amplitude <= 0) or not np.all(np.isfinite(amplitude)) or not np.all(np.isfinite(gain)):
        raise MeasureError("AM-AM fit needs positive amplitudes and finite gains")
    magnitude, phase = np.abs(gain), np.unwrap(np.angle(gain))
    compression_db = -20 * np.log10(magnitude.min())

    saturation, smoothness = np.inf, 2.0
    if compression_db > LINEAR_DB:
        # Rapp in dB, so the small and the large levels weigh alike
        def rapp_db(level, log_saturation, smoothness):
            return 20 * np.log10(rapp(level, np.exp(log_saturation), smoothness))

        guess = np.log(amplitude[np.argmin(np.abs(magnitude - 10 ** (-1 / 20)))] * 1.5)
        (log_saturation, smoothness), _ = curve_fit(rapp_db, amplitude, 20 * np.log10(magnitude),
                                                    p0=[np.clip(guess, -9, 4), 2.0], bounds=([-10, 0.3], [5, 20]))
        saturation = float(np.exp(log_saturation))

    # a start on the bound beta = 0 leaves the solver where it began
    scale = amplitude.max()
    (alpha, beta, power), _ = curve_fit(lambda level, a, b, q: saleh_phase(level / scale, a, b, q), amplitude, phase,
                                        p0=[phase[-1] or 1e-3, 0.1, 2.0], bounds=([-20, 0, 1], [20, 50, 8]))
    return Distortion(saturation, float(smoothness), float(alpha / scale ** power), float(beta / scale ** power),
                      float(power))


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


def node_gains(networks, frequency=None, gamma_load=None):
    """Voltage at the input and at the output of every stage for a unit source EMF.

    The source is 100 ohm differential, so it launches a1 = E / (2 sqrt Z0),
    and the node voltage of a port is sqrt Z0 (a + b).
    """
    freq = networks[0].frequency.f if frequency is None else np.asarray(frequency, float)
    matrices = [interpolate_s(item, freq) for item in networks]
    gamma_load = load_reflection(freq) if gamma_load is None else gamma_load
    root = np.sqrt(Z_DIFF)

    # reflections looking into each stage, from the load back
    gammas = [gamma_load]
    for s in reversed(matrices):
        following = gammas[0]
        gammas.insert(0, s[:, 0, 0] + s[:, 0, 1] * s[:, 1, 0] * following / (1 - s[:, 1, 1] * following))

    incident = np.full(len(freq), 1 / (2 * root), complex)
    nodes = [root * incident * (1 + gammas[0])]
    for s, following in zip(matrices, gammas[1:]):
        incident = s[:, 1, 0] * incident / (1 - s[:, 1, 1] * following)
        nodes.append(root * incident * (1 + following))
    return nodes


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
    """Stages of one state and corner, from the input pins to the output pins."""

    stages: dict

    def linear(self):
        return cascade(*(stage.network for stage in self.stages.values()))

    def nodes(self, frequencies):
        return node_gains([stage.network for stage in self.stages.values()], np.asarray(frequencies, float))

    def s21(self, frequency):
        """Gain into the PA's resistor, with its 30 fF a side, as the sparam bench reads it."""
        return complex(2 * self.nodes([frequency])[-1][0])

    def response(self, frequencies):
        """The input node's gain from the source EMF, and the voltage gain of every stage."""
        nodes = self.nodes(frequencies)
        return nodes[0], [after / before for before, after in zip(nodes[:-1], nodes[1:])]

    def envelope(self, source, response):
        """Output envelope for a source EMF envelope whose FFT bins sit at the
        frequencies of the response."""
        inputs, gains = response
        signal = np.fft.ifft(np.fft.fft(source) * inputs)
        for stage, gain in zip(self.stages.values(), gains):
            signal = stage.distortion(signal) * np.fft.ifft(np.fft.fft(signal) * gain)
        return signal

    def tone(self, source_volts, frequency):
        """Output phasor for a CW source EMF phasor (V peak, differential)."""
        return self.tone_through(source_volts, [value[0] for value in self.nodes([frequency])])

    def tone_through(self, source_volts, nodes):
        """Output phasor for a CW source EMF phasor, given the chain's node gains at the tone."""
        signal = nodes[0] * np.asarray(source_volts)
        for stage, before, after in zip(self.stages.values(), nodes[:-1], nodes[1:]):
            signal = stage.distortion(signal) * signal * after / before
        return signal


def available_dbm(source_volts):
    """Available power of a 100 ohm source of the given EMF (V peak)."""
    return dbm(np.abs(source_volts) / 2, Z_DIFF)


def output_dbm(output_volts):
    return dbm(np.abs(output_volts), LOAD_OHMS)


def output_p1db_dbm(chain, frequency, low_dbm=-50.0, high_dbm=20.0):
    """Output power at which the model's gain is 1 dB below its small-signal value."""
    nodes = [value[0] for value in chain.nodes([frequency])]

    def emf(level_dbm):
        return np.sqrt(8 * Z_DIFF * 1e-3 * 10 ** (level_dbm / 10))

    def gain_db(level_dbm):
        return output_dbm(chain.tone_through(emf(level_dbm), nodes)) - level_dbm

    small = gain_db(low_dbm)

    def compression(level_dbm):
        return small - gain_db(level_dbm) - 1

    if compression(high_dbm) < 0:
        raise MeasureError(f"the model does not compress by 1 dB below {high_dbm:g} dBm available")
    level = brentq(compression, low_dbm, high_dbm, xtol=1e-6)
    return float(output_dbm(chain.tone_through(emf(level), nodes)))
