# ----------------------------------------------------------------------------
# test_array_caps.py         Wiring figures of the extracted array
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.array_caps import capacitors, farads, figures, subcircuit_lines
from measure.table import MeasureError

CASE = Path(__file__).parent / "cases" / "array_caps.spice"


def case_lines(tmp_path, old=None, new=None):
    text = CASE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "array.spice"
    path.write_text(text)
    return subcircuit_lines(path)


def test_known_case():
    result = figures(subcircuit_lines(CASE))
    assert result["wiring_op_ff"] == pytest.approx(12 + 4 + 30)
    assert result["wiring_on_ff"] == pytest.approx(5 + 11 + 31)
    assert result["wiring_cp_ff"] == pytest.approx(12 + 5 + 40)
    assert result["wiring_cn_ff"] == pytest.approx(11 + 4 + 41)
    assert result["cp_imbalance_ff"] == pytest.approx(7)
    assert result["cn_imbalance_ff"] == pytest.approx(7)
    # so1 has 25 fF over its one cell; so0 has 20 fF over two
    assert result["line_ff_per_cell_max"] == pytest.approx(25)


def test_imbalance_in_both_orders(tmp_path):
    swapped = figures(case_lines(tmp_path, "C0 op cp 12f\nC1 cp on 5f", "C0 op cp 5f\nC1 cp on 12f"))
    assert swapped["cp_imbalance_ff"] == pytest.approx(7)
    lopsided = figures(case_lines(tmp_path, "C3 op cn 4f", "C3 op cn 10f"))
    assert lopsided["cn_imbalance_ff"] == pytest.approx(1)
    assert lopsided["cp_imbalance_ff"] == pytest.approx(7)


def test_worst_line_in_both_orders(tmp_path):
    first = figures(case_lines(tmp_path, "C16 so4 vss 9f", "C16 so4 vss 40f"))
    assert first["line_ff_per_cell_max"] == pytest.approx(40)
    second = figures(case_lines(tmp_path, "C8 so0 vss 20f", "C8 so0 vss 90f"))
    assert second["line_ff_per_cell_max"] == pytest.approx(45)


def test_cell_count_from_output_devices(tmp_path):
    # a third so0 cell spreads its 20 fF further
    lines = case_lines(tmp_path, "X12 vss", "X12 op so0 cp vss npn13g2 nx=1\nX13 on so0 cn vss npn13g2 nx=1\nX14 vss")
    result = figures(lines)
    assert result["line_ff_per_cell_max"] == pytest.approx(25)
    heavy = figures(case_lines(tmp_path, "C8 so0 vss 20f", "C8 so0 vss 60f"))
    assert heavy["line_ff_per_cell_max"] == pytest.approx(30)


def test_units():
    assert farads("12f") == pytest.approx(12e-15)
    assert farads("0.04p") == pytest.approx(40e-15)
    assert farads("4.1e-14") == pytest.approx(41e-15)
    assert farads("3fF") == pytest.approx(3e-15)


def test_pairs_sum_in_either_order(tmp_path):
    pairs = capacitors(case_lines(tmp_path, "C1 cp on 5f", "C1 cp on 5f\nC18 on cp 2f"))
    assert pairs[frozenset(("cp", "on"))] == pytest.approx(7)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        subcircuit_lines(tmp_path / "none.spice")


def test_missing_subcircuit(tmp_path):
    with pytest.raises(MeasureError):
        case_lines(tmp_path, ".subckt steering_array", ".subckt other_block")


def test_garbled_value(tmp_path):
    with pytest.raises(MeasureError):
        figures(case_lines(tmp_path, "C4 op vss 30f", "C4 op vss 30x"))


def test_capacitor_without_value(tmp_path):
    with pytest.raises(MeasureError):
        figures(case_lines(tmp_path, "C4 op vss 30f", "C4 op vss"))


def test_net_without_capacitance(tmp_path):
    lines = case_lines(tmp_path, "C0 op cp 12f\n", "")
    lines = [words for words in lines if not (words[0].startswith("c") and "op" in words[1:3])]
    with pytest.raises(MeasureError):
        figures(lines)


def test_segment_without_cells(tmp_path):
    with pytest.raises(MeasureError):
        figures(case_lines(tmp_path, "X10 op so4 cp", "X10 op so3 cp"))
