# ----------------------------------------------------------------------------
# sparam.py                  Mixed-mode S-parameters, gain steps, mu
# ----------------------------------------------------------------------------

import numpy as np

from .table import MeasureError

Z_DIFF = 100.0


def differential_waves(v_p, v_n, i_p, i_n, z_diff=Z_DIFF):
    """Incident and reflected differential power waves at a port.

    Currents flow into the circuit at each pin. With Vd = Vp - Vn and
    Id = (Ip - In) / 2, a = (Vd + Z Id) / (2 sqrt Z) and b = (Vd - Z Id) / (2 sqrt Z).
    """
    v_d = np.asarray(v_p) - np.asarray(v_n)
    i_d = (np.asarray(i_p) - np.asarray(i_n)) / 2
    root = 2 * np.sqrt(z_diff)
    return (v_d + z_diff * i_d) / root, (v_d - z_diff * i_d) / root


def two_port(forward, reverse):
    """S matrices (n, 2, 2) from two drives, each given as (a1, b1, a2, b2).

    B = S A, with the forward and reverse drives as the columns of A and B, so
    the ports need not be perfectly terminated.
    """
    a = np.stack([np.stack([forward[0], reverse[0]], -1), np.stack([forward[2], reverse[2]], -1)], -2)
    b = np.stack([np.stack([forward[1], reverse[1]], -1), np.stack([forward[3], reverse[3]], -1)], -2)
    if np.any(np.abs(np.linalg.det(a)) < 1e-30):
        raise MeasureError("the two drives do not excite independent waves")
    return b @ np.linalg.inv(a)


def mu_factor(s):
    """Edwards-Sinsky mu of each 2 x 2 matrix: the distance from the centre of
    the Smith chart to the nearest unstable load, as seen at the input."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db20(value):
    return 20 * np.log10(np.abs(value))


def gain_steps_db(gains):
    """Steps between successive codes (rows of gains, highest gain first), in dB."""
    levels = db20(np.asarray(gains))
    if levels.ndim != 2 or levels.shape[0] < 2:
        raise MeasureError("gain steps need at least two codes")
    return levels[:-1] - levels[1:]


def phase_spread_deg(gains):
    """Spread of the insertion phase over the codes, each taken against the first."""
    gains = np.asarray(gains)
    relative = np.angle(gains / gains[0], deg=True)
    return float(np.max(relative) - np.min(relative))


def value_at(freq, values, frequency):
    """Linear interpolation of complex values at one frequency inside the sweep."""
    freq = np.asarray(freq)
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep")
    values = np.asarray(values)
    return np.interp(frequency, freq, values.real) + 1j * np.interp(frequency, freq, values.imag)


def band(freq, low, high):
    """Boolean mask of the sweep's points from low to high, which must hold some."""
    mask = (np.asarray(freq) >= low * (1 - 1e-9)) & (np.asarray(freq) <= high * (1 + 1e-9))
    if mask.sum() < 2:
        raise MeasureError(f"the sweep holds fewer than two points from {low:g} to {high:g} Hz")
    return mask
