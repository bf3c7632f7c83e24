# ----------------------------------------------------------------------------
# test_ron_loop.py           Figures of the replica loop's bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.post_ron_loop import later_gate, overshoot_pct, phase_margin_deg, settle_time
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# a two-pole loop gain: 40 dB, poles at 100 kHz and 20 MHz
GAIN, POLE_1, POLE_2 = 100.0, 1e5, 2e7


def two_pole(freq):
    return GAIN / ((1 + 1j * freq / POLE_1) * (1 + 1j * freq / POLE_2))


def expected_margin():
    freq = np.logspace(3, 10, 2_000_001)
    gain = two_pole(freq)
    unity = freq[np.argmin(np.abs(np.abs(gain) - 1))]
    return 180 + np.angle(two_pole(unity), deg=True), unity


def write_ac(path, freq, loop):
    injected = np.full(freq.shape, 0.7 - 0.2j)
    returned = -loop * injected
    header = "frequency v(von_a) v(von_a) v(replica_a) v(replica_a)"
    rows = [f"{f:.12e} {r.real:.12e} {r.imag:.12e} {i.real:.12e} {i.imag:.12e}" for f, r, i in zip(freq, returned, injected)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def start_wave(time, tau=10e-9, level=0.9, release=5e-9):
    enable = np.where(time >= release, 1.2, 0.0)
    von = np.where(time >= release, level * (1 - np.exp(-(time - release) / tau)), 0.0)
    return enable, von


def second_order_wave(time, damping=0.5, natural=2 * np.pi * 50e6, level=0.9, release=5e-9):
    """Step response of a second-order loop, released at release."""
    since = np.clip(time - release, 0, None)
    damped = natural * np.sqrt(1 - damping**2)
    decay = np.exp(-damping * natural * since) / np.sqrt(1 - damping**2)
    return level * (1 - decay * np.sin(damped * since + np.arccos(damping)))


def write_start(path, time, enable, von, bridge=None, shunt=None):
    """Start-up table; each gate follows von unless its own wave is given."""
    bridge = von if bridge is None else bridge
    shunt = von if shunt is None else shunt
    rows = [f"{t:.12e} {e:.12e} {v:.12e} {b:.12e} {v:.12e} {s:.12e}" for t, e, v, b, s in zip(time, enable, von, bridge, shunt)]
    header = "time v(enable) v(von_s) v(xatt_s.gate_b_p) v(von_t) v(xatt_t.gate_s)"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "measure.post_ron_loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


def good_run(folder):
    freq = np.logspace(3, 10, 141)
    write_ac(folder / "ron_loop_ac.txt", freq, two_pole(freq))
    time = np.linspace(0, 300e-9, 30001)
    write_start(folder / "ron_loop_start.txt", time, *start_wave(time))


def test_ron_loop_figures(tmp_path):
    good_run(tmp_path)
    code, figures = run_post(tmp_path)
    assert code == 0
    margin, unity = expected_margin()
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx(40.0, abs=0.01)
    # 1 % of a 10 ns exponential: 10 ns ln 100
    assert figures["start_ns"] == pytest.approx(10 * np.log(100), abs=0.05)
    assert figures["von_v"] == pytest.approx(0.9, abs=1e-4)
    # an exponential approach never passes its final level
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bridge_tau, shunt_tau", [(4e-9, 7e-9), (7e-9, 4e-9)])
def test_gate_start_takes_the_later_gate(tmp_path, bridge_tau, shunt_tau):
    good_run(tmp_path)
    time = np.linspace(0, 300e-9, 30001)
    enable, von = start_wave(time)
    _, bridge = start_wave(time, tau=bridge_tau, level=0.95)
    _, shunt = start_wave(time, tau=shunt_tau, level=0.85)
    write_start(tmp_path / "ron_loop_start.txt", time, enable, von, bridge, shunt)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["gate_bridge_ns"] == pytest.approx(bridge_tau * 1e9 * np.log(100), abs=0.05)
    assert figures["gate_shunt_ns"] == pytest.approx(shunt_tau * 1e9 * np.log(100), abs=0.05)
    assert figures["gate_start_ns"] == pytest.approx(max(bridge_tau, shunt_tau) * 1e9 * np.log(100), abs=0.05)
    assert figures["gate_later_state"] == (0 if bridge_tau > shunt_tau else 1)
    assert figures["gate_bridge_v"] == pytest.approx(0.95, abs=1e-4)
    assert figures["gate_shunt_v"] == pytest.approx(0.85, abs=1e-4)
    # the loop's own start is still read on von
    assert figures["start_ns"] == pytest.approx(10 * np.log(100), abs=0.05)


def test_later_gate_both_orders():
    assert later_gate(12e-9, 9e-9) == (12e-9, 0)
    assert later_gate(9e-9, 12e-9) == (12e-9, 1)


def test_unsettled_gate_fails(tmp_path):
    good_run(tmp_path)
    time = np.linspace(0, 300e-9, 30001)
    enable, von = start_wave(time)
    write_start(tmp_path / "ron_loop_start.txt", time, enable, von, shunt=0.9 * time / time[-1])
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_missing_gate_column_fails(tmp_path):
    good_run(tmp_path)
    path = tmp_path / "ron_loop_start.txt"
    lines = [" ".join(line.split()[:3]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_second_order_overshoot(tmp_path):
    good_run(tmp_path)
    time = np.linspace(0, 300e-9, 30001)
    enable, _ = start_wave(time)
    write_start(tmp_path / "ron_loop_start.txt", time, enable, second_order_wave(time))
    code, figures = run_post(tmp_path)
    assert code == 0
    # exp(-pi zeta / sqrt(1 - zeta^2)) at zeta = 0.5
    assert figures["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.5 / np.sqrt(0.75)), abs=0.01)


def test_positive_feedback_fails():
    freq = np.logspace(3, 10, 141)
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, -two_pole(freq))


def test_loop_below_unity_fails():
    freq = np.logspace(3, 10, 141)
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, two_pole(freq) / 1000)


def test_unsettled_start_fails():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(MeasureError):
        settle_time(time, 0.9 * time / time[-1] + 0.1, 5e-9)


def test_overshoot_counts():
    # a level that passes its final value and comes back settles when it comes back
    time = np.linspace(0, 300e-9, 30001)
    von = np.where((time > 20e-9) & (time < 60e-9), 1.1, 0.9)
    settle, level = settle_time(time, von, 5e-9)
    assert level == pytest.approx(0.9)
    assert settle == pytest.approx(55e-9, abs=0.02e-9)
    assert overshoot_pct(time, von, 5e-9, level) == pytest.approx(100 * 0.2 / 0.9)


def test_overshoot_after_the_run_fails():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(MeasureError):
        overshoot_pct(time, np.full(time.shape, 0.9), 301e-9, 0.9)


def test_missing_start_fails(tmp_path):
    good_run(tmp_path)
    (tmp_path / "ron_loop_start.txt").unlink()
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_garbled_ac_fails(tmp_path):
    good_run(tmp_path)
    path = tmp_path / "ron_loop_ac.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures
