# ----------------------------------------------------------------------------
# post_compression.py        Figures of the compression bench
# ----------------------------------------------------------------------------

import numpy as np

from .compression import dbm, output_p1db_dbm, trapezoidal_drive_hz, uniform_step_s
from .table import MeasureError, post_main, read_table
from .tone import tone_phasor_on_points

TONE = 28e9
WINDOW = (1.1e-9, 1.6e-9)
COLUMNS = ["time", "v(sp)", "v(sn)", "v(out_p)", "v(out_n)"]
AC_COLUMNS = ["frequency", "v(sp)", "v(sn)", "v(out_p)", "v(out_n)"]


def level_powers(table):
    """Available source power and output power into 100 ohm, in dBm.

    The tone is read at the frequency that the run's fixed step maps onto
    28 GHz, which is the frequency that the bench drives.
    """
    time = table["time"].real
    drive = trapezoidal_drive_hz(TONE, uniform_step_s(time, *WINDOW))
    source = tone_phasor_on_points(time, (table["v(sp)"] - table["v(sn)"]).real, drive, *WINDOW)
    output = tone_phasor_on_points(time, (table["v(out_p)"] - table["v(out_n)"]).real, drive, *WINDOW)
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


def ac_gain_db(table):
    """Voltage gain from the source EMF to the output at the AC point, in dB."""
    if len(table["frequency"]) != 1 or abs(table["frequency"][0].real - TONE) > 1.0:
        raise MeasureError("the AC reference must hold the one point at 28 GHz")
    output = table["v(out_p)"][0] - table["v(out_n)"][0]
    source = table["v(sp)"][0] - table["v(sn)"][0]
    return float(20 * np.log10(abs(output) / abs(source)))


def figures(folder):
    powers = [level_powers(read_table(path, COLUMNS)) for path in level_files(folder)]
    pin, pout = zip(*powers)
    ac = ac_gain_db(read_table(folder / "compression_ac.txt", AC_COLUMNS))
    # output power into 100 ohm against available power is the EMF gain plus 6 dB
    small = pout[0] - pin[0] - 6.0206
    return {"op1db_dbm": output_p1db_dbm(pin, pout), "small_gain_error_db": small - ac}


def main():
    post_main("compression", figures)


if __name__ == "__main__":
    main()
