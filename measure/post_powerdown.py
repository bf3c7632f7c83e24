# ----------------------------------------------------------------------------
# post_powerdown.py          Figures of the powerdown bench
# ----------------------------------------------------------------------------

import numpy as np

from .table import MeasureError, post_main, read_run
from .tone import average, crossing

PD_FLAT = 80e-9
PD_FLATNESS = 0.1

SIGNALS = {"time": "time", "pd": "v(pd)", "vdd": "v(vdd)", "logic_src": "v(logic_src)",
           "i_vdd": "i(vvdd)", "bias_en_h": "v(xdut.bias_en_h)"}


def settled_current(time, current, bias_off, end):
    """Mean current over the last PD_FLAT of power-down before end, which must be flat.

    The halves of the window may differ by PD_FLATNESS of the larger one at
    most, because a current still decaying from the clamps' action is not
    the power-down current.
    """
    start = end - PD_FLAT
    if start <= bias_off:
        raise MeasureError("power-down is too short for a settled current window")
    middle = start + PD_FLAT / 2
    first, second = average(time, current, start, middle), average(time, current, middle, end)
    if abs(first - second) > PD_FLATNESS * max(abs(first), abs(second)):
        raise MeasureError(f"the power-down current is not flat: {first:.4g} A then {second:.4g} A")
    return (first + second) / 2


def entry_edges(run):
    """Rise of pd and fall of bias_en_h, in s. pd must stay high to the end."""
    time = run["time"]
    half_logic = float(np.median(run["logic_src"])) / 2
    pd_rise = crossing(time, run["pd"], half_logic, rising=True)
    if np.any(run["pd"][time > pd_rise] < half_logic):
        raise MeasureError("pd falls again before the end of the run")
    bias_off = crossing(time, run["bias_en_h"], float(np.median(run["vdd"])) / 2, after=pd_rise, rising=False)
    return pd_rise, bias_off


def powerdown_figures(run):
    _, bias_off = entry_edges(run)
    current = settled_current(run["time"], -run["i_vdd"], bias_off, run["time"][-1])
    return {"pd_current_ua": current * 1e6}


def figures(folder):
    return powerdown_figures(read_run(folder / "powerdown.txt", SIGNALS))


def main():
    post_main("powerdown", figures)


if __name__ == "__main__":
    main()
