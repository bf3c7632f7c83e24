# ----------------------------------------------------------------------------
# post_modes.py              Figures of the modes and modes_steps benches
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .post_sparam import COLUMNS, code_sparams
from .sparam import band, db20, phase_spread_deg, value_at
from .table import MeasureError, post_main, read_table

CENTRE = 28e9
BAND = (26.5e9, 29.5e9)
FINE, ATT = 1, 2

# (code, fine, att)
ALL_STATES = [(code, fine, att) for att in (0, 1) for fine in (0, 1) for code in range(5)]
STEP_STATES = [(0, 0, 0), (0, 1, 0), (0, 0, 1)]


def state_file(state):
    code, fine, att = state
    return f"modes_code{code}_fine{fine}_att{att}.txt"


def read_states(folder, states):
    """Sweep frequencies, and S11 and S21 of every state, each over the sweep."""
    tables = {state: read_table(folder / state_file(state), COLUMNS) for state in states}
    freq = tables[states[0]]["frequency"].real
    if any(not np.array_equal(table["frequency"].real, freq) for table in tables.values()):
        raise MeasureError("the states were swept over different frequencies")
    sparams = {state: code_sparams(table) for state, table in tables.items()}
    return freq, {state: s11 for state, (s11, _) in sparams.items()}, {state: s21 for state, (_, s21) in sparams.items()}


def control_pairs(gains, control):
    """Gain pairs (control clear, control set) of states that differ in that control alone."""
    pairs = []
    for state, gain in gains.items():
        if state[control] == 0:
            partner = tuple(1 if index == control else value for index, value in enumerate(state))
            if partner in gains:
                pairs.append((gain, gains[partner]))
    if not pairs:
        raise MeasureError("no two states differ in that control alone")
    return pairs


def control_steps_db(gains, control):
    """Smallest and largest gain step that setting the control makes, over every pair and point."""
    steps = np.concatenate([db20(clear) - db20(set_) for clear, set_ in control_pairs(gains, control)])
    return float(steps.min()), float(steps.max())


def control_phase_deg(gains, control):
    """Largest insertion-phase difference that setting the control makes, over every pair and point."""
    return float(max(np.abs(np.angle(clear / set_, deg=True)).max() for clear, set_ in control_pairs(gains, control)))


def step_figures(freq, s21):
    inside = band(freq, *BAND)
    in_band = {state: gain[inside] for state, gain in s21.items()}
    fine_min, fine_max = control_steps_db(in_band, FINE)
    att_min, att_max = control_steps_db(in_band, ATT)
    return {"fine_step_min_db": fine_min, "fine_step_max_db": fine_max,
            "att_step_min_db": att_min, "att_step_max_db": att_max}


def mode_figures(folder):
    freq, s11, s21 = read_states(folder, ALL_STATES)
    inside = band(freq, *BAND)
    return step_figures(freq, s21) | {
        "phase_spread_all_deg": phase_spread_deg([value_at(freq, s21[state], CENTRE) for state in ALL_STATES]),
        "s11_all_db": float(max(db20(s11[state][inside]).max() for state in ALL_STATES)),
        "att_phase_diff_deg": control_phase_deg({state: gain[inside] for state, gain in s21.items()}, ATT),
    }


def steps_figures(folder):
    freq, _, s21 = read_states(folder, STEP_STATES)
    inside = band(freq, *BAND)
    return step_figures(freq, s21) | {
        "att_phase_diff_deg": control_phase_deg({state: gain[inside] for state, gain in s21.items()}, ATT),
    }


def main():
    if sys.argv[1:] == ["steps"]:
        post_main("modes_steps", steps_figures)
    elif not sys.argv[1:]:
        post_main("modes", mode_figures)
    else:
        sys.exit(f"post_modes: unknown argument {' '.join(sys.argv[1:])}")


if __name__ == "__main__":
    main()
