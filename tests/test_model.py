# ----------------------------------------------------------------------------
# test_model.py              Stages, fits, EVM and the model bench
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc

from measure.table import MeasureError
from model import bench, evm, spice
from model.spice import Corner
from model.stage import Chain, Distortion, Stage, cascade, fit_distortion, network, node_gains, rapp, saleh_phase

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FREQ = np.linspace(20e9, 36e9, 9)
Z0 = 100.0


# ---------------------------------------------------------------- known two-ports
def abcd_to_s(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    delta = a + b / Z0 + c * Z0 + d
    return np.stack([np.stack([(a + b / Z0 - c * Z0 - d) / delta, 2 * (a * d - b * c) / delta], -1),
                     np.stack([2 / delta, (-a + b / Z0 - c * Z0 + d) / delta], -1)], -2)


def series_rl(ohms, henries, freq=FREQ):
    z = ohms + 2j * np.pi * freq * henries
    return np.array([[[1, zz], [0, 1]] for zz in z])


def shunt_rc(ohms, farads, freq=FREQ):
    y = 1 / ohms + 2j * np.pi * freq * farads
    return np.array([[[1, 0], [yy, 1]] for yy in y])


def test_two_known_two_ports_cascade_to_their_product():
    first, second = series_rl(30, 0.2e-9), shunt_rc(80, 120e-15)
    total = cascade(network(FREQ, abcd_to_s(first), "first"), network(FREQ, abcd_to_s(second), "second"))
    assert total.s == pytest.approx(abcd_to_s(first @ second), abs=1e-12)
    # the product in the other order is another network
    assert not np.allclose(total.s, abcd_to_s(second @ first), atol=1e-3)


def test_node_voltages_follow_the_chain_matrices():
    first, second = shunt_rc(60, 90e-15) @ series_rl(20, 0.1e-9), series_rl(10, 0.3e-9) @ shunt_rc(150, 40e-15)
    load = 1 / (1 / 100 + 2j * np.pi * FREQ * 15e-15)
    inputs, split, output = node_gains(network(FREQ, abcd_to_s(first), "a"), network(FREQ, abcd_to_s(second), "b"),
                                       FREQ, (load - Z0) / (load + Z0))

    # unit EMF behind 100 ohm: 1 = V1 + 100 I1, with (V1, I1) = T (V3, V3 / ZL)
    total = first @ second
    v3 = 1 / (total[:, 0, 0] + total[:, 0, 1] / load + Z0 * (total[:, 1, 0] + total[:, 1, 1] / load))
    v2 = (second[:, 0, 0] + second[:, 0, 1] / load) * v3
    v1 = (total[:, 0, 0] + total[:, 0, 1] / load) * v3
    assert output == pytest.approx(v3, rel=1e-9)
    assert split == pytest.approx(v2, rel=1e-9)
    assert inputs == pytest.approx(v1, rel=1e-9)


def write_table(path, columns):
    """A wrdata file of complex columns under the bench's names."""
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    data = [np.real(columns["frequency"])]
    for name, values in columns.items():
        if name != "frequency":
            data += [np.real(values), np.imag(values)]
    rows = "\n".join(" ".join(f"{value:.15e}" for value in row) for row in zip(*data))
    path.write_text(" ".join(names[:1] + names[3:]) + "\n" + rows + "\n")


def solve_split_chain(freq, first, second, emf, split_current, load_current):
    """Differential node voltages and currents of the split chain, from its chain matrices.

    Unknowns: V1, I1, V2, I2 (into the VGA's output), I3 (into the driver's
    input), V3, I4 (into the driver's output).
    """
    load = 1 / 100 + 1j * np.pi * freq * 30e-15
    results = []
    for index in range(len(freq)):
        (a1, b1), (c1, d1) = first[index]
        (a2, b2), (c2, d2) = second[index]
        matrix = np.array([
            [1, 0, -a1, 0, 0, 0, 0], [0, 1, -c1, 0, 0, 0, 0],
            [0, 0, 1, 0, 0, -a2, 0], [0, 0, 0, 0, 1, -c2, 0],
            [1, 100, 0, 0, 0, 0, 0], [0, 0, 0, 1, 1, 0, 0], [0, 0, 0, 0, 0, load[index], 1]], complex)
        matrix[0, 3], matrix[1, 3] = b1, d1
        matrix[2, 6], matrix[3, 6] = b2, d2
        right = np.array([0, 0, 0, 0, emf, split_current, load_current])
        results.append(np.linalg.solve(matrix, right))
    return np.array(results).T


def test_stage_runs_give_back_the_stages(tmp_path):
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    first = series_rl(40, 0.15e-9, freq) @ shunt_rc(200, 300e-15, freq)
    second = shunt_rc(90, 60e-15, freq) @ series_rl(15, 0.25e-9, freq)
    test = np.exp(1j * np.radians(spice.LOAD_PHASE_DEG))
    for name, drive in (("forward", spice.FORWARD), ("reverse", spice.REVERSE)):
        v1, i1, v2, i2, i3, v3, _ = solve_split_chain(freq, first, second, 2 * drive["source"], drive["split"],
                                                      drive["load"] * test)
        half = {"v(sp)": drive["source"] + 0 * freq, "v(sn)": -drive["source"] + 0 * freq, "v(in_p)": v1 / 2,
                "v(in_n)": -v1 / 2, "v(jp)": v2 / 2, "v(jn)": -v2 / 2, "i(vvga_p)": -i2, "i(vvga_n)": i2,
                "i(vdrv_p)": i3, "i(vdrv_n)": -i3, "v(out_p)": v3 / 2, "v(out_n)": -v3 / 2}
        write_table(tmp_path / f"stages_code0_{name}.txt", {"frequency": freq + 0j, **half})
    vga, driver = bench.read_stages(tmp_path, 0)
    assert vga.s == pytest.approx(abcd_to_s(first), abs=1e-9)
    assert driver.s == pytest.approx(abcd_to_s(second), abs=1e-9)


# ---------------------------------------------------------------- AM-AM and AM-PM
def test_rapp_fit_returns_its_parameters():
    amplitude = np.geomspace(0.01, 1.2, 60)
    true = Distortion(saturation=0.35, smoothness=1.8, alpha=-0.9, beta=0.6)
    fit = fit_distortion(amplitude, true(amplitude))
    assert fit.saturation == pytest.approx(0.35, rel=1e-3)
    assert fit.smoothness == pytest.approx(1.8, rel=1e-3)
    assert fit.alpha == pytest.approx(-0.9, rel=1e-3)
    assert fit.beta == pytest.approx(0.6, rel=1e-3)


def test_rapp_is_one_db_down_where_expected():
    # at A = A_sat the gain is 2^(-1/2p): p = 1 gives 3.01 dB
    assert 20 * np.log10(rapp(0.2, 0.2, 1.0)) == pytest.approx(-3.0103, abs=1e-4)
    assert saleh_phase(1.0, 0.5, 1.0) == pytest.approx(0.25)


def test_fit_refuses_a_stage_that_never_compresses():
    amplitude = np.geomspace(0.01, 1, 20)
    with pytest.raises(MeasureError):
        fit_distortion(amplitude, np.ones(20, complex))


# ---------------------------------------------------------------- EVM
def flat_chain(gain_first, gain_second, first=Distortion(), second=Distortion()):
    s_first = np.zeros((len(FREQ), 2, 2), complex)
    s_second = np.zeros((len(FREQ), 2, 2), complex)
    s_first[:, 1, 0], s_second[:, 1, 0] = gain_first, gain_second
    return Chain(Stage(network(FREQ, s_first, "a"), first), Stage(network(FREQ, s_second, "b"), second))


def test_generated_frame_has_ten_db_papr():
    frame = evm.make_frame()
    assert evm.papr_db(frame.envelope) == pytest.approx(10.0, abs=0.2)
    assert frame.carriers.shape == (evm.SYMBOLS, evm.CARRIERS)
    assert evm.demodulate(frame.envelope) == pytest.approx(frame.carriers, abs=1e-9)


def test_evm_of_a_linear_channel_is_below_minus_60_db():
    chain = flat_chain(0.8 * np.exp(0.4j), 3.0 * np.exp(-1.1j))
    assert evm.model_evm_db(chain, evm.make_frame(), 6.0, 5.0, 28e9) < -60


def test_larger_backoff_gives_lower_evm():
    chain = flat_chain(1.0, 4.0, Distortion(saturation=2.0), Distortion(saturation=0.5, smoothness=1.5))
    frame = evm.make_frame()
    assert evm.model_evm_db(chain, frame, 9.0, 10.0, 28e9) < evm.model_evm_db(chain, frame, 3.0, 10.0, 28e9) - 5


def test_hard_limiter_matches_bussgang():
    # complex Gaussian samples clipped at gamma times their rms: the
    # least-squares gain is alpha = 1 - exp(-g^2) + sqrt(pi)/2 g erfc(g), and
    # EVM^2 = (1 - exp(-g^2)) / alpha^2 - 1
    rng = np.random.default_rng(5)
    sent = (rng.standard_normal(400_000) + 1j * rng.standard_normal(400_000)) / np.sqrt(2)
    gamma = 1.0
    limiter = Distortion(saturation=gamma, smoothness=1000)
    received = limiter(sent) * sent
    alpha = 1 - np.exp(-gamma ** 2) + np.sqrt(np.pi) / 2 * gamma * erfc(gamma)
    analytic = 10 * np.log10((1 - np.exp(-gamma ** 2)) / alpha ** 2 - 1)
    assert analytic == pytest.approx(-12.08, abs=0.01)
    assert evm.evm_db(received, sent) == pytest.approx(analytic, abs=0.1)


def test_evm_ignores_a_complex_gain():
    sent = evm.make_frame().carriers
    assert evm.evm_db(sent * (0.1 - 2j), sent) < -250


# ---------------------------------------------------------------- figures
def test_worst_figures_in_both_orders():
    transistors = 10 ** (np.array([17.0, 15.0, 13.0, 11.0, 9.0]) / 20)
    early = transistors * 10 ** (np.array([0.2, 0.0, 0.05, 0.0, 0.0]) / 20)
    late = transistors * 10 ** (np.array([0.0, 0.0, 0.05, 0.0, -0.2]) / 20)
    for model in (early, late):
        figures = bench.summarise(model, transistors, [-31, -35, -35, -35, -29], [6.4, 6, 5, 4, 3])
        assert figures["gain_error_db"] == pytest.approx(0.2)
        assert figures["evm_db"] == -29
        assert figures["op1db_dbm"] == 6.4
    figures = bench.summarise(early, transistors, [-29, -35, -35, -35, -31], [6.4, 6, 5, 4, 3])
    assert figures["evm_db"] == -29
    assert figures["model_step_max_db"] == pytest.approx(2.2)
    assert figures["model_step_min_db"] == pytest.approx(1.95)


# ---------------------------------------------------------------- missing and garbled runs
def test_garbled_stage_table_fails(tmp_path):
    shutil.copy(CASES / "model_stages_garbled.txt", tmp_path / "stages_code0_forward.txt")
    shutil.copy(CASES / "model_stages_garbled.txt", tmp_path / "stages_code0_reverse.txt")
    with pytest.raises(MeasureError, match="unparsed"):
        bench.read_stages(tmp_path, 0)


def test_missing_stage_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.read_stages(tmp_path, 0)


def test_short_ramp_fails(tmp_path):
    shutil.copy(CASES / "model_ramp_short.txt", tmp_path / "ramp_code0.txt")
    with pytest.raises(MeasureError, match="stops"):
        bench.ramp_curves(tmp_path, 0)


def test_failing_deck_fails(tmp_path):
    corner = Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 27.0, 2.0)
    deck = "broken deck\nx1 a b no_such_cell\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        corner.run("broken", deck, ["out.txt"])


def test_bench_exits_non_zero_without_its_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout
