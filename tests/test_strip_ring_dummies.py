# ----------------------------------------------------------------------------
# test_strip_ring_dummies.py Extracted array without its dummy ring
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from strip_ring_dummies import strip  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "strip_ring_dummies.py"
NETLIST = """* steering_array, extracted by Magic
.subckt steering_array cp cn op on so0 sd0 vdd vss
X0 vss vss vss vss npn13g2 nx=1
X1 op so0 cp vss npn13g2 nx=1
X2 vdd sd0 cp vss npn13g2 nx=1
X3 VSS vss vss vss npn13g2 nx=1
X4 op sd0 sd0 vss npn13g2 nx=1
Cw0 cn cp 3.1e-14
Cw1 op vss 2.0e-15
.ends
"""


def test_only_devices_with_every_terminal_on_vss_go():
    text, removed = strip(NETLIST)
    assert removed == 2
    assert "X0 " not in text and "X3 " not in text
    for kept in ("X1 op so0 cp", "X2 vdd sd0 cp", "X4 op sd0 sd0", "Cw0 cn cp", "Cw1 op vss", ".ends"):
        assert kept in text


def test_netlist_without_dummies_fails(tmp_path):
    source = tmp_path / "array.spice"
    source.write_text(NETLIST.replace("X0 vss vss vss vss", "X0 op so0 cp vss").replace("X3 VSS vss vss vss", "X3 op so0 cp vss"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
