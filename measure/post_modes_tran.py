# ----------------------------------------------------------------------------
# post_modes_tran.py         Figures of the modes_tran bench
# ----------------------------------------------------------------------------

import numpy as np

from .table import MeasureError, post_main, read_run
from .tone import crossing, envelope_db

TONE = 28e9
WINDOW = 4 / TONE
SPAN = 2.5e-9
GUARD = 0.5e-9
TOLERANCE_DB = 0.1
CHANGES = ("boundary", "crossing", "att")
LATENCY = 10e-9
RAISE_DELAY = 10e-9

PINS = ("seg0", "seg1", "seg2", "seg3", "fine", "att")
OUTPUTS = ("en0", "en1", "en2", "en3", "en4", "fine_en", "att_en")
SIGNALS = {"time": "time", "sp": "v(sp)", "sn": "v(sn)", "out_p": "v(rf_out_p)", "out_n": "v(rf_out_n)"}
SIGNALS |= {pin: f"v({pin})" for pin in PINS}
SIGNALS |= {output: f"v(xdut.{output})" for output in OUTPUTS}


def first_edge(time, vectors, names, level, after):
    """Earliest crossing of level by any of the named vectors after a time."""
    edges = []
    for name in names:
        try:
            edges.append(crossing(time, vectors[name], level, after=after))
        except MeasureError:
            pass
    if not edges:
        raise MeasureError(f"none of {', '.join(names)} moves after {after * 1e9:.2f} ns")
    return min(edges)


def change_starts(run, count=len(CHANGES)):
    """First sequencer output edge of each change.

    The sequencer answers a pin edge three or more clock cycles later, after
    the next pin edge may already have come, and its raising controls follow
    the lowering ones by RAISE_DELAY. A change therefore starts at the first
    output edge that is both LATENCY after its own pin edge and past the
    previous change's raising step.
    """
    time = run["time"]
    half = float(np.max([np.max(run[pin]) for pin in PINS])) / 2
    starts, pins = [], time[0]
    for _ in range(count):
        pins = first_edge(time, run, PINS, half, pins + (1e-9 if starts else 0.0))
        earliest = pins + LATENCY
        if starts:
            earliest = max(earliest, starts[-1] + RAISE_DELAY + 1e-9)
        starts.append(first_edge(time, run, OUTPUTS, half, earliest))
    if np.any(np.diff(starts) <= SPAN + GUARD):
        raise MeasureError("the changes are too close for a gain span")
    return starts


def state_gain(run, end):
    """Gain over the span that ends a guard before end."""
    _, gain = envelope_db(run["time"], run["out_p"] - run["out_n"], run["sp"] - run["sn"], TONE,
                          end - GUARD - SPAN, end - GUARD, SPAN)
    return float(gain[0])


def change_figures(run, start, end, old, new):
    """Settling to within TOLERANCE_DB of new, and excursions beyond old and new.

    Settling runs from the first sequencer output edge of the change to the
    end of the last window outside the tolerance. An excursion is zero when
    the gain never leaves the range of the two states.
    """
    centres, gains = envelope_db(run["time"], run["out_p"] - run["out_n"], run["sp"] - run["sn"], TONE,
                                 start, end - GUARD, WINDOW)
    outside = np.nonzero(np.abs(gains - new) > TOLERANCE_DB)[0]
    settle = 0.0 if len(outside) == 0 else centres[outside[-1]] + WINDOW / 2 - start
    if len(outside) and outside[-1] == len(gains) - 1:
        raise MeasureError(f"the gain has not settled {(end - start) * 1e9:.1f} ns after the change at {start * 1e9:.2f} ns")
    return settle, max(0.0, float(np.max(gains)) - max(old, new)), max(0.0, min(old, new) - float(np.min(gains)))


def modes_tran_figures(run):
    time = run["time"]
    starts = change_starts(run)
    ends = [*starts[1:], time[-1] + GUARD]
    gains = [state_gain(run, starts[0])] + [state_gain(run, end) for end in ends]
    figures = {}
    for index, name in enumerate(CHANGES):
        settle, over, under = change_figures(run, starts[index], ends[index], gains[index], gains[index + 1])
        figures[f"{name}_settle_ns"] = settle * 1e9
        figures[f"{name}_over_db"] = over
        figures[f"{name}_under_db"] = under
    figures["settle_max_ns"] = max(figures[f"{name}_settle_ns"] for name in CHANGES)
    figures["over_max_db"] = max(figures[f"{name}_over_db"] for name in CHANGES)
    figures["under_max_db"] = max(figures[f"{name}_under_db"] for name in CHANGES)
    return figures


def figures(folder):
    return modes_tran_figures(read_run(folder / "modes_tran.txt", SIGNALS))


def main():
    post_main("modes_tran", figures)


if __name__ == "__main__":
    main()
