# ----------------------------------------------------------------------------
# post_sparam.py             Figures of the sparam bench
# ----------------------------------------------------------------------------

import numpy as np

from .sparam import band, db20, differential_waves, gain_steps_db, phase_spread_deg, value_at
from .table import MeasureError, post_main, read_show, read_table

CODES = 5
CENTRE = 28e9
BAND = (26.5e9, 29.5e9)
ARRAY = ".xarr."
COLUMNS = ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)"]


def code_sparams(table, source_ohms=50.0, load_ohms=100.0):
    """S11 and S21 of one forward drive into a floating load."""
    v_in_p, v_in_n = table["v(in_p)"], table["v(in_n)"]
    a1, b1 = differential_waves(v_in_p, v_in_n, (table["v(sp)"] - v_in_p) / source_ohms, (table["v(sn)"] - v_in_n) / source_ohms)
    v_out = table["v(out_p)"] - table["v(out_n)"]
    a2, b2 = differential_waves(table["v(out_p)"], table["v(out_n)"], -v_out / load_ohms, v_out / load_ohms)
    return b1 / a1, b2 / a1


def headroom(devices, skip=ARRAY):
    """Smallest Vce and largest Vbc of the HBTs whose names do not hold skip."""
    chosen = {name: values for name, values in devices.items() if skip not in name}
    if not chosen:
        raise MeasureError("no HBT outside the array is listed")
    missing = [name for name, values in chosen.items() if not {"vbe", "vbc"} <= set(values)]
    if missing:
        raise MeasureError(f"no vbe or vbc for {missing[0]}")
    vce = [values["vbe"] - values["vbc"] for values in chosen.values()]
    vbc = [values["vbc"] for values in chosen.values()]
    return min(vce), max(vbc)


def figures(folder):
    tables = [read_table(folder / f"sparam_code{code}.txt", COLUMNS) for code in range(CODES)]
    freq = tables[0]["frequency"].real
    if any(not np.array_equal(table["frequency"].real, freq) for table in tables):
        raise MeasureError("the codes were swept over different frequencies")
    s11, s21 = zip(*(code_sparams(table) for table in tables))
    s11, s21 = np.array(s11), np.array(s21)

    inside = band(freq, *BAND)
    steps = gain_steps_db(s21[:, inside])
    at_centre = [value_at(freq, gain, CENTRE) for gain in s21]
    vce_min, vbc_max = headroom(read_show(folder / "sparam_op.txt"))
    return {
        "s21_db": db20(at_centre[0]),
        "step_min_db": steps.min(),
        "step_max_db": steps.max(),
        "phase_spread_deg": phase_spread_deg(at_centre),
        "s11_db": db20(s11[:, inside]).max(),
        "peak_ghz": freq[np.argmax(np.abs(s21[0]))] / 1e9,
        "vce_min_v": vce_min,
        "vbc_max_v": vbc_max,
    }


def main():
    post_main("sparam", figures)


if __name__ == "__main__":
    main()
