# ----------------------------------------------------------------------------
# test_posts.py              Bench post scripts on synthetic runs
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def write_table(path, names, columns):
    """A wrdata file: one scale column, then real and imaginary parts of complex vectors."""
    rows = []
    for values in zip(*columns):
        row = [values[0].real]
        for value in values[1:]:
            row += [value.real, value.imag] if np.iscomplexobj(columns[1]) else [value.real]
        rows.append(" ".join(f"{number:.12e}" for number in row))
    if np.iscomplexobj(columns[1]):
        names = names[:1] + [name for name in names[1:] for _ in range(2)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def run_post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


# code gains relative to the first, and their phases
RATIOS = [1.0, 0.8, 0.63, 0.5, 0.4]
PHASES = [0.0, 2.0, -1.5, 1.0, 3.0]


def sparam_run(folder, gamma=0.2, gain=5.0):
    freq = np.linspace(10e9, 50e9, 401)
    peak = 1 / (1 + 1j * (freq - 30e9) / 20e9)
    z_in = 100 * (1 + gamma) / (1 - gamma)
    for code, (ratio, degrees) in enumerate(zip(RATIOS, PHASES)):
        s21 = gain * ratio * np.exp(1j * np.deg2rad(degrees)) * peak
        v_in = np.full(freq.shape, z_in / (z_in + 100), complex)
        columns = [freq + 0j, np.full(freq.shape, 0.5 + 0j), np.full(freq.shape, -0.5 + 0j), v_in / 2, -v_in / 2, s21 / 4, -s21 / 4]
        write_table(folder / f"sparam_code{code}.txt", ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)"], columns)
    shutil.copy(CASES / "show_op.txt", folder / "sparam_op.txt")


def test_sparam_figures(tmp_path):
    sparam_run(tmp_path)
    code, figures = run_post("measure.post_sparam", tmp_path)
    assert code == 0
    peak = 1 / (1 + 1j * (28e9 - 30e9) / 20e9)
    assert figures["s21_db"] == pytest.approx(20 * np.log10(5 * abs(peak)), abs=1e-3)
    assert figures["step_max_db"] == pytest.approx(20 * np.log10(0.8 / 0.63), abs=1e-3)
    assert figures["step_min_db"] == pytest.approx(20 * np.log10(1 / 0.8), abs=1e-3)
    assert figures["phase_spread_deg"] == pytest.approx(4.5, abs=1e-3)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)
    assert figures["peak_ghz"] == pytest.approx(30.0)
    # the array's device is left out of the headroom figures
    assert figures["vce_min_v"] == pytest.approx(0.84)
    assert figures["vbc_max_v"] == pytest.approx(0.01)


def test_sparam_missing_code_fails(tmp_path):
    sparam_run(tmp_path)
    (tmp_path / "sparam_code3.txt").unlink()
    code, figures = run_post("measure.post_sparam", tmp_path)
    assert code != 0 and not figures


