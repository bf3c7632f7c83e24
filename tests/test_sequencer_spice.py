# ----------------------------------------------------------------------------
# test_sequencer_spice.py    Kit-cell netlist of the sequencer
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sequencer_spice.py"
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "sequencer_small.json"
CELLS = CASES / "sequencer_cells.spice"
PORTS = "clk rst_n d0 d1 q0 q1"


def run(tmp_path, design=DESIGN, cells=CELLS, ports=PORTS):
    output = tmp_path / "sequencer.spice"
    command = [sys.executable, str(SCRIPT), str(design), str(cells), str(output)]
    if ports is not None:
        command[2:2] = ["--ports", ports]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, output


def body(output):
    return [line for line in output.read_text().splitlines() if not line.startswith("*")]


def edited_design(tmp_path, edit):
    design = json.loads(DESIGN.read_text())
    edit(design["modules"]["sequencer"])
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    return path


# ---------------------------------------------------------------- known answer
def test_pins_follow_the_kit_order(tmp_path):
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert body(output) == [
        ".subckt sequencer clk rst_n d0 d1 q0 q1 vdd_logic vss",
        "x1 d_inverted d0 vdd_logic vss sg13g2_inv_1",
        "x2 q0 clk d_inverted rst_n vdd_logic vss sg13g2_dfrbpq_1",
        "x3 n9 clk d1 vdd_logic vdd_logic vss sg13g2_dfrbpq_1",
        "x4 q1 n9 vss vdd_logic vss sg13g2_nand2_1",
        ".ends sequencer",
    ]


def test_port_order_is_not_checked_without_ports(tmp_path):
    result, output = run(tmp_path, ports=None)
    assert result.returncode == 0, result.stderr
    assert body(output)[0] == ".subckt sequencer clk rst_n d0 d1 q0 q1 vdd_logic vss"


# ---------------------------------------------------------------- refused inputs
def test_other_port_order_fails(tmp_path):
    result, output = run(tmp_path, ports="clk rst_n d1 d0 q0 q1")
    assert result.returncode != 0
    assert "expected" in result.stderr
    assert not output.exists()


def test_missing_port_fails(tmp_path):
    result, output = run(tmp_path, ports=PORTS + " q2")
    assert result.returncode != 0
    assert not output.exists()


def test_missing_design_fails(tmp_path):
    result, output = run(tmp_path, design=tmp_path / "none.json")
    assert result.returncode != 0
    assert not output.exists()


def test_garbled_design_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(DESIGN.read_text()[:400])
    result, output = run(tmp_path, design=garbled)
    assert result.returncode != 0
    assert not output.exists()


def test_cell_missing_from_kit_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace(".subckt sg13g2_nand2_1", ".subckt sg13g2_nand2_2"))
    result, output = run(tmp_path, cells=cells)
    assert result.returncode != 0
    assert "sg13g2_nand2_1" in result.stderr
    assert not output.exists()


def test_unconnected_input_fails(tmp_path):
    def drop_reset(module):
        del module["cells"]["$auto$ff$2"]["connections"]["RESET_B"]

    result, output = run(tmp_path, design=edited_design(tmp_path, drop_reset))
    assert result.returncode != 0
    assert "RESET_B" in result.stderr
    assert not output.exists()


def test_undriven_pin_fails(tmp_path):
    def float_input(module):
        module["cells"]["$abc$4$nand"]["connections"]["B"] = ["x"]

    result, output = run(tmp_path, design=edited_design(tmp_path, float_input))
    assert result.returncode != 0
    assert not output.exists()
