# ----------------------------------------------------------------------------
# post_compression.py        Figures of the compression bench
# ----------------------------------------------------------------------------

from .compression import dbm, output_p1db_dbm
from .table import post_main, read_table
from .tone import tone_phasor

LEVELS = 11
TONE = 28e9
WINDOW = (1.1e-9, 1.6e-9)
COLUMNS = ["time", "v(sp)", "v(sn)", "v(out_p)", "v(out_n)"]


def level_powers(table):
    """Available source power and output power into 100 ohm, in dBm."""
    time = table["time"].real
    source = tone_phasor(time, (table["v(sp)"] - table["v(sn)"]).real, TONE, *WINDOW)
    output = tone_phasor(time, (table["v(out_p)"] - table["v(out_n)"]).real, TONE, *WINDOW)
    # the source's EMF sees 100 ohm inside, so its available power is |Vs|^2 / (8 R)
    return dbm(abs(source) / 2, 100.0), dbm(abs(output), 100.0)


def figures(folder):
    powers = [level_powers(read_table(folder / f"compression_level{level}.txt", COLUMNS)) for level in range(LEVELS)]
    pin, pout = zip(*powers)
    return {"op1db_dbm": output_p1db_dbm(pin, pout)}


def main():
    post_main("compression", figures)


if __name__ == "__main__":
    main()
