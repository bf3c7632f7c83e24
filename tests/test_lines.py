# ----------------------------------------------------------------------------
# test_lines.py              Steering-line error and reverse Vbe
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.lines import MeasureError, line_error_mv, reverse_vbe_max

TIME = np.linspace(0, 20e-9, 2001)
VDD, VL = 2.0, 1.65


def step(at, low, high):
    return np.where(TIME < at, low, high)


def settled_lines(errors=None):
    """Bias on at 2 ns, segment 1 switched on at 10 ns; every line exact unless errors say otherwise."""
    errors = errors or {}
    vectors = {"vdd": np.full_like(TIME, VDD), "vl": np.full_like(TIME, VL), "bias_en_h": step(2e-9, 0.0, VDD)}
    for segment in range(5):
        on = 10e-9 if segment == 1 else (0.0 if segment == 0 else np.inf)
        vectors[f"en_h{segment}"] = step(on, 0.0, VDD)
        vectors[f"so{segment}"] = np.where(TIME < 2e-9, 0.0, np.where(TIME < on, VL, VDD))
        vectors[f"sd{segment}"] = np.where(TIME < 2e-9, 0.0, np.where(TIME < on, VDD, VL))
    for name, (start, offset) in errors.items():
        vectors[name] = vectors[name] + np.where((TIME > start) & (TIME < start + 3e-9), offset, 0.0)
    return vectors


def test_exact_lines_give_zero():
    assert line_error_mv(TIME, settled_lines()) == pytest.approx(0.0, abs=1e-9)


def test_late_line_after_code_change():
    # so1 still 4 mV low 2 ns after segment 1 switched on
    assert line_error_mv(TIME, settled_lines({"so1": (10.5e-9, -0.004)})) == pytest.approx(4.0)


def test_worst_line_in_either_order():
    first = settled_lines({"so1": (10.5e-9, -0.004), "sd1": (10.5e-9, 0.006)})
    second = settled_lines({"so1": (10.5e-9, -0.006), "sd1": (10.5e-9, 0.004)})
    assert line_error_mv(TIME, first) == pytest.approx(6.0)
    assert line_error_mv(TIME, second) == pytest.approx(6.0)


def test_release_counts_only_the_bias_rise():
    # sd0 6 mV high 2 ns after the bias rise, so1 4 mV low 2 ns after its enable
    vectors = settled_lines({"sd0": (3e-9, 0.006), "so1": (10.5e-9, -0.004)})
    assert line_error_mv(TIME, vectors, release=True) == pytest.approx(6.0)
    assert line_error_mv(TIME, vectors) == pytest.approx(4.0)


def test_error_before_the_probe_time_is_not_counted():
    # off by 50 mV only in the first nanosecond after the switch
    vectors = settled_lines()
    vectors["so1"] = vectors["so1"] - np.where((TIME > 10e-9) & (TIME < 11e-9), 0.05, 0.0)
    assert line_error_mv(TIME, vectors) == pytest.approx(0.0, abs=1e-9)


def test_switch_too_close_to_the_end_fails():
    vectors = settled_lines()
    vectors["en_h2"] = step(19e-9, 0.0, VDD)
    with pytest.raises(MeasureError):
        line_error_mv(TIME, vectors)


def test_no_switch_fails():
    vectors = {name: np.zeros_like(TIME) for name in settled_lines()}
    vectors["vdd"] = np.full_like(TIME, VDD)
    with pytest.raises(MeasureError):
        line_error_mv(TIME, vectors)


def test_reverse_vbe_is_emitter_over_base():
    vectors = settled_lines()
    vectors["cp"] = np.where(TIME < 12e-9, 1.2, 0.3)
    vectors["cn"] = np.full_like(TIME, 1.0)
    # sd lines at vss before 2 ns while cp sits at 1.2 V
    assert reverse_vbe_max(TIME, vectors, ("cp", "cn"), 0.0, 1.5e-9) == pytest.approx(1.2)
    assert reverse_vbe_max(TIME, vectors, ("cn", "cp"), 0.0, 1.5e-9) == pytest.approx(1.2)
    assert reverse_vbe_max(TIME, vectors, ("cp", "cn"), 5e-9, 9e-9) == pytest.approx(1.2 - VL)
