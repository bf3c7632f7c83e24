# ----------------------------------------------------------------------------
# test_post_runs.py          powerup and codes posts on synthetic runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from test_posts import run_post

TONE = 28e9
EMF = 0.028
VDD, VL, LOGIC = 2.0, 1.65, 1.2
STEP = 2.5e-12


def edges(time, pairs, high):
    """A level that is high inside each (rise, fall) pair."""
    level = np.zeros_like(time)
    for rise, fall in pairs:
        level[(time >= rise) & (time < fall)] = high
    return level


def write_run(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def lines_for(time, bias, enables, columns):
    columns["v(xdut.bias_en_h)"] = bias
    columns["v(xdut.vl)"] = np.where(bias > 0, VL, VDD)
    for segment, enable in enumerate(enables):
        columns[f"v(xdut.en_h{segment})"] = enable
        on = enable > 0
        columns[f"v(xdut.so{segment})"] = np.where(bias > 0, np.where(on, VDD, VL), 0.0)
        columns[f"v(xdut.sd{segment})"] = np.where(bias > 0, np.where(on, VL, VDD), 0.0)


def tone_columns(time, gain, columns):
    carrier = np.cos(2 * np.pi * TONE * time)
    columns["v(sp)"], columns["v(sn)"] = EMF / 2 * carrier, -EMF / 2 * carrier
    # S21 = 2 Vout / Vs, so the differential output is gain x EMF / 2
    columns["v(rf_out_p)"] = VDD + gain * EMF / 4 * carrier
    columns["v(rf_out_n)"] = VDD - gain * EMF / 4 * carrier


def run_time(pd_fall, spans, coarse=50e-12):
    """Time points at the coarse step, and at STEP inside each (start, stop) span."""
    parts = [np.arange(0, pd_fall + 460e-9, coarse)]
    parts += [np.arange(start - 0.1e-9, stop + 0.1e-9, STEP) for start, stop in spans]
    return np.unique(np.concatenate(parts))


def powerup_run(folder, late_line_mv=3.0, pd_fall=11.3e-9, tone_lead=-28e-9, drift_db=0.0, mid_decay=None,
                bursts=3):
    """Power-down operating point until pd_fall, bias back 12 ns and unmute
    27 ns after it, then the gain in a 5 ns ramp, less drift_db decaying over
    60 ns. The settling burst runs from tone_lead before pd_fall to 65 ns
    after it, the final burst from 95 to 101 ns, the steady state's from 400
    to 406 ns, and pd rises again at 407 ns. mid_decay makes the network
    decay in power-down."""
    pd_rise, unmute = pd_fall + 407e-9, pd_fall + 27e-9
    spans = [(pd_fall - tone_lead, pd_fall + 65e-9), (pd_fall + 95e-9, pd_fall + 101e-9),
             (pd_fall + 400e-9, pd_fall + 406e-9)][:bursts]
    time = run_time(pd_fall, spans)
    columns = {"time": time}
    ramp = np.clip((time - unmute) / 5e-9, 0, 1)
    drift = drift_db * np.exp(-np.clip(time - unmute, 0, None) / 60e-9)
    tone_columns(time, ramp * 10.0 * 10 ** (-drift / 20), columns)
    tone = np.zeros_like(time, dtype=bool)
    for start, stop in spans:
        tone |= (time >= start) & (time <= stop)
    columns["v(sp)"], columns["v(sn)"] = columns["v(sp)"] * tone, columns["v(sn)"] * tone
    columns["v(pd)"] = edges(time, [(0, pd_fall), (pd_rise, 1)], LOGIC)
    for name, value in (("v(vdd)", VDD), ("v(vdd_src)", VDD), ("v(logic_src)", LOGIC)):
        columns[name] = np.full_like(time, value)
    bias = edges(time, [(pd_fall + 12e-9, pd_rise + 13e-9)], VDD)
    columns["i(vvdd)"] = np.where(bias > 0, -0.025, -3e-6)
    columns["i(vvdd_logic)"] = np.full_like(time, -1e-4)
    columns["i(vref)"] = np.full_like(time, -1e-4)
    enable = edges(time, [(unmute, pd_rise + 5e-9)], VDD)
    lines_for(time, bias, [enable] * 5, columns)
    glitch = (time > unmute + 1e-9) & (time < unmute + 3e-9)
    columns["v(xdut.so1)"] = columns["v(xdut.so1)"] - np.where(glitch, late_line_mv / 1e3, 0)
    # the emitter node falls half a nanosecond after the lines
    bias_off = pd_rise + 13e-9
    emitter = np.where((bias > 0) | (time >= bias_off) & (time < bias_off + 0.5e-9), 1.2, 0.0)
    columns["v(xdut.xvga.cp)"], columns["v(xdut.xvga.cn)"] = emitter, emitter
    # the attenuator's network, at vss in power-down and 55 mV once biased
    mid = np.where(bias > 0, 0.055, 0.0)
    if mid_decay is not None:
        mid = mid + np.where(time < pd_fall, 0.1 * np.exp(-time / mid_decay), 0.0)
    columns["v(xdut.xatt.mid_p)"], columns["v(xdut.xatt.mid_n)"] = mid, mid
    write_run(folder / "powerup.txt", columns)


def test_tone_bursts_finds_each_burst():
    from measure.post_powerup import tone_bursts
    time = np.arange(0, 10e-9, STEP)
    on = (time >= 1e-9) & (time < 3e-9) | (time >= 6e-9) & (time < 7e-9)
    bursts = tone_bursts(time, np.sin(2 * np.pi * TONE * time) * on)
    assert len(bursts) == 2
    for (start, stop), (first, last) in zip(bursts, [(1e-9, 3e-9), (6e-9, 7e-9)]):
        assert start == pytest.approx(first, abs=1 / TONE) and stop == pytest.approx(last, abs=1 / TONE)


def test_tone_bursts_of_a_silent_source_fail():
    from measure.post_powerup import tone_bursts
    from measure.table import MeasureError
    with pytest.raises(MeasureError):
        tone_bursts(np.arange(0, 1e-9, STEP), np.zeros(400))


def test_powerup_figures(tmp_path):
    powerup_run(tmp_path)
    code, figures = run_post("measure.post_powerup", tmp_path)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["steady_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["final_error_db"] == pytest.approx(0.0, abs=0.01)
    # within 0.5 dB 31.75 ns after pd falls through 0.6 V, 0.5 ns windows
    assert figures["settle_ns"] == pytest.approx(31.7, abs=0.6)
    assert figures["power_mw"] == pytest.approx(50.32, abs=0.01)
    assert "pd_current_ua" not in figures
    assert figures["line_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["line_release_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["reverse_vbe_max_v"] == pytest.approx(1.2, abs=0.01)


def test_final_gain_still_moving_is_read_against_the_steady_state(tmp_path):
    powerup_run(tmp_path, drift_db=0.6)
    code, figures = run_post("measure.post_powerup", tmp_path)
    assert code == 0
    # the final windows are centred 96.25 to 100.75 ns after pd falls
    centres = np.arange(96.25e-9, 101e-9, 0.5e-9) - 27e-9
    expected = -0.6 * float(np.mean(np.exp(-centres / 60e-9)))
    assert figures["final_error_db"] == pytest.approx(expected, abs=0.02)
    assert figures["gain_db"] == pytest.approx(20.0 + expected, abs=0.02)
    assert figures["steady_gain_db"] == pytest.approx(20.0, abs=0.01)
    # 0.6 dB decaying over 60 ns is within 0.5 dB of the steady state 10.9 ns after unmute
    assert figures["settle_ns"] == pytest.approx(27 + 60 * np.log(1.2), abs=0.6)


def test_gain_unsettled_at_the_end_of_a_burst_reads_its_last_window(tmp_path):
    powerup_run(tmp_path, drift_db=2.0)
    code, figures = run_post("measure.post_powerup", tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(100.75, abs=0.1)
    assert figures["final_error_db"] < -0.5


def test_settling_timed_with_a_tone_that_starts_before_release(tmp_path):
    powerup_run(tmp_path, tone_lead=3e-9)
    code, figures = run_post("measure.post_powerup", tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(31.7, abs=0.6)


# a tone that starts once the gain has settled, a network still moving in
# power-down, and a run without the steady state's burst
@pytest.mark.parametrize("options", [{"tone_lead": -35e-9}, {"mid_decay": 50e-9}, {"bursts": 2}],
                         ids=["tone_after_settling", "not_at_power_down_point", "no_steady_burst"])
def test_powerup_run_that_cannot_be_read_fails(tmp_path, options):
    powerup_run(tmp_path, **options)
    code, figures = run_post("measure.post_powerup", tmp_path)
    assert code != 0 and not figures


def test_run_that_starts_powered_fails(tmp_path):
    powerup_run(tmp_path)
    path = tmp_path / "powerup.txt"
    header, *rows = path.read_text().splitlines()
    column = header.split().index("v(pd)")
    first = rows[0].split()
    first[column] = "0.0"
    path.write_text("\n".join([header, " ".join(first), *rows[1:]]) + "\n")
    code, figures = run_post("measure.post_powerup", tmp_path)
    assert code != 0 and not figures


def powerdown_run(folder, decay=3e-9, hold=600e-9, release=None):
    """Powered from reset, pd up at 38 ns, bias_en_h down 12 ns later, then
    3 uA of leakage under a decay from 30 uA, held for hold after bias_en_h
    falls."""
    time = np.linspace(0, 50e-9 + hold, 20001)
    columns = {"time": time, "v(pd)": edges(time, [(38e-9, release or 1)], LOGIC)}
    for name, value in (("v(vdd)", VDD), ("v(logic_src)", LOGIC)):
        columns[name] = np.full_like(time, value)
    bias = edges(time, [(12e-9, 50e-9)], VDD)
    leak = 3e-6 + 30e-6 * np.exp(-np.clip(time - 50e-9, 0, None) / decay)
    columns["i(vvdd)"] = np.where(bias > 0, -0.025, -leak)
    columns["v(xdut.bias_en_h)"] = bias
    write_run(folder / "powerdown.txt", columns)


@pytest.mark.parametrize("decay", [3e-9, 0.3e-9])
def test_pd_current_is_the_settled_leakage(tmp_path, decay):
    powerdown_run(tmp_path, decay=decay)
    code, figures = run_post("measure.post_powerdown", tmp_path)
    assert code == 0
    assert figures["pd_current_ua"] == pytest.approx(3.0, abs=0.01)


def test_pd_current_still_decaying_fails(tmp_path):
    powerdown_run(tmp_path, decay=60e-9, hold=200e-9)
    code, figures = run_post("measure.post_powerdown", tmp_path)
    assert code != 0 and not figures


def test_pd_current_after_short_power_down_fails(tmp_path):
    powerdown_run(tmp_path, hold=60e-9)
    code, figures = run_post("measure.post_powerdown", tmp_path)
    assert code != 0 and not figures


def test_pd_current_with_pd_released_fails(tmp_path):
    powerdown_run(tmp_path, release=400e-9)
    code, figures = run_post("measure.post_powerdown", tmp_path)
    assert code != 0 and not figures


def test_powerdown_missing_column_fails(tmp_path):
    powerdown_run(tmp_path)
    text = (tmp_path / "powerdown.txt").read_text().replace("i(vvdd)", "i(vother)", 1)
    (tmp_path / "powerdown.txt").write_text(text)
    code, figures = run_post("measure.post_powerdown", tmp_path)
    assert code != 0 and not figures


def test_powerup_missing_column_fails(tmp_path):
    powerup_run(tmp_path)
    text = (tmp_path / "powerup.txt").read_text().replace("i(vvdd_logic)", "i(vother)", 1)
    (tmp_path / "powerup.txt").write_text(text)
    code, figures = run_post("measure.post_powerup", tmp_path)
    assert code != 0 and not figures


GAINS_DB = [20.0, 18.06, 16.12, 13.98, 12.04]
SEG_EDGES = [45e-9, 73e-9, 101e-9, 129e-9]


def codes_run(folder, spikes=(0, 0, 0, 0)):
    """Each code's gain from 15 ns after its seg edge, a spike in dB over the
    higher code from 14.2 to 15 ns where asked, below the lower where negative."""
    time = np.arange(0, 157e-9 + STEP / 2, STEP)
    columns = {"time": time}
    level = np.full_like(time, GAINS_DB[0])
    for edge, old, gain, spike in zip(SEG_EDGES, GAINS_DB, GAINS_DB[1:], spikes):
        level[time >= edge + 15e-9] = gain
        if spike:
            level[(time >= edge + 14.2e-9) & (time < edge + 15e-9)] = old + spike if spike > 0 else gain + spike
    tone_columns(time, 10 ** (level / 20), columns)
    columns["v(vdd)"] = np.full_like(time, VDD)
    for bit, edge in zip((3, 2, 1, 0), SEG_EDGES):
        columns[f"v(seg{bit})"] = edges(time, [(0, edge)], LOGIC)
    bias = edges(time, [(12e-9, 1)], VDD)
    enables = [edges(time, [(27e-9, 1)], VDD)]
    enables += [edges(time, [(27e-9, SEG_EDGES[4 - segment] + 14e-9)], VDD) for segment in range(1, 5)]
    lines_for(time, bias, enables, columns)
    write_run(folder / "codes.txt", columns)


def test_codes_figures(tmp_path):
    codes_run(tmp_path)
    code, figures = run_post("measure.post_codes", tmp_path)
    assert code == 0
    assert figures["step_error_db"] == pytest.approx(0.14, abs=0.005)
    assert figures["step_min_db"] == pytest.approx(1.94, abs=0.005)
    assert figures["step_max_db"] == pytest.approx(2.14, abs=0.005)
    assert figures["gain_max_db"] == pytest.approx(20.0, abs=0.005)
    assert figures["spike_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["line_error_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("spikes, expected", [((0, 0.7, -1.2, 0), 1.2), ((0, -0.7, 0, 1.2), 1.2), ((1.0, 0, 0, 0), 1.0)])
def test_codes_spike_is_the_worst_excursion(tmp_path, spikes, expected):
    codes_run(tmp_path, spikes)
    code, figures = run_post("measure.post_codes", tmp_path)
    assert code == 0
    assert figures["spike_db"] == pytest.approx(expected, abs=0.02)
    assert figures["step_error_db"] == pytest.approx(0.14, abs=0.005)


def test_codes_without_seg_edges_fails(tmp_path):
    codes_run(tmp_path)
    text = (tmp_path / "codes.txt").read_text().replace("v(seg2)", "v(segx)", 1)
    (tmp_path / "codes.txt").write_text(text)
    code, _ = run_post("measure.post_codes", tmp_path)
    assert code != 0
