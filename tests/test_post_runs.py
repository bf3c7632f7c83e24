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


def powerup_run(folder, late_line_mv=3.0, decay=3e-9, pd_fall=160.05e-9, tone_lead=3e-9):
    """Power-down from 40 ns to pd_fall, bias back 12 ns and gain 27 ns after
    it, the tone from tone_lead before pd_fall."""
    release = pd_fall - 80.05e-9
    time = np.arange(0, 150e-9 + release + STEP / 2, STEP)
    columns = {"time": time}
    gain = np.clip((time - 107e-9 - release) / 5e-9, 0, 1) * 10.0
    tone_columns(time, gain, columns)
    tone = time >= pd_fall - tone_lead
    columns["v(sp)"], columns["v(sn)"] = columns["v(sp)"] * tone, columns["v(sn)"] * tone
    columns["v(pd)"] = edges(time, [(40e-9, pd_fall)], LOGIC)
    for name, value in (("v(vdd)", VDD), ("v(vdd_src)", VDD), ("v(logic_src)", LOGIC)):
        columns[name] = np.full_like(time, value)
    bias = edges(time, [(12e-9, 55e-9), (92e-9 + release, 1)], VDD)
    # 3 uA of leakage under a decay from 30 uA as the clamps act at 55 ns
    leak = 3e-6 + 30e-6 * np.exp(-np.clip(time - 55e-9, 0, None) / decay)
    # the tone's feedthrough, which the window must leave out
    leak = leak + np.where(tone, 2e-6, 0.0)
    columns["i(vvdd)"] = np.where(bias > 0, -0.025, -leak)
    columns["i(vvdd_logic)"] = np.full_like(time, -1e-4)
    columns["i(vref)"] = np.full_like(time, -1e-4)
    enable = edges(time, [(27e-9, 50e-9), (107e-9 + release, 1)], VDD)
    lines_for(time, bias, [enable] * 5, columns)
    glitch = (time > 108e-9 + release) & (time < 110e-9 + release)
    columns["v(xdut.so1)"] = columns["v(xdut.so1)"] - np.where(glitch, late_line_mv / 1e3, 0)
    # the emitter node falls half a nanosecond after the lines
    emitter = np.where((time < 55.5e-9) & (bias > 0) | (time >= 55e-9) & (time < 55.5e-9), 1.2, 0.0)
    columns["v(xdut.xvga.cp)"], columns["v(xdut.xvga.cn)"] = emitter, emitter
    write_run(folder / "powerup.txt", columns)


def test_powerup_figures(tmp_path):
    powerup_run(tmp_path)
    code, figures = run_post("measure.post_powerup", tmp_path)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    # within 0.5 dB from 191.7 ns, pd fell through 0.6 V at 160.025 ns, 0.5 ns windows
    assert figures["settle_ns"] == pytest.approx(31.7, abs=0.6)
    assert figures["power_mw"] == pytest.approx(50.32, abs=0.01)
    assert "pd_current_ua" not in figures
    assert figures["line_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["line_release_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["reverse_vbe_max_v"] == pytest.approx(1.2, abs=0.01)


def test_settling_timed_with_a_tone_that_starts_after_release(tmp_path):
    powerup_run(tmp_path, tone_lead=-10e-9)
    code, figures = run_post("measure.post_powerup", tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(31.7, abs=0.6)


def test_tone_that_starts_after_the_gain_settled_fails(tmp_path):
    powerup_run(tmp_path, tone_lead=-35e-9)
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
