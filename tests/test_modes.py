# ----------------------------------------------------------------------------
# test_modes.py              Figures of the modes and modes_steps benches
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.post_modes import (ALL_STATES, ATT, FINE, LADDER, STEP_STATES, control_phase_deg, control_steps_db,
                                ladder_error_db, ladder_levels_db, ladder_steps_db, spanning, state_file)
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
NAMES = ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)"]
BAND_FREQ = np.linspace(26.5e9, 29.5e9, 13)
WIDE_FREQ = np.linspace(24e9, 33e9, 19)


def write_state(path, s21, gamma, freq=WIDE_FREQ):
    """A wrdata table of one state driven from 100 ohm into a floating 100 ohm load."""
    s21 = np.broadcast_to(s21, freq.shape)
    gamma = np.broadcast_to(gamma, freq.shape)
    z_in = 100 * (1 + gamma) / (1 - gamma)
    v_in = z_in / (z_in + 100)
    columns = [np.full(freq.shape, 0.5 + 0j), np.full(freq.shape, -0.5 + 0j), v_in / 2, -v_in / 2, s21 / 4, -s21 / 4]
    header = ["frequency"] + [name for name in NAMES[1:] for _ in range(2)]
    rows = [" ".join([f"{f:.12e}"] + [f"{part:.12e}" for value in values for part in (value.real, value.imag)])
            for f, values in zip(freq, zip(*columns))]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "measure.post_modes", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


def nominal_db(state):
    code, fine, att = state
    return -2 * code - fine - 8 * att


def state_gain(state, order):
    """A known S21: codes 2 dB apart, a fine step of 1.00 + 0.02 code dB and an
    attenuator step of 8.0 + 0.1 code dB, each code's steps in the given order,
    and a phase of fine + 2 att + 0.5 code deg."""
    code, fine, att = state
    rank = code if order == "rising" else 4 - code
    level = -2 * code - fine * (1.0 + 0.02 * rank) - att * (8.0 + 0.1 * rank)
    phase = fine + 2 * att + 0.5 * code
    return 5 * 10 ** (level / 20) * np.exp(1j * np.deg2rad(phase)) * np.ones(WIDE_FREQ.shape)


def state_gamma(state):
    code, fine, att = state
    return 0.1 + 0.01 * code + 0.05 * att


def ladder_gains(deviations, freq=WIDE_FREQ):
    """Gains of the 20 states on the ideal ladder, with deviations in dB by
    ladder level (one value or one a point), all rolling off 2 dB over the
    sweep. The states off the ladder sit 3 dB away from their nominal."""
    roll_off = -2 * (freq - freq[0]) / (freq[-1] - freq[0])
    gains = {}
    for state in ALL_STATES:
        level = nominal_db(state) + (deviations.get(LADDER.index(state), 0.0) if state in LADDER else -3.0)
        gains[state] = 4 * 10 ** ((level + roll_off) / 20) * np.exp(0.3j * nominal_db(state))
    return gains


