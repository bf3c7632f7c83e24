#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# strip_ring_dummies.py      Extracted array without its shorted dummy ring
# ----------------------------------------------------------------------------
"""Write the extracted steering array without the dummy ring's devices.

The ring's npn13G2 cells have every terminal on vss, so they carry no current
and no signal, but ngspice still solves them at every time point. LVS drops
them as shorted dummies, and the netlist written here still matches the
schematic. Every capacitor of the extraction is kept.
"""

import argparse
import pathlib
import sys

DUMMY_NET = "vss"


def is_ring_dummy(words):
    """An npn13G2 instance whose collector, base, emitter and substrate are all on vss."""
    return (len(words) >= 6 and words[0].lower().startswith("x") and words[5].lower() == "npn13g2"
            and all(word.lower() == DUMMY_NET for word in words[1:5]))


def strip(text):
    """The netlist without ring dummies, and how many were removed."""
    kept, removed = [], 0
    for line in text.splitlines():
        if is_ring_dummy(line.split()):
            removed += 1
        else:
            kept.append(line)
    return "\n".join(kept) + "\n", removed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args(argv)

    if not arguments.source.is_file():
        sys.exit(f"strip_ring_dummies: {arguments.source}: no such file")
    text, removed = strip(arguments.source.read_text())
    if removed == 0:
        sys.exit(f"strip_ring_dummies: {arguments.source} holds no ring dummy")
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}: {removed} ring dummies removed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
