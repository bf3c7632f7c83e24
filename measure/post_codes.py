# ----------------------------------------------------------------------------
# post_codes.py              Figures of the codes bench
# ----------------------------------------------------------------------------

import numpy as np

from .lines import SEGMENTS, line_error_mv
from .table import MeasureError, post_main, read_run
from .tone import crossing, envelope_db

TONE = 28e9
STEP_DB = 2.0
SPAN = 2.5e-9
GUARD = 0.5e-9
SPIKE_BEFORE = 0.5e-9
SPIKE_AFTER = 4e-9
SPIKE_WINDOW = 4 / TONE

SIGNALS = {"time": "time", "sp": "v(sp)", "sn": "v(sn)", "out_p": "v(rf_out_p)", "out_n": "v(rf_out_n)", "vdd": "v(vdd)",
           "bias_en_h": "v(xdut.bias_en_h)", "vl": "v(xdut.vl)"}
SIGNALS |= {f"seg{bit}": f"v(seg{bit})" for bit in range(4)}
SIGNALS |= {f"{kind}{segment}": f"v(xdut.{kind}{segment})" for kind in ("en_h", "so", "sd") for segment in range(SEGMENTS)}


def enable_edges(run):
    """Falling edges of en_h4 to en_h1, each after its own seg edge.

    seg[3] falls first and seg[0] last, and each drops the segment of the
    enable that must follow it in the same order.
    """
    time = run["time"]
    half_logic = float(np.max(run["seg0"])) / 2
    half = float(np.median(run["vdd"])) / 2
    seg_edges = [crossing(time, run[f"seg{bit}"], half_logic, rising=False) for bit in (3, 2, 1, 0)]
    return [crossing(time, run[f"en_h{segment}"], half, after=seg_edge, rising=False)
            for segment, seg_edge in zip((4, 3, 2, 1), seg_edges)]


def code_gains(run, edges):
    """Gain of each code over the span that ends just before the next code's lines switch, and at the run's end."""
    time = run["time"]
    if np.any(np.diff(edges) <= SPAN + GUARD + SPIKE_AFTER):
        raise MeasureError("the code changes are too close for a gain span")
    gains = []
    for end in [*edges, time[-1] + GUARD]:
        _, gain = envelope_db(time, run["out_p"] - run["out_n"], run["sp"] - run["sn"], TONE, end - GUARD - SPAN, end - GUARD, SPAN)
        gains.append(float(gain[0]))
    return gains


def spike_db(run, edges, gains):
    """Largest gain excursion beyond the two codes around each change, in short windows."""
    time = run["time"]
    worst = 0.0
    for edge, old, new in zip(edges, gains[:-1], gains[1:]):
        _, short = envelope_db(time, run["out_p"] - run["out_n"], run["sp"] - run["sn"], TONE,
                               edge - SPIKE_BEFORE, edge + SPIKE_AFTER, SPIKE_WINDOW)
        worst = max(worst, float(np.max(short)) - max(old, new), min(old, new) - float(np.min(short)))
    return worst


def codes_figures(run):
    edges = enable_edges(run)
    gains = code_gains(run, edges)
    steps = -np.diff(gains)
    return {
        "step_error_db": float(np.max(np.abs(steps - STEP_DB))),
        "step_min_db": float(steps.min()),
        "step_max_db": float(steps.max()),
        "gain_max_db": gains[0],
        "spike_db": spike_db(run, edges, gains),
        "line_error_mv": line_error_mv(run["time"], run),
    }


def figures(folder):
    return codes_figures(read_run(folder / "codes.txt", SIGNALS))


def main():
    post_main("codes", figures)


if __name__ == "__main__":
    main()
