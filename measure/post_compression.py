# ----------------------------------------------------------------------------
# post_compression.py        Figures of the compression bench
# ----------------------------------------------------------------------------

from .compression import dbm, output_p1db_dbm
from .table import MeasureError, post_main, read_table
from .tone import tone_phasor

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


def level_files(folder):
    """compression_level0.txt on, up to the first number missing.

    The bench stops its sweep once the gain has fallen far enough, so the
    count varies. A gap fails here, and a sweep that stops short of
    compression fails in output_p1db_dbm.
    """
    files = []
    while (folder / f"compression_level{len(files)}.txt").exists():
        files.append(folder / f"compression_level{len(files)}.txt")
    if not files:
        raise MeasureError("no compression level was written")
    if len(list(folder.glob("compression_level*.txt"))) != len(files):
        raise MeasureError(f"compression_level{len(files)}.txt is missing from the sweep")
    return files


def figures(folder):
    powers = [level_powers(read_table(path, COLUMNS)) for path in level_files(folder)]
    pin, pout = zip(*powers)
    return {"op1db_dbm": output_p1db_dbm(pin, pout)}


def main():
    post_main("compression", figures)


if __name__ == "__main__":
    main()
