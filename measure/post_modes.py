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
WIDE = (24e9, 33e9)
FINE, ATT = 1, 2

# (code, fine, att)
ALL_STATES = [(code, fine, att) for att in (0, 1) for fine in (0, 1) for code in range(5)]
STEP_STATES = [(0, 0, 0), (0, 1, 0), (0, 0, 1)]

# Levels 8 and 9 dB take the attenuator at code 0, so code 4 without the
# attenuator stays off the ladder.
LADDER = ([(level // 2, level % 2, 0) for level in range(8)]
          + [((level - 8) // 2, level % 2, 1) for level in range(8, 18)])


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


def spanning(freq, low, high):
    """Mask of the points from low to high, where the sweep reaches both ends."""
    freq = np.asarray(freq)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep from {freq[0]:g} to {freq[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    return band(freq, low, high)


def worst_s11_db(s11, mask):
    """Largest S11 of every state over the masked points, in dB."""
    return float(max(db20(s11[state][mask]).max() for state in ALL_STATES))


def ladder_levels_db(gains):
    """Gain of each ladder level against level 0 at the same point, one row a level, in dB."""
    missing = [state for state in LADDER if state not in gains]
    if missing:
        raise MeasureError(f"the ladder has no gain of state {missing[0]}")
    levels = np.array([db20(gains[state]) for state in LADDER])
    return levels - levels[0]


def ladder_steps_db(gains):
    """Smallest and largest step between adjacent levels, over the 17 pairs and every point."""
    levels = ladder_levels_db(gains)
    steps = levels[:-1] - levels[1:]
    return float(steps.min()), float(steps.max())


def ladder_error_db(gains):
    """Largest distance of a level from its nominal -L dB, over every level and point."""
    levels = ladder_levels_db(gains)
    nominal = -np.arange(len(LADDER), dtype=float)[:, np.newaxis]
    return float(np.abs(levels - nominal).max())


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
    inside = spanning(freq, *BAND)
    in_band = {state: gain[inside] for state, gain in s21.items()}
    fine_min, fine_max = control_steps_db(in_band, FINE)
    att_min, att_max = control_steps_db(in_band, ATT)
    return {"fine_step_min_db": fine_min, "fine_step_max_db": fine_max,
            "att_step_min_db": att_min, "att_step_max_db": att_max}


def mode_figures(folder):
    freq, s11, s21 = read_states(folder, ALL_STATES)
    inside = spanning(freq, *BAND)
    wide = spanning(freq, *WIDE)
    in_band = {state: gain[inside] for state, gain in s21.items()}
    ladder_min, ladder_max = ladder_steps_db(in_band)
    return step_figures(freq, s21) | {
        "phase_spread_all_deg": phase_spread_deg([value_at(freq, s21[state], CENTRE) for state in ALL_STATES]),
        "s11_all_db": worst_s11_db(s11, inside),
        "s11_wide_all_db": worst_s11_db(s11, wide),
        "att_phase_diff_deg": control_phase_deg(in_band, ATT),
        "ladder_step_min_db": ladder_min,
        "ladder_step_max_db": ladder_max,
        "ladder_error_db": ladder_error_db(in_band),
    }


def steps_figures(folder):
    freq, _, s21 = read_states(folder, STEP_STATES)
    inside = spanning(freq, *BAND)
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
