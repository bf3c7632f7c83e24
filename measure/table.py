# ----------------------------------------------------------------------------
# table.py                   Reader of ngspice wrdata tables
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A bench's output is missing, garbled or out of the range a figure needs."""


def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector fills two columns (real, imaginary) under its name written
    twice, and comes back complex. Every name in columns must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    # a complex vector repeats its name over its real and imaginary columns
    if width != len(header):
        raise MeasureError(f"{path}: {width} columns under {len(header)} names")
    layout, index = {}, 0
    while index < width:
        pair = index + 1 < width and header[index + 1] == header[index]
        layout[header[index]] = [index, index + 1] if pair else [index]
        index += 2 if pair else 1

    found = {}
    for name in columns:
        key = name.lower()
        match = [known for known in layout if known.lower() == key]
        if not match:
            raise MeasureError(f"{path}: no column {name}")
        where = layout[match[0]]
        found[name] = data[:, where[0]] if len(where) == 1 else data[:, where[0]] + 1j * data[:, where[1]]
    return found


def read_run(path, signals):
    """Real traces of a transient wrdata file, keyed by the names of signals."""
    table = read_table(path, list(signals.values()))
    return {name: table[column].real for name, column in signals.items()}


def finite(value, name):
    """The value, or MeasureError where it is not a finite number."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def read_show(path):
    """Operating-point quantities per device from ngspice's 'show' listing.

    The listing comes in blocks, each opening with a 'device' row of names and
    followed by one row per quantity.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    devices, names = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] == "model" or ":" in words[0]:
            continue
        if words[0] == "device":
            names = words[1:]
            devices.update({name: {} for name in names})
        elif names:
            if len(words) != len(names) + 1:
                raise MeasureError(f"{path}: the row {words[0]} has {len(words) - 1} values for {len(names)} devices")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"{path}: unparsed row {line.strip()!r}") from None
            for name, value in zip(names, values):
                devices[name][words[0]] = value
    if not devices:
        raise MeasureError(f"{path}: no device listed")
    return devices


def run_folder():
    """The folder of the bench's run, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasureError("SIGNOFF_DIR names no folder")
    return Path(folder)


def post_main(bench, figures):
    """Print the figures of a bench's run folder, or exit non-zero with the reason."""
    try:
        report(figures(run_folder()))
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")


def report(figures):
    """Print figures as 'name = number', refusing any that is not finite."""
    for name, value in figures.items():
        print(f"{name} = {finite(float(value), name):.6g}")
