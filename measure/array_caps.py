# ----------------------------------------------------------------------------
# array_caps.py              Wiring capacitance of the extracted array
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from .table import MeasureError

SIGNALS = ("op", "on", "cp", "cn")
SEGMENTS = 5
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnu]?)f?$")


def farads(text):
    """A SPICE value with an optional scale letter, in farads."""
    match = VALUE.match(text.lower())
    if not match:
        raise MeasureError(f"unparsed capacitance value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def subcircuit_lines(path, subcircuit="steering_array"):
    """Words of each element line inside the subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines, inside, seen = [], False, False
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside, seen = True, True
        elif words[0] == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if not seen:
        raise MeasureError(f"{path}: no subcircuit {subcircuit}")
    return lines


def segment_cells(lines):
    """Cells of each segment, counted from the output devices on each line so<k>."""
    counts = []
    for segment in range(SEGMENTS):
        outputs = sum(1 for words in lines if words[0].startswith("x") and len(words) > 3
                      and words[1] in ("op", "on") and words[2] == f"so{segment}")
        if outputs == 0 or outputs % 2:
            raise MeasureError(f"segment {segment} has {outputs} output devices")
        counts.append(outputs // 2)
    return counts


def capacitors(lines):
    """Capacitance in fF between each pair of nets, in either order."""
    pairs = {}
    for words in lines:
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor {words[0]} has no value")
        key = frozenset(words[1:3])
        pairs[key] = pairs.get(key, 0.0) + farads(words[3].split("=")[-1]) * 1e15
    return pairs


def coupling(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def wiring(pairs, net):
    """Every capacitance from net to any other net."""
    total = sum(value for key, value in pairs.items() if net in key and len(key) == 2)
    if total <= 0:
        raise MeasureError(f"net {net} carries no extracted capacitance")
    return total


def figures(lines):
    pairs = capacitors(lines)
    result = {f"wiring_{net}_ff": wiring(pairs, net) for net in SIGNALS}
    result["cp_imbalance_ff"] = abs(coupling(pairs, "op", "cp") - coupling(pairs, "on", "cp"))
    result["cn_imbalance_ff"] = abs(coupling(pairs, "on", "cn") - coupling(pairs, "op", "cn"))
    per_cell = [wiring(pairs, f"{kind}{segment}") / cells
                for segment, cells in enumerate(segment_cells(lines)) for kind in ("so", "sd")]
    result["line_ff_per_cell_max"] = max(per_cell)
    return result


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise MeasureError("SIGNOFF_NETLIST is not set")
        for name, value in figures(subcircuit_lines(netlist)).items():
            print(f"{name} = {value:.4g}")
    except MeasureError as error:
        print(f"array_caps: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
