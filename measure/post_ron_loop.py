# ----------------------------------------------------------------------------
# post_ron_loop.py           Figures of the ron_loop bench
# ----------------------------------------------------------------------------

import numpy as np

from .table import MeasureError, post_main, read_table

SETTLE = 0.01
ENABLE_LEVEL = 0.5
FINAL_SHARE = 0.1

# start-up columns: the loop's level in the reference state, and the gate of
# the switch that conducts in each state
START_COLUMNS = ["time", "v(enable)", "v(von_s)", "v(xatt_s.gate_b_p)", "v(von_t)", "v(xatt_t.gate_s)"]


def loop_gain(table, output, injected):
    """Loop gain of a loop opened at injected: the returned signal, inverted, over the injected one."""
    return -table[output] / table[injected]


def unity_crossing(freq, gain):
    """Frequency and loop gain where |gain| first falls through 1, interpolated in log frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the start of the sweep")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1 in the sweep")
    last = below[0]
    fraction = np.log(magnitude[last - 1]) / np.log(magnitude[last - 1] / magnitude[last])
    frequency = np.exp(np.log(freq[last - 1]) + fraction * np.log(freq[last] / freq[last - 1]))
    phase = np.unwrap(np.angle(gain[: last + 1]))
    return frequency, phase[last - 1] + fraction * (phase[last] - phase[last - 1])


def phase_margin_deg(freq, gain):
    """Phase margin and unity-gain frequency of a loop gain that starts near 0 deg."""
    if abs(np.angle(gain[0], deg=True)) > 45:
        raise MeasureError("the loop gain does not start near 0 deg, so the loop is not negative feedback")
    frequency, phase = unity_crossing(freq, gain)
    return 180 + np.degrees(phase), frequency


def release_time(time, enable, level):
    """First time the enable rises through level."""
    above = np.nonzero(enable >= level)[0]
    if above.size == 0:
        raise MeasureError("the enable never rises")
    return time[above[0]]


def final_level(time, value, start, tolerance=SETTLE):
    """Mean of value over the last tenth of the run after start, which must be flat within tolerance."""
    tail = time >= time[-1] - FINAL_SHARE * (time[-1] - start)
    final = value[tail].mean()
    if final <= 0 or np.ptp(value[tail]) > tolerance * final:
        raise MeasureError("the level has not settled by the end of the run")
    return final


def settle_time(time, value, start, tolerance=SETTLE):
    """Time from start until value stays within tolerance of its final level, and that level."""
    final = final_level(time, value, start, tolerance)
    outside = np.nonzero((np.abs(value - final) > tolerance * final) & (time >= start))[0]
    if outside.size == 0:
        return 0.0, final
    return time[min(outside[-1] + 1, time.size - 1)] - start, final


def overshoot_pct(time, value, start, final):
    """Largest excursion of value above final after start, in percent of final."""
    after = value[time >= start]
    if after.size == 0:
        raise MeasureError("the run ends before the release")
    return max(after.max() - final, 0.0) / final * 100


def later_gate(bridge, shunt):
    """Later of the two gates' start-up times, and the state it belongs to (0 reference, 1 attenuated)."""
    return (bridge, 0) if bridge >= shunt else (shunt, 1)


def figures(folder):
    ac = read_table(folder / "ron_loop_ac.txt", ["frequency", "v(von_a)", "v(replica_a)"])
    freq = ac["frequency"].real
    margin, unity = phase_margin_deg(freq, loop_gain(ac, "v(von_a)", "v(replica_a)"))
    tran = read_table(folder / "ron_loop_start.txt", START_COLUMNS)
    time = tran["time"].real
    enable = tran["v(enable)"].real
    start = release_time(time, enable, ENABLE_LEVEL * enable.max())
    von = tran["v(von_s)"].real
    settle, level = settle_time(time, von, start)
    bridge, bridge_level = settle_time(time, tran["v(xatt_s.gate_b_p)"].real, start)
    shunt, shunt_level = settle_time(time, tran["v(xatt_t.gate_s)"].real, start)
    gate, state = later_gate(bridge, shunt)
    return {
        "phase_margin_deg": margin,
        "unity_mhz": unity / 1e6,
        "loop_gain_db": 20 * np.log10(np.abs(loop_gain(ac, "v(von_a)", "v(replica_a)")[0])),
        "start_ns": settle * 1e9,
        "overshoot_pct": overshoot_pct(time, von, start, level),
        "von_v": level,
        "gate_bridge_ns": bridge * 1e9,
        "gate_shunt_ns": shunt * 1e9,
        "gate_start_ns": gate * 1e9,
        "gate_later_state": state,
        "gate_bridge_v": bridge_level,
        "gate_shunt_v": shunt_level,
    }


def main():
    post_main("ron_loop", figures)


if __name__ == "__main__":
    main()
