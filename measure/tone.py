# ----------------------------------------------------------------------------
# tone.py                    Tone phasors and envelopes from transients
# ----------------------------------------------------------------------------

import numpy as np

from .table import MeasureError


def tone_phasor(time, signal, frequency, start, stop, points_per_period=32):
    """Complex amplitude of one tone over a window, by a least-squares fit of
    offset, cosine and sine on a uniform resampling of the window."""
    time = np.asarray(time)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    periods = (stop - start) * frequency
    if periods < 1 - 1e-6:
        raise MeasureError("the window holds less than one period")
    grid = np.linspace(start, stop, int(np.ceil(periods * points_per_period)) + 1)
    sampled = np.interp(grid, time, np.asarray(signal))
    basis = np.stack([np.ones_like(grid), np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)], 1)
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return cosine - 1j * sine


def tone_phasor_on_points(time, signal, frequency, start, stop):
    """Complex amplitude of one tone over a window, by a least-squares fit of
    offset, cosine and sine on the run's own time points.

    For a run at a fixed step, where linear resampling would take about
    0.13 dB off a 28 GHz tone at 14 points a period.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    if (stop - start) * frequency < 1 - 1e-6:
        raise MeasureError("the window holds less than one period")
    inside = (time >= start) & (time <= stop)
    points = time[inside]
    basis = np.stack([np.ones_like(points), np.cos(2 * np.pi * frequency * points), np.sin(2 * np.pi * frequency * points)], 1)
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    return cosine - 1j * sine


def envelope_db(time, output, source, frequency, start, stop, window):
    """Gain 20 log10(2 |output| / |source|) in consecutive windows, with their centres."""
    time = np.asarray(time)
    edges = np.arange(start, stop - window * (1 - 1e-9), window)
    if len(edges) == 0:
        raise MeasureError("no whole window fits in the span")
    gains = []
    for edge in edges:
        # A window that ends on the last sample can land past it by rounding,
        # so an overshoot of a millionth of a window is clipped to the run.
        end = edge + window
        if time[-1] < end <= time[-1] + window * 1e-6:
            end = time[-1]
        out = tone_phasor(time, output, frequency, edge, end)
        into = tone_phasor(time, source, frequency, edge, end)
        if abs(into) == 0:
            raise MeasureError("the source tone is zero")
        gains.append(20 * np.log10(2 * abs(out) / abs(into)))
    return edges + window / 2, np.array(gains)


def settle_time(centres, gains, final, tolerance, release):
    """Time from release until the gain stays within tolerance of final.

    A window counts from its centre. Where the last window misses, the gain never
    settled and MeasureError is raised.
    """
    centres, gains = np.asarray(centres), np.asarray(gains)
    outside = np.abs(gains - final) > tolerance
    if outside[-1]:
        raise MeasureError("the gain is outside its tolerance at the end of the run")
    late = centres[outside]
    settled = max(late.max(), release) if len(late) else release
    return settled - release


def crossing(time, signal, level, after=0.0, rising=None):
    """First time after 'after' at which the signal crosses level, interpolated."""
    time, signal = np.asarray(time), np.asarray(signal)
    above = signal > level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if time[index + 1] <= after or rising is not None and above[index + 1] != rising:
            continue
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        if moment > after:
            return moment
    raise MeasureError(f"the signal never crosses {level:g} after {after:g} s")


def average(time, signal, start, stop):
    """Time average over a window, by the trapezoid rule."""
    time, signal = np.asarray(time), np.asarray(signal)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))