def stability_run(folder, s):
    """Two drives of a known two-port between 50 ohm a side terminations."""
    freq = np.logspace(8, 11, 50)
    for code in range(5):
        for forward in (1, 0):
            a = np.array([0.1, 0.0]) if forward else np.array([0.0, 0.1])
            b = s @ a
            # a differential port of 100 ohm: Vd = (a + b) 10, Id = (a - b) / 10
            v = (a + b) * 10
            current = (a - b) / 10
            emf = v + 100 * current
            columns = [freq + 0j]
            columns += [np.full(freq.shape, emf[0] / 2), np.full(freq.shape, -emf[0] / 2), np.full(freq.shape, v[0] / 2), np.full(freq.shape, -v[0] / 2)]
            columns += [np.full(freq.shape, emf[1] / 2), np.full(freq.shape, -emf[1] / 2), np.full(freq.shape, v[1] / 2), np.full(freq.shape, -v[1] / 2)]
            write_table(folder / f"stability_code{code}_fwd{forward}.txt",
                        ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(op_blk)", "v(on_blk)", "v(out_p)", "v(out_n)"], columns)


def test_stability_mu(tmp_path):
    s = np.array([[0.5, 0.1], [2.0, 0.5]], complex)
    stability_run(tmp_path, s)
    code, figures = run_post("measure.post_stability", tmp_path)
    assert code == 0
    assert figures["mu_min"] == pytest.approx(0.75 / 0.675, rel=1e-6)


def test_stability_garbled_fails(tmp_path):
    stability_run(tmp_path, np.array([[0.5, 0.1], [2.0, 0.5]], complex))
    (tmp_path / "stability_code2_fwd0.txt").write_text("frequency v(sp)\n1e9 oops\n")
    code, _ = run_post("measure.post_stability", tmp_path)
    assert code != 0


def compression_run(folder, gain=2.0, clip=0.3, levels=10, ac_offset_db=0.0):
    """The bench's levels, -35 dBm then -19 dBm up in 2 dB steps, through a
    tanh limiter, at the bench's fixed 2.5 ps step and warped drive, with the
    AC point ac_offset_db above the limiter's small-signal gain."""
    step = 2.5e-12
    drive = np.arctan(np.pi * 28e9 * step) / (np.pi * step)
    time = np.linspace(0, 1.6e-9, 641)
    for level in range(levels):
        pin = -35 if level == 0 else -21 + 2 * level
        emf = np.sqrt(8 * 100 * 1e-3 * 10 ** (pin / 10))
        source = emf * np.cos(2 * np.pi * drive * time)
        output = clip * np.tanh(gain / 2 * source / clip)
        columns = [time, source / 2, -source / 2, output / 2, -output / 2]
        write_table(folder / f"compression_level{level}.txt", ["time", "v(sp)", "v(sn)", "v(out_p)", "v(out_n)"], columns)
    ac = gain / 2 * 10 ** (ac_offset_db / 20) * np.exp(0.7j)
    columns = [np.array([28e9 + 0j]), np.array([0.5 + 0j]), np.array([-0.5 + 0j]), np.array([ac / 2]), np.array([-ac / 2])]
    write_table(folder / "compression_ac.txt", ["frequency", "v(sp)", "v(sn)", "v(out_p)", "v(out_n)"], columns)


def test_compression_of_a_tanh(tmp_path):
    compression_run(tmp_path)
    code, figures = run_post("measure.post_compression", tmp_path)
    assert code == 0
    # the limiter's own knee, from a fine sweep of its fundamental against its small-signal output
    fine = np.linspace(0.01, 1.2, 2000) * 0.3
    phase = np.linspace(0, 2 * np.pi, 4001)[:-1]
    fundamental = [2 * np.mean(0.3 * np.tanh(x * np.cos(phase) / 0.3) * np.cos(phase)) for x in fine]
    ratio = 20 * np.log10(np.array(fundamental) / fine)
    knee = fine[np.argmax(ratio <= ratio[0] - 1)]
    expected = 10 * np.log10((np.interp(knee, fine, fundamental) ** 2) / 200 / 1e-3)
    assert figures["op1db_dbm"] == pytest.approx(expected, abs=0.15)


def test_compression_small_level_against_ac(tmp_path):
    compression_run(tmp_path, ac_offset_db=0.4)
    code, figures = run_post("measure.post_compression", tmp_path)
    assert code == 0
    assert figures["small_gain_error_db"] == pytest.approx(-0.4, abs=0.01)


def test_compression_without_ac_point_fails(tmp_path):
    compression_run(tmp_path)
    (tmp_path / "compression_ac.txt").unlink()
    code, figures = run_post("measure.post_compression", tmp_path)
    assert code != 0 and not figures


def test_compression_with_a_moved_step_fails(tmp_path):
    compression_run(tmp_path)
    path = tmp_path / "compression_level2.txt"
    lines = path.read_text().splitlines()
    # a time point at 1.3 ns moved by half a step, inside the reading window
    fields = lines[521].split()
    fields[0] = f"{float(fields[0]) + 1.25e-12:.12e}"
    lines[521] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post("measure.post_compression", tmp_path)
    assert code != 0 and not figures


def test_compression_of_a_stopped_sweep(tmp_path):
    compression_run(tmp_path, levels=10)
    _, full = run_post("measure.post_compression", tmp_path)
    for level in (8, 9):
        (tmp_path / f"compression_level{level}.txt").unlink()
    code, figures = run_post("measure.post_compression", tmp_path)
    assert code == 0
    assert figures["op1db_dbm"] == pytest.approx(full["op1db_dbm"], abs=1e-9)


def test_compression_with_a_gap_fails(tmp_path):
    compression_run(tmp_path)
    (tmp_path / "compression_level4.txt").unlink()
    code, figures = run_post("measure.post_compression", tmp_path)
    assert code != 0 and not figures


def test_compression_stopped_before_the_knee_fails(tmp_path):
    compression_run(tmp_path, levels=3)
    code, figures = run_post("measure.post_compression", tmp_path)
    assert code != 0 and not figures


def test_compression_without_knee_fails(tmp_path):
    compression_run(tmp_path, clip=100.0)
    code, _ = run_post("measure.post_compression", tmp_path)
    assert code != 0
