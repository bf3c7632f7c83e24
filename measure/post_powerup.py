# ----------------------------------------------------------------------------
# post_powerup.py            Figures of the powerup bench
# ----------------------------------------------------------------------------

import numpy as np

from .lines import SEGMENTS, line_error_mv, reverse_vbe_max
from .table import MeasureError, post_main, read_run
from .tone import average, crossing, envelope_db, settle_time

TONE = 28e9
WINDOW = 0.5e-9
FINAL = 5e-9
TOLERANCE_DB = 0.5

SIGNALS = {"time": "time", "sp": "v(sp)", "sn": "v(sn)", "out_p": "v(rf_out_p)", "out_n": "v(rf_out_n)", "pd": "v(pd)",
           "vdd": "v(vdd)", "vdd_src": "v(vdd_src)", "logic_src": "v(logic_src)",
           "i_vdd": "i(vvdd)", "i_logic": "i(vvdd_logic)", "i_ref": "i(vref)",
           "bias_en_h": "v(xdut.bias_en_h)", "vl": "v(xdut.vl)", "cp": "v(xdut.xvga.cp)", "cn": "v(xdut.xvga.cn)"}
SIGNALS |= {f"{kind}{segment}": f"v(xdut.{kind}{segment})" for kind in ("en_h", "so", "sd") for segment in range(SEGMENTS)}


def tone_start(time, source):
    """First time the source tone exceeds a hundredth of its peak."""
    loud = np.nonzero(np.abs(source) > 0.01 * np.max(np.abs(source)))[0]
    if len(loud) == 0:
        raise MeasureError("the source tone never starts")
    return float(time[loud[0]])


def power_down_edges(run):
    """Rise and fall of pd and the fall of bias_en_h, in s."""
    time = run["time"]
    half_logic = float(np.median(run["logic_src"])) / 2
    pd_rise = crossing(time, run["pd"], half_logic, rising=True)
    pd_fall = crossing(time, run["pd"], half_logic, after=pd_rise, rising=False)
    bias_off = crossing(time, run["bias_en_h"], float(np.median(run["vdd"])) / 2, after=pd_rise, rising=False)
    return pd_rise, pd_fall, bias_off


def powerup_figures(run):
    time = run["time"]
    pd_rise, pd_fall, _ = power_down_edges(run)

    # settling after release, gain against the final windows
    tone = tone_start(time, run["sp"] - run["sn"])
    centres, gains = envelope_db(time, run["out_p"] - run["out_n"], run["sp"] - run["sn"], TONE,
                                 max(pd_fall, tone), time[-1], WINDOW)
    final = float(np.mean(gains[centres > time[-1] - FINAL]))
    settle = settle_time(centres, gains, final, TOLERANCE_DB, pd_fall)
    if not np.any(np.abs(gains - final) > TOLERANCE_DB):
        raise MeasureError("the gain is already settled when the tone starts, so the settling time is not measured")

    # both supplies and the reference, over the final windows
    start = time[-1] - FINAL
    power = -(average(time, run["vdd_src"] * run["i_vdd"], start, time[-1])
              + average(time, run["logic_src"] * run["i_logic"], start, time[-1])
              + average(time, run["vdd_src"] * run["i_ref"], start, time[-1]))
    return {
        "settle_ns": settle * 1e9,
        "gain_db": final,
        "power_mw": power * 1e3,
        "line_error_mv": line_error_mv(time, run),
        "line_release_mv": line_error_mv(time, run, release=True),
        "reverse_vbe_max_v": reverse_vbe_max(time, run, ("cp", "cn"), pd_rise, pd_fall),
    }


def figures(folder):
    return powerup_figures(read_run(folder / "powerup.txt", SIGNALS))


def main():
    post_main("powerup", figures)


if __name__ == "__main__":
    main()
