# ----------------------------------------------------------------------------
# post_powerup.py            Figures of the powerup bench
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .lines import SEGMENTS, line_error_mv, reverse_vbe_max
from .table import MeasureError, post_main, read_run
from .tone import average, crossing, envelope_db, settle_time

TONE = 28e9
WINDOW = 0.5e-9
FINAL = 5e-9
TOLERANCE_DB = 0.5
BURST_GAP = 1e-9
BURST_LEAD = 1e-9
STILL_V = 1e-3

SIGNALS = {"time": "time", "sp": "v(sp)", "sn": "v(sn)", "out_p": "v(rf_out_p)", "out_n": "v(rf_out_n)", "pd": "v(pd)",
           "vdd": "v(vdd)", "vdd_src": "v(vdd_src)", "logic_src": "v(logic_src)",
           "i_vdd": "i(vvdd)", "i_logic": "i(vvdd_logic)", "i_ref": "i(vref)",
           "bias_en_h": "v(xdut.bias_en_h)", "vl": "v(xdut.vl)", "cp": "v(xdut.xvga.cp)", "cn": "v(xdut.xvga.cn)",
           "mid_p": "v(xdut.xatt.mid_p)", "mid_n": "v(xdut.xatt.mid_n)"}
SIGNALS |= {f"{kind}{segment}": f"v(xdut.{kind}{segment})" for kind in ("en_h", "so", "sd") for segment in range(SEGMENTS)}


def tone_bursts(time, source, gap=BURST_GAP):
    """Start and end of each burst of the source tone, bursts being runs of
    samples above a hundredth of the peak with no quiet span longer than gap."""
    time, source = np.asarray(time), np.abs(np.asarray(source))
    loud = np.nonzero(source > 0.01 * np.max(source))[0] if len(source) else []
    if len(loud) == 0:
        raise MeasureError("the source tone never starts")
    breaks = np.nonzero(np.diff(time[loud]) > gap)[0]
    starts = np.concatenate([[loud[0]], loud[breaks + 1]])
    stops = np.concatenate([loud[breaks], [loud[-1]]])
    return [(float(time[start]), float(time[stop])) for start, stop in zip(starts, stops)]


def release_and_entry(run):
    """Fall of pd, which releases power-down, and its next rise, in s."""
    time = run["time"]
    half_logic = float(np.median(run["logic_src"])) / 2
    if run["pd"][0] < half_logic:
        raise MeasureError("pd is low at the start, so the run does not start in power-down")
    pd_fall = crossing(time, run["pd"], half_logic, rising=False)
    pd_rise = crossing(time, run["pd"], half_logic, after=pd_fall, rising=True)
    return pd_fall, pd_rise


def held_still(time, signal, stop):
    """Largest excursion of a signal from the start of the run to stop, in V."""
    before = np.asarray(time) <= stop
    if before.sum() < 2:
        raise MeasureError("the run holds no points before pd falls")
    return float(np.ptp(np.asarray(signal)[before]))


def burst_gain(time, output, source, start, stop):
    """Window centres and gains over a burst, and the mean of its last FINAL."""
    centres, gains = envelope_db(time, output, source, TONE, start, stop, WINDOW)
    last = centres > stop - FINAL
    if last.sum() < FINAL / WINDOW - 1:
        raise MeasureError("a tone burst is shorter than its final windows")
    return centres, gains, float(np.mean(gains[last]))


class Settling(NamedTuple):
    """Release and entry times, the window centres and gains of the three
    bursts, the final and steady-state gains and the end of the last burst."""
    release: float
    entry: float
    centres: np.ndarray
    gains: np.ndarray
    final: float
    steady: float
    steady_stop: float


def settling_gains(run):
    """The settling, final and steady-state readings of a powerup run."""
    time = run["time"]
    pd_fall, pd_rise = release_and_entry(run)

    # power-down operating point at release
    if np.max(run["bias_en_h"][time <= pd_fall]) > float(np.median(run["vdd"])) / 2:
        raise MeasureError("the bias is enabled before pd falls")
    for side in ("mid_p", "mid_n"):
        if held_still(time, run[side], pd_fall) > STILL_V:
            raise MeasureError(f"the attenuator's {side} still moves before pd falls, so the run does not start "
                               "from the power-down operating point")

    # settling, final and steady-state bursts
    source, output = run["sp"] - run["sn"], run["out_p"] - run["out_n"]
    bursts = tone_bursts(time, source)
    if len(bursts) != 3:
        raise MeasureError(f"the source tone comes in {len(bursts)} bursts, not in 3")
    # the settling burst may start before the release
    edges = [pd_fall] + [edge for burst in bursts for edge in burst][1:] + [pd_rise]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("the bursts must follow the release in order and end before pd rises")
    (settle_start, settle_stop), (final_start, final_stop), (steady_start, steady_stop) = bursts
    centres, gains = envelope_db(time, output, source, TONE, max(pd_fall, settle_start), settle_stop, WINDOW)
    final_centres, final_gains, final = burst_gain(time, output, source, final_start + BURST_LEAD, final_stop)
    steady_centres, steady_gains, steady = burst_gain(time, output, source, steady_start + BURST_LEAD, steady_stop)
    return Settling(pd_fall, pd_rise, np.concatenate([centres, final_centres, steady_centres]),
                    np.concatenate([gains, final_gains, steady_gains]), final, steady, steady_stop)


def powerup_figures(run):
    time = run["time"]
    # Settling is read against the steady state. Where a burst ends outside
    # the tolerance, the figure is its last window, a bound.
    reading = settling_gains(run)
    settle = settle_time(reading.centres, reading.gains, reading.steady, TOLERANCE_DB, reading.release)
    if abs(reading.gains[0] - reading.steady) <= TOLERANCE_DB:
        raise MeasureError("the gain is already settled when the tone starts, so the settling time is not measured")

    # both supplies and the reference, over the steady state's final windows
    stop = reading.steady_stop
    start = stop - FINAL
    power = -(average(time, run["vdd_src"] * run["i_vdd"], start, stop)
              + average(time, run["logic_src"] * run["i_logic"], start, stop)
              + average(time, run["vdd_src"] * run["i_ref"], start, stop))
    return {
        "settle_ns": settle * 1e9,
        "gain_db": reading.final,
        "steady_gain_db": reading.steady,
        "final_error_db": reading.final - reading.steady,
        "power_mw": power * 1e3,
        "line_error_mv": line_error_mv(time, run),
        "line_release_mv": line_error_mv(time, run, release=True),
        "reverse_vbe_max_v": reverse_vbe_max(time, run, ("cp", "cn"), reading.entry, time[-1]),
    }


def figures(folder):
    return powerup_figures(read_run(folder / "powerup.txt", SIGNALS))


def main():
    post_main("powerup", figures)


if __name__ == "__main__":
    main()
