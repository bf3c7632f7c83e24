# ----------------------------------------------------------------------------
# post_stability.py          Figures of the stability bench
# ----------------------------------------------------------------------------

import numpy as np

from .sparam import differential_waves, mu_factor, two_port
from .table import MeasureError, post_main, read_table

CODES = 5
COLUMNS = ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(op_blk)", "v(on_blk)", "v(out_p)", "v(out_n)"]


def port_waves(table, ohms=50.0):
    """(a1, b1, a2, b2) of one drive, from the voltages across the 50 ohm terminations."""
    a1, b1 = differential_waves(table["v(in_p)"], table["v(in_n)"],
                                (table["v(sp)"] - table["v(in_p)"]) / ohms, (table["v(sn)"] - table["v(in_n)"]) / ohms)
    a2, b2 = differential_waves(table["v(out_p)"], table["v(out_n)"],
                                (table["v(op_blk)"] - table["v(out_p)"]) / ohms, (table["v(on_blk)"] - table["v(out_n)"]) / ohms)
    return a1, b1, a2, b2


def figures(folder):
    worst = np.inf
    for code in range(CODES):
        forward = read_table(folder / f"stability_code{code}_fwd1.txt", COLUMNS)
        reverse = read_table(folder / f"stability_code{code}_fwd0.txt", COLUMNS)
        if not np.array_equal(forward["frequency"], reverse["frequency"]):
            raise MeasureError(f"code {code}: the two drives were swept over different frequencies")
        s = two_port(port_waves(forward), port_waves(reverse))
        worst = min(worst, float(mu_factor(s).min()))
    return {"mu_min": worst}


def main():
    post_main("stability", figures)


if __name__ == "__main__":
    main()