# ---------------------------------------------------------------- whole bench
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_mode_figures(tmp_path, order):
    for state in ALL_STATES:
        write_state(tmp_path / state_file(state), state_gain(state, order), state_gamma(state))
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["fine_step_min_db"] == pytest.approx(1.00, abs=1e-4)
    assert figures["fine_step_max_db"] == pytest.approx(1.08, abs=1e-4)
    assert figures["att_step_min_db"] == pytest.approx(8.0, abs=1e-4)
    assert figures["att_step_max_db"] == pytest.approx(8.4, abs=1e-4)
    assert figures["phase_spread_all_deg"] == pytest.approx(1 + 2 + 2.0, abs=1e-4)
    assert figures["s11_all_db"] == pytest.approx(20 * np.log10(0.19), abs=1e-3)
    assert figures["s11_wide_all_db"] == pytest.approx(20 * np.log10(0.19), abs=1e-3)
    assert figures["att_phase_diff_deg"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_mode_ladder_figures(tmp_path, order):
    # level 2 high and level 13 low, or the other way round, by unequal amounts
    deviations = {2: 0.3, 13: -0.2} if order == "low_first" else {2: -0.2, 13: 0.3}
    for state, gain in ladder_gains(deviations).items():
        write_state(tmp_path / state_file(state), gain, 0.1)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["ladder_step_min_db"] == pytest.approx(0.7, abs=1e-4)
    assert figures["ladder_step_max_db"] == pytest.approx(1.3, abs=1e-4)
    assert figures["ladder_error_db"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_s11_wide_worst(tmp_path, order):
    # one state mismatched at 24 GHz and another at 33 GHz, both outside the band
    gammas = {state: np.full(WIDE_FREQ.shape, 0.1) for state in ALL_STATES}
    low_edge, high_edge = (0.4, 0.3) if order == "low_first" else (0.3, 0.4)
    gammas[(1, 0, 1)][0] = low_edge
    gammas[(3, 1, 0)][-1] = high_edge
    for state in ALL_STATES:
        write_state(tmp_path / state_file(state), state_gain(state, "rising"), gammas[state])
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["s11_wide_all_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-3)
    assert figures["s11_all_db"] == pytest.approx(20 * np.log10(0.1), abs=1e-3)


def test_step_figures(tmp_path):
    for state in STEP_STATES:
        write_state(tmp_path / state_file(state), state_gain(state, "rising")[:13], 0.1, BAND_FREQ)
    code, figures = run_post(tmp_path, "steps")
    assert code == 0
    assert figures == pytest.approx({"fine_step_min_db": 1.0, "fine_step_max_db": 1.0,
                                     "att_step_min_db": 8.0, "att_step_max_db": 8.0,
                                     "att_phase_diff_deg": 2.0}, abs=1e-4)


# ---------------------------------------------------------------- failures
@pytest.mark.parametrize("gone", [(3, 1, 1), (4, 0, 0)])
def test_missing_state_fails(tmp_path, gone):
    # a ladder state, then one of the two states off the ladder
    for state in ALL_STATES:
        if state != gone:
            write_state(tmp_path / state_file(state), state_gain(state, "rising"), 0.1)
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_band_sweep_fails_modes(tmp_path):
    # the old 26.5 to 29.5 GHz sweep cannot give S11 from 24 to 33 GHz
    for state in ALL_STATES:
        write_state(tmp_path / state_file(state), state_gain(state, "rising")[:13], 0.1, BAND_FREQ)
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_garbled_state_fails(tmp_path):
    for state in STEP_STATES:
        write_state(tmp_path / state_file(state), state_gain(state, "rising")[:13], 0.1, BAND_FREQ)
    path = tmp_path / state_file(STEP_STATES[1])
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    code, figures = run_post(tmp_path, "steps")
    assert code != 0 and not figures


def test_garbled_bench_table_fails(tmp_path):
    # a table of the modes bench at tt whose last row was cut short
    for state in ALL_STATES:
        write_state(tmp_path / state_file(state), state_gain(state, "rising"), 0.1)
    shutil.copy(CASES / "modes_state_garbled.txt", tmp_path / state_file((2, 1, 1)))
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


# ---------------------------------------------------------------- ladder
def test_ladder_map():
    assert len(LADDER) == 18 and len(set(LADDER)) == 18
    assert [nominal_db(state) for state in LADDER] == [-level for level in range(18)]
    assert LADDER[8] == (0, 0, 1) and LADDER[9] == (0, 1, 1)
    assert set(ALL_STATES) - set(LADDER) == {(4, 0, 0), (4, 1, 0)}


def test_ladder_levels_against_level_zero():
    # level 0 raised 0.1 dB moves every other level 0.1 dB further down
    levels = ladder_levels_db(ladder_gains({0: 0.1}))
    assert levels.shape == (18, WIDE_FREQ.size)
    assert levels[0] == pytest.approx(0.0, abs=1e-12)
    assert levels[5] == pytest.approx(-5.1, abs=1e-9)
    assert ladder_error_db(ladder_gains({0: 0.1})) == pytest.approx(0.1, abs=1e-9)
    assert ladder_steps_db(ladder_gains({0: 0.1})) == pytest.approx((1.0, 1.1), abs=1e-9)


def test_ladder_ideal():
    assert ladder_steps_db(ladder_gains({})) == pytest.approx((1.0, 1.0), abs=1e-9)
    assert ladder_error_db(ladder_gains({})) == pytest.approx(0.0, abs=1e-9)


def deviations_of_steps(changes):
    """Ladder deviations in dB that change the steps into the given levels by the given amounts."""
    deviations, total = {}, 0.0
    for level in range(1, 18):
        total -= changes.get(level, 0.0)
        deviations[level] = total
    return deviations


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_ladder_steps_worst(order):
    # short steps into levels 8 and 14 and long ones into levels 4 and 16,
    # each against an unequal rival, the worst low on the ladder or high
    if order == "low_first":
        changes = {4: 0.35, 8: -0.45, 14: -0.25, 16: 0.2}
    else:
        changes = {4: 0.2, 8: -0.25, 14: -0.45, 16: 0.35}
    gains = ladder_gains(deviations_of_steps(changes))
    assert ladder_steps_db(gains) == pytest.approx((0.55, 1.35), abs=1e-9)
    assert ladder_error_db(gains) == pytest.approx(0.35 if order == "low_first" else 0.5, abs=1e-9)


@pytest.mark.parametrize("point", [0, -1])
def test_ladder_worst_over_points(point):
    # a deviation at the first or the last point alone
    deviation = np.zeros(WIDE_FREQ.size)
    deviation[point] = -0.4
    gains = ladder_gains({17: deviation})
    assert ladder_error_db(gains) == pytest.approx(0.4, abs=1e-9)
    assert ladder_steps_db(gains) == pytest.approx((1.0, 1.4), abs=1e-9)


def test_ladder_missing_state_fails():
    gains = ladder_gains({})
    del gains[(2, 0, 1)]
    with pytest.raises(MeasureError):
        ladder_levels_db(gains)


# ---------------------------------------------------------------- sweep span
def test_spanning():
    assert spanning(WIDE_FREQ, 26.5e9, 29.5e9).sum() == 7
    assert spanning(WIDE_FREQ, 24e9, 33e9).sum() == 19
    with pytest.raises(MeasureError):
        spanning(WIDE_FREQ[1:], 24e9, 33e9)
    with pytest.raises(MeasureError):
        spanning(WIDE_FREQ[:-1], 24e9, 33e9)


# ---------------------------------------------------------------- controls
def test_control_steps_sign():
    # the step is the clear state's gain over the set state's, so a loss reads positive
    gains = {(0, 0, 0): np.array([1.0, 1.0]), (0, 1, 0): np.array([0.5, 0.25])}
    low, high = control_steps_db(gains, FINE)
    assert low == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert high == pytest.approx(20 * np.log10(4), abs=1e-9)


@pytest.mark.parametrize("phases", [(10.0, -3.0), (-3.0, 10.0)])
def test_control_phase_worst(phases):
    gains = {(0, 0, 0): np.ones(2, complex), (0, 0, 1): np.exp(1j * np.deg2rad(np.array(phases)))}
    assert control_phase_deg(gains, ATT) == pytest.approx(10.0)


def test_control_without_pair_fails():
    with pytest.raises(MeasureError):
        control_steps_db({(0, 0, 0): np.ones(2)}, ATT)
