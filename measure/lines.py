# ----------------------------------------------------------------------------
# lines.py                   Steering-line levels after each switch
# ----------------------------------------------------------------------------

import numpy as np

from .table import MeasureError
from .tone import crossing

SEGMENTS = 5


def switch_times(time, signal, level):
    """Every time the signal crosses level, in either direction."""
    times, after = [], -np.inf
    while True:
        try:
            after = crossing(time, signal, level, after=after)
        except MeasureError:
            return times
        times.append(after)


def line_error_mv(time, vectors, delay=2e-9, release=False):
    """Largest distance of any so or sd line from its level, delay after a switch.

    A switch is an edge of en_h<k> while bias_en_h is high. With release, the
    events are instead the rises of bias_en_h, which let every line go from
    vss to its level. so<k> belongs at vdd while en_h<k> is high and at vl
    otherwise, and sd<k> the other way.
    """
    time = np.asarray(time)
    vdd, bias = vectors["vdd"], vectors["bias_en_h"]
    half = float(np.median(vdd)) / 2
    if release:
        events = [(moment, segment) for moment in switch_times(time, bias, half)
                  if np.interp(moment + 1e-12, time, bias) > half for segment in range(SEGMENTS)]
    else:
        events = [(moment, segment) for segment in range(SEGMENTS)
                  for moment in switch_times(time, vectors[f"en_h{segment}"], half)
                  if np.interp(moment, time, bias) > half]
    if not events:
        raise MeasureError("no steering line switched")

    worst = 0.0
    for moment, segment in events:
        probe = moment + delay
        if probe > time[-1]:
            raise MeasureError(f"a line switched {delay:g} s or less before the end of the run")
        at = {name: np.interp(probe, time, vectors[name]) for name in ("vdd", "vl", f"en_h{segment}", f"so{segment}", f"sd{segment}")}
        high, low = (at["vdd"], at["vl"]) if at[f"en_h{segment}"] > half else (at["vl"], at["vdd"])
        worst = max(worst, abs(at[f"so{segment}"] - high), abs(at[f"sd{segment}"] - low))
    return 1e3 * worst


def reverse_vbe_max(time, vectors, emitters, start, stop):
    """Largest emitter-over-base voltage of the array's devices in a window."""
    time = np.asarray(time)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the power-down entry window holds no points")
    lines = [vectors[f"{kind}{segment}"][inside] for kind in ("so", "sd") for segment in range(SEGMENTS)]
    return float(max((vectors[emitter][inside] - line).max() for emitter in emitters for line in lines))
