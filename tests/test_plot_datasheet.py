# ----------------------------------------------------------------------------
# test_plot_datasheet.py     Datasheet curves on missing and garbled runs
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN_NAME = "test run"

specification = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_datasheet)


def sparam_run(tmp_path, garbled=None, missing=None):
    """A run folder whose sparam run at tt holds the five codes, one of them garbled or missing."""
    folder = tmp_path / "run" / "spec" / "sparam" / "tt"
    folder.mkdir(parents=True)
    for code in range(5):
        if code == missing:
            continue
        case = "plot_sparam_garbled.txt" if code == garbled else "plot_sparam_code.txt"
        shutil.copy(CASES / case, folder / f"sparam_code{code}.txt")
    return tmp_path / "run"


def draw(run, tmp_path, *curves, extra=()):
    return plot_datasheet.main([str(run), str(tmp_path / "array"), "--run-name", RUN_NAME,
                                "--output", str(tmp_path / "doc"), "--curves", *curves, *extra])


def test_known_run_draws_its_curve(tmp_path):
    run = sparam_run(tmp_path)
    assert draw(run, tmp_path, "s21", "s11") == 0
    for name in ("ds_s21.png", "ds_s11.png"):
        picture = tmp_path / "doc" / name
        assert picture.is_file() and 0 < picture.stat().st_size < 80_000


@pytest.mark.parametrize("kind", ["missing", "garbled"])
def test_bad_code_file_fails_and_names_it(tmp_path, capsys, kind):
    run = sparam_run(tmp_path, **{kind: 3})
    stale = tmp_path / "doc" / "ds_s21.png"
    stale.parent.mkdir()
    stale.write_bytes(b"from another run")
    assert draw(run, tmp_path, "s21") == 1
    assert "sparam_code3.txt" in capsys.readouterr().err
    assert not stale.exists()


def test_missing_corner_fails_and_names_it(tmp_path, capsys):
    run = sparam_run(tmp_path)
    assert draw(run, tmp_path, "phase") == 1
    assert "sparam/ss_cold" in capsys.readouterr().err


def test_garbled_values_fail_and_name_the_file(tmp_path, capsys):
    run = sparam_run(tmp_path)
    shutil.copy(CASES / "plot_values_garbled.csv", run / "spec" / "values.csv")
    assert draw(run, tmp_path, "table") == 1
    error = capsys.readouterr().err
    assert "values.csv: line 3" in error
    assert not (tmp_path / "doc" / "characteristics.rst").exists()


def test_missing_values_fail_and_name_the_file(tmp_path, capsys):
    run = sparam_run(tmp_path)
    assert draw(run, tmp_path, "table") == 1
    assert "spec/values.csv: no such file" in capsys.readouterr().err


def test_missing_model_output_fails_and_names_it(tmp_path, capsys):
    run = sparam_run(tmp_path)
    assert draw(run, tmp_path, "amam", extra=["--model", str(tmp_path / "model")]) == 1
    assert "model_parameters.json: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("row, least, greatest, expected", [
    ({"max": 2.35}, 2.0, 2.308, 0.042),
    ({"min": 10}, 13.45, 19.0, 3.45),
    ({"min": 7.9, "max": 8.1}, 7.95, 8.09, 0.01),
    ({"min": 7.9, "max": 8.1}, 7.91, 8.05, 0.01),
    ({"max": 2}, 1.9, 2.09, -0.09),
])
def test_margin_is_the_distance_inside_the_bound(row, least, greatest, expected):
    assert plot_datasheet.margin(row, least, greatest) == pytest.approx(expected)


def test_margin_of_an_unbounded_row_is_none():
    assert plot_datasheet.margin({}, 1.0, 2.0) is None
