# ----------------------------------------------------------------------------
# test_modes.py              Figures of the modes and modes_steps benches
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.post_modes import (ALL_STATES, ATT, FINE, STEP_STATES, control_phase_deg, control_steps_db, state_file)
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)"]
FREQ = np.linspace(26.5e9, 29.5e9, 13)


def write_state(path, s21, gamma):
    """A wrdata table of one state driven from 100 ohm into a floating 100 ohm load."""
    z_in = 100 * (1 + gamma) / (1 - gamma)
    v_in = np.full(FREQ.shape, z_in / (z_in + 100), complex)
    columns = [np.full(FREQ.shape, 0.5 + 0j), np.full(FREQ.shape, -0.5 + 0j), v_in / 2, -v_in / 2, s21 / 4, -s21 / 4]
    header = ["frequency"] + [name for name in NAMES[1:] for _ in range(2)]
    rows = [" ".join([f"{f:.12e}"] + [f"{part:.12e}" for value in values for part in (value.real, value.imag)])
            for f, values in zip(FREQ, zip(*columns))]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "measure.post_modes", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


def state_gain(state, order):
    """A known S21: codes 2 dB apart, a fine step of 1.00 + 0.02 code dB and an
    attenuator step of 8.0 + 0.1 code dB, each code's steps in the given order,
    and a phase of fine + 2 att + 0.5 code deg."""
    code, fine, att = state
    rank = code if order == "rising" else 4 - code
    level = -2 * code - fine * (1.0 + 0.02 * rank) - att * (8.0 + 0.1 * rank)
    phase = fine + 2 * att + 0.5 * code
    return 5 * 10 ** (level / 20) * np.exp(1j * np.deg2rad(phase)) * np.ones(FREQ.shape)


def state_gamma(state):
    code, fine, att = state
    return 0.1 + 0.01 * code + 0.05 * att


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
    assert figures["att_phase_diff_deg"] == pytest.approx(2.0, abs=1e-4)


def test_step_figures(tmp_path):
    for state in STEP_STATES:
        write_state(tmp_path / state_file(state), state_gain(state, "rising"), 0.1)
    code, figures = run_post(tmp_path, "steps")
    assert code == 0
    assert figures == pytest.approx({"fine_step_min_db": 1.0, "fine_step_max_db": 1.0,
                                     "att_step_min_db": 8.0, "att_step_max_db": 8.0,
                                     "att_phase_diff_deg": 2.0}, abs=1e-4)


def test_missing_state_fails(tmp_path):
    for state in ALL_STATES[:-1]:
        write_state(tmp_path / state_file(state), state_gain(state, "rising"), 0.1)
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_garbled_state_fails(tmp_path):
    for state in STEP_STATES:
        write_state(tmp_path / state_file(state), state_gain(state, "rising"), 0.1)
    path = tmp_path / state_file(STEP_STATES[1])
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    code, figures = run_post(tmp_path, "steps")
    assert code != 0 and not figures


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
