# ----------------------------------------------------------------------------
# test_table.py              Readers of ngspice output
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure.table import MeasureError, read_run, read_show, read_table, report

CASES = Path(__file__).parent / "cases"


def test_complex_columns_pair_up():
    table = read_table(CASES / "ac_complex.txt", ["frequency", "v(a)", "V(B)"])
    assert np.allclose(table["frequency"], [1e9, 2e9])
    assert np.allclose(table["v(a)"], [1, 0.5 + 0.5j])
    assert np.allclose(table["V(B)"], [2j, -1])


def test_real_columns():
    table = read_table(CASES / "tran_real.txt", ["time", "v(a)"])
    assert np.allclose(table["v(a)"], [0, 1, 0.5])


def test_run_names_its_traces():
    run = read_run(CASES / "tran_real.txt", {"t": "time", "out": "V(A)"})
    assert list(run) == ["t", "out"]
    assert np.allclose(run["out"], [0, 1, 0.5])
    with pytest.raises(MeasureError):
        read_run(CASES / "tran_real.txt", {"out": "v(b)"})


@pytest.mark.parametrize("name, columns", [
    ("tran_garbled.txt", ["time", "v(a)"]),
    ("tran_real.txt", ["time", "v(b)"]),
    ("absent.txt", ["time"]),
])
def test_bad_tables_fail(name, columns):
    with pytest.raises(MeasureError):
        read_table(CASES / name, columns)


def test_show_blocks_merge():
    devices = read_show(CASES / "show_op.txt")
    assert devices["q.xdut.xdrv.xq2.qnpn13g2"] == {"vbe": 0.87, "vbc": -0.7}
    assert devices["q.xdut.xbias.xq0.qnpn13g2"]["vbc"] == 0.01
    assert len(devices) == 4


def test_show_short_row_fails():
    with pytest.raises(MeasureError):
        read_show(CASES / "show_garbled.txt")


def test_report_refuses_nan(capsys):
    report({"gain_db": 12.5})
    assert capsys.readouterr().out == "gain_db = 12.5\n"
    with pytest.raises(MeasureError):
        report({"gain_db": float("nan")})
