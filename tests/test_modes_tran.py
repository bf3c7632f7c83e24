# ----------------------------------------------------------------------------
# test_modes_tran.py         modes_tran post on synthetic runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from test_post_runs import write_run
from test_posts import run_post

TONE = 28e9
EMF = 0.028
LOGIC = 1.2
PIN_EDGES = (45e-9, 63e-9, 81e-9)
DELAY = 22e-9
GAINS = (10.0, 11.0, 10.0, 18.0)


def modes_tran_run(folder, dip_db=1.0, over_db=(0.0, 0.0, 0.5), settle=11e-9, delay=DELAY, tail_db=0.0):
    """Each change dips dip_db under the lower state for 10 ns after the
    sequencer's first output edge, then sits over_db above the new state
    until settle, then holds the new state, with a tail of tail_db decaying
    in 5 ns from the end of the dip."""
    time = np.linspace(0, 121e-9, 48401)
    gain = np.full_like(time, GAINS[0])
    for index, edge in enumerate(PIN_EDGES):
        start = edge + delay
        old, new = GAINS[index], GAINS[index + 1]
        gain[time >= start] = min(old, new) - dip_db
        gain[time >= start + 10e-9] = new + over_db[index]
        gain[time >= start + settle] = new
        late = time >= start + 10e-9
        gain[late] += tail_db * np.exp(-(time[late] - start - 10e-9) / 5e-9)
    carrier = np.cos(2 * np.pi * TONE * time)
    amplitude = 10 ** (gain / 20) * EMF / 4
    columns = {"time": time, "v(sp)": EMF / 2 * carrier, "v(sn)": -EMF / 2 * carrier,
               "v(rf_out_p)": 2.0 + amplitude * carrier, "v(rf_out_n)": 2.0 - amplitude * carrier}
    pins = {"seg0": [PIN_EDGES[0]], "seg1": [PIN_EDGES[1]], "seg2": [PIN_EDGES[1]], "seg3": [PIN_EDGES[1]],
            "fine": [PIN_EDGES[0], PIN_EDGES[1]], "att": [PIN_EDGES[1], PIN_EDGES[2]]}
    for pin, toggles in pins.items():
        level = np.zeros_like(time)
        for toggle in toggles:
            level = np.where(time >= toggle, LOGIC - level, level)
        columns[f"v({pin})"] = level
        output = "fine_en" if pin == "fine" else "att_en" if pin == "att" else f"en{int(pin[-1]) + 1}"
        columns[f"v(xdut.{output})"] = np.interp(time - delay, time, level, left=0.0)
    columns["v(xdut.en0)"] = np.full_like(time, LOGIC)
    write_run(folder / "modes_tran.txt", columns)


def test_modes_tran_figures(tmp_path):
    modes_tran_run(tmp_path)
    code, figures = run_post("measure.post_modes_tran", tmp_path)
    assert code == 0
    # the attenuator's overshoot holds it outside the tolerance 1 ns longer
    assert figures["boundary_settle_ns"] == pytest.approx(10.0, abs=0.2)
    assert figures["crossing_settle_ns"] == pytest.approx(10.0, abs=0.2)
    assert figures["att_settle_ns"] == pytest.approx(11.0, abs=0.2)
    for name in ("boundary", "crossing", "att"):
        assert figures[f"{name}_under_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["att_over_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["boundary_over_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["over_max_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["under_max_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["settle_max_ns"] == pytest.approx(11.0, abs=0.2)


def test_modes_tran_picks_the_worst_in_either_order(tmp_path):
    modes_tran_run(tmp_path, over_db=(0.3, 0.0, 0.7))
    code, figures = run_post("measure.post_modes_tran", tmp_path)
    assert code == 0
    assert figures["over_max_db"] == pytest.approx(0.7, abs=0.01)
    modes_tran_run(tmp_path, over_db=(0.7, 0.0, 0.3))
    code, figures = run_post("measure.post_modes_tran", tmp_path)
    assert code == 0
    assert figures["over_max_db"] == pytest.approx(0.7, abs=0.01)


def test_modes_tran_settling_is_timed_from_the_outputs(tmp_path):
    modes_tran_run(tmp_path, over_db=(0.5, 0.5, 0.5), settle=13e-9, delay=20e-9)
    code, figures = run_post("measure.post_modes_tran", tmp_path)
    assert code == 0
    assert figures["settle_max_ns"] == pytest.approx(13.0, abs=0.2)


def test_modes_tran_unsettled_change_fails(tmp_path):
    modes_tran_run(tmp_path, tail_db=2.0)
    code, figures = run_post("measure.post_modes_tran", tmp_path)
    assert code != 0 and not figures


def test_modes_tran_missing_output_fails(tmp_path):
    modes_tran_run(tmp_path)
    text = (tmp_path / "modes_tran.txt").read_text().replace("v(xdut.att_en)", "v(xdut.other)", 1)
    (tmp_path / "modes_tran.txt").write_text(text)
    code, figures = run_post("measure.post_modes_tran", tmp_path)
    assert code != 0 and not figures
