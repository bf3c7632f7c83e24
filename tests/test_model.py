# ----------------------------------------------------------------------------
# test_model.py              Stages, fits, EVM and the model bench
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import hilbert
from scipy.special import erfc

from measure.compression import dbm
from measure.table import MeasureError
from measure.tone import tone_phasor_on_points
from model import bench, evm, spice, sweep
from model.spice import DRIVE, STEP, Circuit, Corner, Levels, State, emf_volts
from model.stage import (Chain, Distortion, Stage, cascade, fit_distortion, network, node_gains, output_dbm,
                         output_p1db_dbm, rapp, saleh_phase)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FREQ = np.linspace(20e9, 36e9, 9)
Z0 = 100.0
TWO_STAGES = Circuit(fine=False, attenuator=False)
THREE_STAGES = Circuit(fine=True, attenuator=True)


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


def known_stages(freq=FREQ):
    """Three unequal stages: a lossy tee, a low-pass and a high-pass section."""
    return [series_rl(30, 0.2e-9, freq) @ shunt_rc(80, 120e-15, freq) @ series_rl(25, 0.05e-9, freq),
            shunt_rc(60, 90e-15, freq) @ series_rl(20, 0.1e-9, freq),
            series_rl(10, 0.3e-9, freq) @ shunt_rc(150, 40e-15, freq)]


def test_two_known_two_ports_cascade_to_their_product():
    first, second = series_rl(30, 0.2e-9), shunt_rc(80, 120e-15)
    total = cascade(network(FREQ, abcd_to_s(first), "first"), network(FREQ, abcd_to_s(second), "second"))
    assert total.s == pytest.approx(abcd_to_s(first @ second), abs=1e-12)
    # the product in the other order is another network
    assert not np.allclose(total.s, abcd_to_s(second @ first), atol=1e-3)


def test_three_known_two_ports_cascade_to_their_product():
    stages = known_stages()
    total = cascade(*(network(FREQ, abcd_to_s(item), f"s{index}") for index, item in enumerate(stages)))
    assert total.s == pytest.approx(abcd_to_s(stages[0] @ stages[1] @ stages[2]), abs=1e-12)
    assert not np.allclose(total.s, abcd_to_s(stages[1] @ stages[0] @ stages[2]), atol=1e-3)


def test_node_voltages_follow_the_chain_matrices():
    stages = known_stages()
    load = 1 / (1 / 100 + 2j * np.pi * FREQ * 15e-15)
    nodes = node_gains([network(FREQ, abcd_to_s(item), "a") for item in stages], FREQ, (load - Z0) / (load + Z0))

    # unit EMF behind 100 ohm: 1 = V0 + 100 I0, with (V0, I0) = T (V3, V3 / ZL),
    # and each node is the product of the stages behind it applied to (V3, V3 / ZL)
    total = stages[0] @ stages[1] @ stages[2]
    v3 = 1 / (total[:, 0, 0] + total[:, 0, 1] / load + Z0 * (total[:, 1, 0] + total[:, 1, 1] / load))
    for index, behind in enumerate([total, stages[1] @ stages[2], stages[2]]):
        assert nodes[index] == pytest.approx((behind[:, 0, 0] + behind[:, 0, 1] / load) * v3, rel=1e-9)
    assert nodes[3] == pytest.approx(v3, rel=1e-9)


def test_chain_s21_is_twice_the_output_node():
    stages = {name: Stage(network(FREQ, abcd_to_s(item), name), Distortion())
              for name, item in zip(("attenuator", "vga", "driver"), known_stages())}
    chain = Chain(stages)
    expected = 2 * node_gains([stage.network for stage in stages.values()], [28e9])[-1][0]
    assert chain.s21(28e9) == pytest.approx(expected, rel=1e-12)
    assert chain.linear().s.shape == (len(FREQ), 2, 2)


# ---------------------------------------------------------------- stage runs
def write_table(path, columns):
    """A wrdata file of complex columns under the bench's names."""
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    data = [np.real(columns["frequency"])]
    for name, values in columns.items():
        if name != "frequency":
            data += [np.real(values), np.imag(values)]
    rows = "\n".join(" ".join(f"{value:.15e}" for value in row) for row in zip(*data))
    path.write_text(" ".join(names[:1] + names[3:]) + "\n" + rows + "\n")


def solve_chain(freq, stages, emf, split_currents, load_current):
    """Differential voltages and currents of a chain of stages from their chain matrices.

    Unknowns, in order: the node voltages V0 to VN, the currents I0 to IN-1
    into each stage's input, and the currents J1 to JN out of each stage's
    output. A test current enters each split node.
    """
    count = len(stages)
    size = 3 * count + 1
    volts, into, out = (lambda k: k), (lambda k: count + 1 + k), (lambda k: 2 * count + k)
    load = 1 / 100 + 1j * np.pi * freq * 30e-15
    results = []
    for point in range(len(freq)):
        matrix = np.zeros((size, size), complex)
        right = np.zeros(size, complex)
        row = 0
        for k, item in enumerate(stages):
            (a, b), (c, d) = item[point]
            matrix[row, [volts(k), volts(k + 1), out(k + 1)]] = [1, -a, -b]
            matrix[row + 1, [into(k), volts(k + 1), out(k + 1)]] = [1, -c, -d]
            row += 2
        for k in range(1, count):
            matrix[row, [out(k), into(k)]] = [1, -1]
            right[row] = -split_currents[k - 1]
            row += 1
        matrix[row, [volts(0), into(0)]] = [1, 100]
        right[row] = emf
        matrix[row + 1, [out(count), volts(count)]] = [1, -load[point]]
        right[row + 1] = -load_current
        results.append(np.linalg.solve(matrix, right))
    results = np.array(results).T
    return results[:count + 1], results[count + 1:2 * count + 1], results[2 * count + 1:]


def write_stage_runs(folder, circuit, state, stages):
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    test = np.exp(1j * np.radians(spice.LOAD_PHASE_DEG))
    for drive in spice.DRIVES:
        forward = drive == "forward"
        currents = [0.0 if forward or split is not spice.DRIVER_SPLIT else spice.SPLIT_AMPS for split in circuit.splits]
        volts, into, out = solve_chain(freq, stages, 2 * spice.SOURCE_VOLTS * forward, currents,
                                       0.0 if forward else spice.LOAD_AMPS * test)
        source = spice.SOURCE_VOLTS * forward + 0 * freq
        half = {"v(sp)": source, "v(sn)": -source, "v(in_p)": volts[0] / 2, "v(in_n)": -volts[0] / 2}
        for index, split in enumerate(circuit.splits):
            half.update({f"v({split.p})": volts[index + 1] / 2, f"v({split.n})": -volts[index + 1] / 2,
                         f"i({split.before}_p)": out[index], f"i({split.before}_n)": -out[index],
                         f"i({split.after}_p)": into[index + 1], f"i({split.after}_n)": -into[index + 1]})
        half.update({"v(out_p)": volts[-1] / 2, "v(out_n)": -volts[-1] / 2})
        write_table(folder / f"stages_{state.name}_{drive}.txt", {"frequency": freq + 0j, **half})
    return freq


def test_stage_runs_give_back_the_three_stages(tmp_path):
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    stages = known_stages(freq)
    write_stage_runs(tmp_path, THREE_STAGES, State(), stages)
    found = bench.read_stages(tmp_path, THREE_STAGES, State())
    for name, item in zip(("attenuator", "vga", "driver"), stages):
        assert found[name].s == pytest.approx(abcd_to_s(item), abs=1e-9)


def test_stage_runs_give_back_the_two_stages(tmp_path):
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    stages = known_stages(freq)[1:]
    write_stage_runs(tmp_path, TWO_STAGES, State(code=2), stages)
    found = bench.read_stages(tmp_path, TWO_STAGES, State(code=2))
    assert found["vga"].s == pytest.approx(abcd_to_s(stages[0]), abs=1e-9)
    assert found["driver"].s == pytest.approx(abcd_to_s(stages[1]), abs=1e-9)


def test_forward_drive_is_the_terminated_reference(tmp_path):
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    stages = known_stages(freq)
    write_stage_runs(tmp_path, THREE_STAGES, State(), stages)
    total = stages[0] @ stages[1] @ stages[2]
    point = np.argmin(np.abs(freq - 28e9))
    # into a 100 ohm resistor alone the sparam bench's S21 is 2 V_out / E
    load = 1 / (1 / 100 + 2j * np.pi * freq[point] * 15e-15)
    (a, b), (c, d) = total[point]
    v_out = 1 / (a + b / load + 100 * (c + d / load))
    found = bench.reference_s21(tmp_path, [State()])[State()]
    assert found == pytest.approx(2 * v_out, rel=1e-9)


def test_one_drive_gives_s11_and_s21_with_borrowed_s12_and_s22():
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    true = abcd_to_s(known_stages(freq)[1])
    a1, a2 = np.exp(0.3j) * np.ones(len(freq)), 0.4 * np.exp(-1.1j) * np.ones(len(freq))
    b1 = true[:, 0, 0] * a1 + true[:, 0, 1] * a2
    b2 = true[:, 1, 0] * a1 + true[:, 1, 1] * a2
    borrowed = network(freq, true, "plain")
    assert bench.forward_sparams(((a1, b1), (a2, b2)), borrowed) == pytest.approx(true, abs=1e-12)
    # an S22 off by 0.01 moves S21 by 0.01 a2 / a1
    off = true.copy()
    off[:, 1, 1] += 0.01
    found = bench.forward_sparams(((a1, b1), (a2, b2)), network(freq, off, "off"))
    assert found[:, 1, 0] - true[:, 1, 0] == pytest.approx(-0.01 * a2 / a1, abs=1e-12)


def test_fine_state_alone_gives_no_full_two_ports(tmp_path):
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    write_stage_runs(tmp_path, THREE_STAGES, State(fine=1), known_stages(freq))
    with pytest.raises(MeasureError, match="forward drive alone"):
        bench.read_stages(tmp_path, THREE_STAGES, State(fine=1))


def test_drives_that_do_not_differ_fail():
    waves = (np.ones(3, complex), np.ones(3, complex))
    same = ((waves[0], waves[1]), (2 * waves[0], 2 * waves[1]))
    with pytest.raises(MeasureError, match="hardly differ"):
        bench.stage_sparams([same, same])


def test_every_state_takes_the_attenuator_of_its_own_setting(tmp_path):
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    stages = known_stages(freq)
    attenuated = series_rl(90, 0.1e-9, freq) @ shunt_rc(40, 50e-15, freq)
    for state in THREE_STAGES.ac_states():
        first = attenuated if state.att else stages[0]
        write_stage_runs(tmp_path, THREE_STAGES, state, [first, stages[1] @ series_rl(state.code, 0, freq), stages[2]])
    networks = bench.state_networks(tmp_path, THREE_STAGES)
    assert len(networks) == 20
    chosen = networks[State(code=3, fine=1, att=1)]
    assert chosen["attenuator"].s == pytest.approx(abcd_to_s(attenuated), abs=1e-9)
    assert chosen["vga"].s == pytest.approx(abcd_to_s(stages[1] @ series_rl(3, 0, freq)), abs=1e-9)
    assert networks[State(code=3)]["attenuator"].s == pytest.approx(abcd_to_s(stages[0]), abs=1e-9)


def test_saved_chains_come_back_from_the_run_folder(tmp_path):
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    stages = known_stages(freq)
    for state in THREE_STAGES.ac_states():
        write_stage_runs(tmp_path, THREE_STAGES, state, stages)
    fit = {"saturation": 0.5, "smoothness": 1.2, "alpha": -1.0, "beta": 0.5, "power": 3.0}
    entries = [{"code": state.code, "fine": state.fine, "att": state.att, "attenuator": {}, "vga": fit,
                "driver": {**fit, "saturation": 0.3 + 0.01 * state.code}} for state in THREE_STAGES.states()]
    (tmp_path / "model_parameters.json").write_text(json.dumps({"states": entries}))
    chains = bench.saved_chains(tmp_path, THREE_STAGES)
    assert chains[State(code=4, att=1)].stages["driver"].distortion.saturation == pytest.approx(0.34)
    assert chains[State(code=4, att=1)].stages["attenuator"].distortion.saturation == np.inf
    (tmp_path / "model_parameters.json").write_text(json.dumps({"states": entries[:5]}))
    with pytest.raises(MeasureError, match="states"):
        bench.saved_chains(tmp_path, THREE_STAGES)
    (tmp_path / "model_parameters.json").write_text("{garbled")
    with pytest.raises(MeasureError, match="unreadable"):
        bench.saved_chains(tmp_path, THREE_STAGES)


# ---------------------------------------------------------------- noise
def write_noise(path, output, referred):
    path.write_text("frequency onoise_spectrum inoise_spectrum\n" f"2.8e10 {output:.9e} {referred:.9e}\n")


def test_noise_figure_of_a_noiseless_core_is_0_db_and_doubles_to_3_db(tmp_path):
    gain = 7.0
    # two 50 ohm legs, each with half the gain from vsp
    source = np.sqrt(2 * 4 * 1.380649e-23 * 290 * 50 * (gain / 2) ** 2)
    write_noise(tmp_path / "noise_code0_fine0_att0.txt", source, source / gain)
    assert bench.noise_figure_db(tmp_path, State(), 290.0) == pytest.approx(0.0, abs=1e-9)
    write_noise(tmp_path / "noise_code0_fine0_att0.txt", source * np.sqrt(2), source * np.sqrt(2) / gain)
    assert bench.noise_figure_db(tmp_path, State(), 290.0) == pytest.approx(3.0103, abs=1e-4)


def test_noise_below_the_source_fails(tmp_path):
    write_noise(tmp_path / "noise_code0_fine0_att0.txt", 1e-10, 1e-10)
    with pytest.raises(MeasureError, match="not above"):
        bench.noise_figure_db(tmp_path, State(), 300.0)
    with pytest.raises(MeasureError, match="no such file"):
        bench.noise_figure_db(tmp_path, State(fine=1), 300.0)


# ---------------------------------------------------------------- circuit and decks
def test_circuit_follows_the_core_parameters(tmp_path):
    core = tmp_path / "core.inc"
    core.write_text("* core\n.param code=0 fine=0 att=0\nvvdd vdd 0 {vdd}\n")
    three = Circuit.from_core(core)
    assert three.stages == ["attenuator", "vga", "driver"]
    assert len(three.states()) == 20 and len(set(three.states())) == 20
    assert len(three.ac_states()) == 11
    core.write_text("* core\n.param code=0\n")
    two = Circuit.from_core(core)
    assert two.stages == ["vga", "driver"] and len(two.states()) == 5


def test_circuit_without_its_core_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        Circuit.from_core(tmp_path / "core.inc")
    (tmp_path / "core.inc").write_text("* core\n.param fine=0\n")
    with pytest.raises(MeasureError, match="code"):
        Circuit.from_core(tmp_path / "core.inc")


def test_split_core_declares_the_core_controls():
    assert sorted(spice.core_parameters(spice.SPLIT_CORE)) == sorted(spice.core_parameters(spice.CORE))


def test_split_core_holds_every_element_of_the_core():
    def elements(path):
        lines = [line.split() for line in path.read_text().splitlines() if line[:1].lower() in "xvirc"]
        return {words[0].lower(): " ".join(words).lower() for words in lines if words}

    circuit = spice.Circuit.from_core()
    probes = {f"{name}_{side}" for split in circuit.splits for name in (split.before, split.after) for side in "pn"}
    core, split = elements(spice.CORE), elements(spice.SPLIT_CORE)
    assert set(split) - set(core) == probes | {"rload", "cloadp", "cloadn"}
    assert set(core) <= set(split)

    # every element but the three stages, which the probes cut apart, is the core's own line
    stages = {"xatt", "xvga", "xdrv"}
    assert {name: line for name, line in core.items() if name not in stages} == \
        {name: split[name] for name in core if name not in stages}
    for name in stages & set(core):
        assert core[name].split()[-1] == split[name].split()[-1]


def test_drive_sits_where_the_trapezoidal_rule_maps_28_ghz():
    # the rule sees a tone at f as tan(pi f h) / (pi h)
    assert np.tan(np.pi * DRIVE * STEP) / (np.pi * STEP) == pytest.approx(28e9, rel=1e-12)
    assert DRIVE == pytest.approx(27.561e9, abs=1e6)


def test_held_deck_keeps_one_step(tmp_path):
    corner = Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 27.0, 2.0)
    deck = spice.held_deck(corner, THREE_STAGES, State(att=1), Levels((-25.0, -10.0), (0.5e-9, 0.5e-9)))
    assert "method=trap" in deck and "trtol=1000" in deck
    assert re.search(r"^tran 2\.5e-12 \S+ 0 2\.5e-12$", deck, re.MULTILINE)
    assert f"{DRIVE:.9e}" in deck
    assert "alterparam att=1" in deck and "alterparam fine=0" in deck


def test_held_levels_sit_about_the_probes_point_and_on_the_step_grid():
    gains = {State(): 17.0, State(att=1): 8.8, **{State(code): 17.0 - 2 * code for code in range(1, 5)},
             State(fine=1): 16.0}
    runs = dict(bench.held_runs(THREE_STAGES, gains, -10.0, long_record=True))
    assert len(runs) == 7
    assert runs[State()].dbm == pytest.approx(tuple(-10.0 + offset for offset in bench.HELD_OFFSETS_DB))
    # a state of less gain carries the same outputs, so its levels rise by its gain below maximum gain
    assert runs[State(code=4)].dbm[0] == pytest.approx(runs[State()].dbm[0] + 8.0)
    assert runs[State(att=1)].dbm == pytest.approx(tuple(-1.8 + offset for offset in bench.ATTENUATED_OFFSETS_DB))
    assert runs[State(att=1)].periods == bench.ATTENUATED_PERIODS
    assert set(dict(bench.held_runs(TWO_STAGES, gains, -10.0))) == {State()}
    for levels in runs.values():
        corners = np.array([moment for moment, _ in levels.amplitude_points()])
        assert np.round(corners / STEP) * STEP == pytest.approx(corners, rel=0, abs=1e-18)
        bench.level_windows(levels)


def test_level_amplitudes_are_the_available_powers():
    levels = Levels((-25.0, -10.0), (0.5e-9, 0.5e-9))
    volts = [value for _, value in levels.amplitude_points()]
    # -25 dBm available into 100 ohm is 50.3 mV of EMF, half of it a side
    assert volts[0] == pytest.approx(0.0502973 / 2, rel=1e-5)
    assert volts[2] == pytest.approx(0.2828427 / 2, rel=1e-5)
    assert levels.shifted(8).dbm == (-17.0, -2.0)


def test_hold_shorter_than_two_windows_fails():
    with pytest.raises(MeasureError, match="shorter"):
        bench.level_windows(Levels((-25.0, -10.0), (0.5e-9, 0.2e-9)))


def test_levels_that_do_not_rise_fail():
    with pytest.raises(MeasureError):
        Levels((-10.0, -12.0), (1e-9, 1e-9))
    with pytest.raises(MeasureError):
        Levels((-10.0,), (1e-9,))


# ---------------------------------------------------------------- held levels
def synthetic_held(levels, first, second, linear=(0.5 * np.exp(0.3j), 3.0 * np.exp(-1.2j)), step=STEP):
    """Time series of a source and two memoryless stages at held levels, on a fixed step."""
    time = np.arange(0, levels.seconds + step / 2, step)
    corners = np.array(levels.amplitude_points())
    amplitude = 2 * np.interp(time, corners[:, 0], corners[:, 1])
    source = amplitude * np.exp(2j * np.pi * DRIVE * time)
    inputs = source * 0.5
    split = linear[0] * first(np.abs(inputs)) * inputs
    output = linear[1] * second(np.abs(split)) * split
    columns = {"time": time, "v(sp)": source.imag / 2, "v(sn)": -source.imag / 2}
    for (p, n), node in zip(TWO_STAGES.nodes, (inputs, split, output)):
        columns[f"v({p})"], columns[f"v({n})"] = node.imag / 2, -node.imag / 2
    return columns


def linear_chain(gains):
    """Chain of unilateral, matched stages whose node ratios at 28 GHz are the given gains."""
    stages = {}
    for name, gain in zip(("vga", "driver"), gains):
        s = np.zeros((len(FREQ), 2, 2), complex)
        s[:, 1, 0] = gain
        stages[name] = Stage(network(FREQ, s, name), Distortion())
    chain = Chain(stages)
    nodes = [value[0] for value in chain.nodes([28e9])]
    return chain, (nodes[1] / nodes[0], nodes[2] / nodes[1])


def test_held_levels_give_back_the_stage_curves():
    true_vga = Distortion(saturation=0.2, smoothness=2.5, alpha=0.2, beta=0.5)
    true_driver = Distortion(saturation=0.3, smoothness=1.6, alpha=-0.8, beta=1.5)
    chain, ratios = linear_chain([0.9 * np.exp(0.5j), 2.5 * np.exp(-0.7j)])
    levels = Levels((-25.0, -13.0, -10.0, -8.0, -6.0, -4.0), (0.4e-9,) * 6)
    held = bench.held_phasors(synthetic_held(levels, true_vga, true_driver, ratios), TWO_STAGES, levels, "held")
    assert held.available_dbm == pytest.approx(levels.dbm, abs=1e-3)
    assert np.abs(held.drift_db).max() < 1e-6

    curves = bench.stage_curves(held, chain)
    fits = bench.fitted(curves, ["vga", "driver"])
    for fit, true in ((fits["vga"], true_vga), (fits["driver"], true_driver)):
        assert fit.saturation == pytest.approx(true.saturation, rel=1e-3)
        assert fit.smoothness == pytest.approx(true.smoothness, rel=1e-3)
        assert fit.alpha == pytest.approx(true.alpha, rel=1e-3)
        assert fit.beta == pytest.approx(true.beta, rel=1e-3)


def test_held_run_whose_step_moved_fails():
    levels = Levels((-25.0, -10.0), (0.4e-9, 0.4e-9))
    columns = synthetic_held(levels, Distortion(), Distortion(saturation=0.3))
    time = columns["time"].copy()
    time[-40:] += 0.4e-12 * np.arange(40) / 40
    columns["time"] = time
    with pytest.raises(MeasureError, match="step moved"):
        bench.held_phasors(columns, TWO_STAGES, levels, "held")


def test_held_run_at_another_step_fails():
    levels = Levels((-25.0, -10.0), (0.4e-9, 0.4e-9))
    columns = synthetic_held(levels, Distortion(), Distortion(saturation=0.3), step=2e-12)
    with pytest.raises(MeasureError, match="not 2.5e-12"):
        bench.held_phasors(columns, TWO_STAGES, levels, "held")


def test_short_held_run_fails(tmp_path):
    shutil.copy(CASES / "model_held_short.txt", tmp_path / "held_code0_fine0_att0.txt")
    with pytest.raises(MeasureError, match="stops"):
        bench.read_held(tmp_path, TWO_STAGES, State(), Levels((-25.0, -10.0), (0.5e-9, 0.5e-9)))


def test_missing_held_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.read_held(tmp_path, TWO_STAGES, State(), Levels((-25.0, -10.0), (0.5e-9, 0.5e-9)))


# ---------------------------------------------------------------- compression probe
PROBE_FREQ = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])


def tuned(gain, quality=4.0, delay=0.0):
    """Transfer of a parallel tank at 28 GHz, gain at its centre, with an extra delay."""
    detuning = PROBE_FREQ / 28e9 - 28e9 / PROBE_FREQ
    return gain / (1 + 1j * quality * detuning) * np.exp(-2j * np.pi * (PROBE_FREQ - 28e9) * delay)


def probe_table(ramp, transfer, curve, stop=None):
    """Probe run of a core whose output is its linear response, compressed by a memoryless curve of
    the EMF that its envelope stands for."""
    stop = ramp.seconds if stop is None else stop
    time = np.arange(0, stop + STEP / 2, STEP)
    source = ramp.emf_volts(time) * np.sin(2 * np.pi * DRIVE * time)
    # one point more, which the response leaves out as a run's last step
    linear = bench.linear_output(np.append(time, stop + 2 * STEP), np.append(source, 0.0), PROBE_FREQ, transfer)[1]
    output = linear * np.abs(curve(np.abs(hilbert(linear)) / abs(transfer[90])))
    return {"time": time + 0j, "v(sp)": source / 2 + 0j, "v(sn)": -source / 2 + 0j,
            "v(out_p)": output / 2 + 0j, "v(out_n)": -output / 2 + 0j}


def probe_readings(ramp, transfer, curve, stop=None):
    return bench.probe_compression(probe_table(ramp, transfer, curve, stop), PROBE_FREQ, transfer, ramp, "probe")


def rapp_one_db_emf(saturation, smoothness):
    return saturation * (10 ** (2 * smoothness / 20) - 1) ** (1 / (2 * smoothness))


def uncompressed(emf):
    return np.ones_like(emf)


def test_linear_output_takes_the_chain_at_the_warped_frequency():
    # |H| rises 1% per 280 MHz, so the unwarped 27.56 GHz would read 1.6% low
    transfer = PROBE_FREQ / 28e9 * np.exp(-1j * 2 * np.pi * PROBE_FREQ * 60e-12)
    time = np.arange(0, 3e-9, STEP)
    source = np.sin(2 * np.pi * DRIVE * time)
    grid, linear = bench.linear_output(time, source, PROBE_FREQ, transfer)
    assert grid == pytest.approx(time[:-1], abs=1e-18)
    found = tone_phasor_on_points(grid, linear, DRIVE, 2e-9, 2e-9 + 4 / DRIVE)
    expected = tone_phasor_on_points(time, source, DRIVE, 2e-9, 2e-9 + 4 / DRIVE) * transfer[90]
    assert PROBE_FREQ[90] == pytest.approx(28e9)
    assert abs(found) == pytest.approx(abs(expected), rel=2e-3)
    assert np.angle(found / expected) == pytest.approx(0, abs=2e-3)


def test_probe_finds_the_one_db_point_of_a_known_curve():
    ramp = spice.Ramp(-37.0, -2.0, 20e9, 0.3e-9)
    exact = float(dbm(rapp_one_db_emf(0.5, 1.5) / 2, 100.0))
    levels, compression = probe_readings(ramp, tuned(3.5), Distortion(saturation=0.5, smoothness=1.5))
    assert bench.one_db_level_dbm(levels, compression) == pytest.approx(exact, abs=0.05)
    assert compression[0] < 0.05
    # a core twice as hard compresses 6 dB lower
    levels, compression = probe_readings(ramp, tuned(3.5), Distortion(saturation=0.25, smoothness=1.5))
    assert bench.one_db_level_dbm(levels, compression) == pytest.approx(exact - 6.0206, abs=0.05)


def test_probe_reads_a_lagging_chain_against_its_own_response():
    # 105 ps of group delay lag a 20 dB/ns ramp by 2 dB, which the probe must not count
    transfer = tuned(3.5, delay=60e-12)
    assert bench.group_delay_s(PROBE_FREQ, transfer, 28e9) == pytest.approx(60e-12 + 8 / (2 * np.pi * 28e9), rel=1e-3)
    ramp = spice.Ramp(-37.0, -2.0, 20e9, 0.3e-9)
    levels, compression = probe_readings(ramp, transfer, uncompressed)
    assert np.abs(compression).max() < 0.005
    # a period of the ramp is 0.726 dB
    assert np.all(np.diff(levels) > 0)
    assert np.diff(levels[-10:]) == pytest.approx(20e9 / DRIVE, abs=0.02)
    # the last reading stands for the source two periods and more before the run's end
    assert levels[-1] < ramp.stop_dbm - 1.4


def test_levels_bracket_a_stage_compressed_far_below_the_old_outputs():
    # 1 dB point at -25 dBm in and -13.2 dBm out, 19 dB below the healthy core's output point
    gain = 10 ** (12.8 / 20) / 2
    saturation = emf_volts(-25.0) / (10 ** (2 * 1.2 / 20) - 1) ** (1 / 2.4)
    ramp = bench.probe_ramp(12.8)
    assert ramp.start_dbm == pytest.approx(-32.8) and ramp.stop_dbm == pytest.approx(2.2)
    found = bench.one_db_level_dbm(*probe_readings(ramp, tuned(gain), Distortion(saturation=saturation, smoothness=1.2),
                                                   stop=1.2e-9))
    assert found == pytest.approx(-25.0, abs=0.05)
    levels = bench.state_levels(State(), {State(): 12.8}, found).dbm
    assert levels[1] < -25.0 < levels[-1] <= -25.0 + 2
    assert levels[0] <= -45.0


def test_probe_that_never_reaches_one_db_fails():
    ramp = spice.Ramp(-37.0, -12.0, 20e9, 0.3e-9)
    readings = probe_readings(ramp, tuned(3.5), Distortion(saturation=5.0, smoothness=1.5))
    with pytest.raises(MeasureError, match="never 1 dB"):
        bench.one_db_level_dbm(*readings)


def test_probe_that_starts_compressed_or_is_garbled_fails():
    with pytest.raises(MeasureError, match="starts"):
        bench.one_db_level_dbm([-30.0, -28.0, -26.0], [1.2, 1.5, 2.0])
    with pytest.raises(MeasureError, match="finite"):
        bench.one_db_level_dbm([-30.0, -28.0, -26.0], [0.1, np.nan, 2.0])
    with pytest.raises(MeasureError, match="two readings"):
        bench.one_db_level_dbm([], [])


def test_probe_run_that_stops_in_its_lead_fails():
    ramp = spice.Ramp(-37.0, -2.0, 20e9, 0.3e-9)
    with pytest.raises(MeasureError, match="within its lead"):
        probe_readings(ramp, tuned(3.5), uncompressed, stop=0.25e-9)


def test_empty_or_garbled_probe_file_fails(tmp_path):
    for state in THREE_STAGES.ac_states()[:1]:
        write_stage_runs(tmp_path, THREE_STAGES, state, known_stages(PROBE_FREQ))
    gains = {State(): 12.0}
    with pytest.raises(MeasureError, match="no such file"):
        bench.probe_p1db_dbm(tmp_path, gains)
    (tmp_path / "probe_code0_fine0_att0.txt").write_text("time v(sp) v(sn) v(out_p) v(out_n)\n")
    with pytest.raises(MeasureError, match="no data rows"):
        bench.probe_p1db_dbm(tmp_path, gains)
    shutil.copy(CASES / "model_probe_garbled.txt", tmp_path / "probe_code0_fine0_att0.txt")
    with pytest.raises(MeasureError, match="unparsed"):
        bench.probe_p1db_dbm(tmp_path, gains)


def test_probe_deck_stops_on_its_compression_and_keeps_the_step(tmp_path):
    corner = Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 27.0, 2.0)
    deck = spice.probe_deck(corner, THREE_STAGES, State(), bench.probe_ramp(17.0), 3.5, 97e-12)
    assert "stop when v(probe_stop) < 0" in deck
    assert re.search(r"^tran 2\.5e-12 \S+ 0 2\.5e-12$", deck, re.MULTILINE)
    assert "method=trap" in deck and "trtol=1000" in deck and f"{DRIVE:.9e}" in deck
    # the linear mean square, 2.5 dB down: 2 |g|^2 10^(-0.25)
    assert f"{2 * 3.5 ** 2 * 10 ** -0.25:.9e}" in deck
    assert "time-3.970000000e-10" in deck


def test_ramp_rises_at_its_rate_after_its_lead():
    ramp = spice.Ramp(-30.0, -10.0, 20e9, 0.3e-9)
    assert ramp.seconds == pytest.approx(1.3e-9)
    assert ramp.emf_volts([0.0, 0.3e-9, 0.8e-9, 5e-9]) == pytest.approx(
        [emf_volts(-30.0), emf_volts(-30.0), emf_volts(-20.0), emf_volts(-10.0)], rel=1e-9)
    with pytest.raises(MeasureError):
        spice.Ramp(-10.0, -30.0, 20e9, 0.3e-9)


def test_stopped_deck_passes_only_where_it_may_stop(tmp_path):
    corner = Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 27.0, 2.0)
    deck = ("stopped deck\nv1 a 0 pwl(0 0 10n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\nstop when v(b) > 0.5\n"
            "tran 10p 10n 0 10p\nwrdata out.txt v(b)\n.endc\n.end\n")
    corner.run("stopped", deck, ["out.txt"], stops=True)
    with pytest.raises(MeasureError, match="interrupted"):
        corner.run("stopped", deck, ["out.txt"])


# ---------------------------------------------------------------- AM-AM and AM-PM
def test_rapp_fit_returns_its_parameters():
    amplitude = np.geomspace(0.01, 1.2, 60)
    true = Distortion(saturation=0.35, smoothness=1.8, alpha=-0.9, beta=0.6)
    fit = fit_distortion(amplitude, true(amplitude))
    assert fit.saturation == pytest.approx(0.35, rel=1e-3)
    assert fit.smoothness == pytest.approx(1.8, rel=1e-3)
    assert fit.alpha == pytest.approx(-0.9, rel=1e-3)
    assert fit.beta == pytest.approx(0.6, rel=1e-3)


def test_fit_of_six_held_levels_returns_its_parameters():
    amplitude = 0.12 * 10 ** (np.array([-25.0, -13.0, -10.0, -8.0, -6.0, -4.0]) / 20) / 10 ** (-13 / 20)
    true = Distortion(saturation=0.2, smoothness=2.2, alpha=0.7, beta=4.0)
    fit = fit_distortion(amplitude, true(amplitude))
    assert fit.saturation == pytest.approx(0.2, rel=1e-3)
    assert fit.smoothness == pytest.approx(2.2, rel=1e-3)
    assert fit.alpha == pytest.approx(0.7, rel=1e-3)
    assert fit.beta == pytest.approx(4.0, rel=1e-3)


def test_rapp_is_one_db_down_where_expected():
    # at A = A_sat the gain is 2^(-1/2p): p = 1 gives 3.01 dB
    assert 20 * np.log10(rapp(0.2, 0.2, 1.0)) == pytest.approx(-3.0103, abs=1e-4)
    assert saleh_phase(1.0, 0.5, 1.0) == pytest.approx(0.25)


def test_stage_that_never_compresses_keeps_an_infinite_saturation():
    amplitude = np.geomspace(0.01, 1, 20)
    fit = fit_distortion(amplitude, np.ones(20, complex))
    assert fit.saturation == np.inf and fit.alpha == pytest.approx(0.0, abs=1e-9)
    # 0.1 dB at the top is fitted
    slight = Distortion(saturation=4.0, smoothness=1.0)
    assert fit_distortion(amplitude, slight(amplitude)).saturation == pytest.approx(4.0, rel=1e-3)


def test_linear_attenuator_keeps_its_phase_only():
    amplitude = np.geomspace(0.05, 2.0, 6)
    gain = np.exp(1j * saleh_phase(amplitude, 0.02, 0.1))
    fit = fit_distortion(amplitude, gain)
    assert fit.saturation == np.inf
    assert fit.alpha == pytest.approx(0.02, rel=1e-3)


def test_fit_refuses_too_few_levels_or_a_garbled_gain():
    with pytest.raises(MeasureError, match="at least"):
        fit_distortion([0.1, 0.2, 0.3, 0.4], [1, 0.9, 0.8, 0.7])
    with pytest.raises(MeasureError, match="finite"):
        fit_distortion(np.geomspace(0.01, 1, 6), [1, 0.99, np.nan, 0.9, 0.8, 0.7])


def test_model_compression_sits_where_rapp_is_1_db_down():
    chain = flat_chain(2.0, 3.0, Distortion(), Distortion(saturation=0.4, smoothness=1.5))
    nodes = [value[0] for value in chain.nodes([28e9])]
    # the driver's input is 1 dB down at A = A_sat (10^(2p/20) - 1)^(1/2p)
    amplitude = 0.4 * (10 ** (2 * 1.5 / 20) - 1) ** (1 / 3.0)
    emf = amplitude / abs(nodes[1])
    expected = output_dbm(chain.tone(emf, 28e9))
    assert output_p1db_dbm(chain, 28e9) == pytest.approx(expected, abs=1e-4)
    harder = flat_chain(2.0, 3.0, Distortion(), Distortion(saturation=0.2, smoothness=1.5))
    assert output_p1db_dbm(harder, 28e9) == pytest.approx(expected - 20 * np.log10(2), abs=1e-4)


# ---------------------------------------------------------------- transistor compression
def rapp_sweep(saturation, smoothness, gain_db, levels):
    emf = np.sqrt(8 * 100 * 1e-3 * 10 ** (np.asarray(levels) / 10))
    output = 10 ** (gain_db / 20) * emf / 2 * rapp(emf, saturation, smoothness)
    return np.asarray(levels), 10 * np.log10(output ** 2 / 200 / 1e-3)


def test_reference_compression_of_a_rapp_curve():
    levels = [-25.0, -13.0, -10.0, -8.0, -6.0, -4.0]
    pin, pout = rapp_sweep(0.6, 2.0, 12.0, levels)
    # exact: the EMF where (1 + (A/As)^2p)^(-1/2p) = 10^(-1/20)
    emf = 0.6 * (10 ** (2 * 2.0 / 20) - 1) ** (1 / (2 * 2.0))
    exact = 10 * np.log10((10 ** (11 / 20) * emf / 2) ** 2 / 200 / 1e-3)
    assert bench.reference_p1db_dbm(pin, pout) == pytest.approx(exact, abs=0.03)


def test_reference_compression_needs_1_db_and_rising_levels():
    pin, pout = rapp_sweep(5.0, 2.0, 12.0, [-25.0, -13.0, -10.0])
    with pytest.raises(MeasureError, match="never 1 dB"):
        bench.reference_p1db_dbm(pin, pout)
    pin, pout = rapp_sweep(0.6, 2.0, 12.0, [-25.0, -4.0, -13.0, -10.0])
    with pytest.raises(MeasureError, match="rising"):
        bench.reference_p1db_dbm(pin, pout)


# ---------------------------------------------------------------- EVM
def flat_chain(gain_first, gain_second, first=Distortion(), second=Distortion()):
    s_first = np.zeros((len(FREQ), 2, 2), complex)
    s_second = np.zeros((len(FREQ), 2, 2), complex)
    s_first[:, 1, 0], s_second[:, 1, 0] = gain_first, gain_second
    return Chain({"vga": Stage(network(FREQ, s_first, "a"), first), "driver": Stage(network(FREQ, s_second, "b"), second)})


def rippled(carriers, ripple_deg=3.0, delay=0.0):
    """Carriers through a linear channel whose phase ripples by ripple_deg peak to peak across the channel."""
    offsets = evm.carrier_offsets_hz()
    phase = np.radians(ripple_deg / 2) * np.sin(2 * np.pi * 1.5 * offsets / (evm.CARRIERS * evm.SPACING))
    return carriers * 0.7 * np.exp(1j * (phase - 2 * np.pi * offsets * delay + 0.4))


def test_generated_frame_has_ten_db_papr():
    frame = evm.make_frame()
    assert evm.papr_db(frame.envelope) == pytest.approx(10.0, abs=0.2)
    assert frame.carriers.shape == (evm.SYMBOLS, evm.CARRIERS)
    assert evm.demodulate(frame.envelope) == pytest.approx(frame.carriers, abs=1e-9)


def test_phase_ripple_counts_before_equalisation_and_not_after():
    sent = evm.make_frame().carriers
    received = rippled(sent)
    # 1.5 deg peak of a sine is 1.06 deg rms, -34.6 dB
    assert evm.evm_db(received, sent) == pytest.approx(-34.6, abs=0.3)
    assert evm.equalised_evm_db(received, sent) < -60


def test_delay_is_aligned_before_the_equaliser():
    sent = evm.make_frame().carriers
    for delay in (300e-12, -300e-12):
        estimate = evm.delay_s(evm.channel_estimate(rippled(sent, 0.0, delay), sent))
        assert estimate == pytest.approx(delay, rel=1e-6)
    received = rippled(sent, delay=300e-12)
    assert evm.evm_db(received, sent) > -30
    assert evm.equalised_evm_db(received, sent) < -60


def test_moving_average_keeps_a_straight_line_and_narrows_at_the_edges():
    line = 3.0 + 0.5j * np.arange(50)
    assert evm.smoothed(line, 19) == pytest.approx(line, abs=1e-12)
    steps = np.zeros(50)
    steps[25] = 19.0
    smoothed = evm.smoothed(steps, 19)
    assert smoothed[16:35] == pytest.approx(np.ones(19))
    assert smoothed[15] == 0 and smoothed[35] == 0
    edge = np.zeros(50)
    edge[0] = 1.0
    assert evm.smoothed(edge, 19)[0] == 1.0 and evm.smoothed(edge, 19)[1] == pytest.approx(1 / 3)


def test_evm_of_a_linear_chain_is_below_minus_60_db():
    chain = flat_chain(0.8 * np.exp(0.4j), 3.0 * np.exp(-1.1j))
    equalised, single = evm.model_evm_db(chain, evm.make_frame(), 0.0, 28e9)
    assert equalised < -60 and single < -60


def test_larger_backoff_gives_lower_evm():
    chain = flat_chain(1.0, 4.0, Distortion(saturation=2.0), Distortion(saturation=0.5, smoothness=1.5))
    frame = evm.make_frame()
    assert evm.model_evm_db(chain, frame, 1.0, 28e9)[0] < evm.model_evm_db(chain, frame, 7.0, 28e9)[0] - 5


def test_hard_limiter_matches_bussgang():
    # complex Gaussian samples clipped at gamma times their rms: the
    # least-squares gain is alpha = 1 - exp(-g^2) + sqrt(pi)/2 g erfc(g), and
    # EVM^2 = (1 - exp(-g^2)) / alpha^2 - 1
    rng = np.random.default_rng(5)
    count = 505 * evm.CARRIERS
    sent = ((rng.standard_normal(count) + 1j * rng.standard_normal(count)) / np.sqrt(2)).reshape(505, evm.CARRIERS)
    gamma = 1.0
    limiter = Distortion(saturation=gamma, smoothness=1000)
    received = limiter(sent) * sent
    alpha = 1 - np.exp(-gamma ** 2) + np.sqrt(np.pi) / 2 * gamma * erfc(gamma)
    analytic = 10 * np.log10((1 - np.exp(-gamma ** 2)) / alpha ** 2 - 1)
    assert analytic == pytest.approx(-12.08, abs=0.01)
    assert evm.evm_db(received, sent) == pytest.approx(analytic, abs=0.1)
    assert evm.equalised_evm_db(received, sent) == pytest.approx(analytic, abs=0.1)


def test_evm_ignores_a_complex_gain():
    sent = evm.make_frame().carriers
    assert evm.evm_db(sent * (0.1 - 2j), sent) < -250
    assert evm.equalised_evm_db(sent * (0.1 - 2j), sent) < -250


def test_garbled_symbols_fail():
    sent = evm.make_frame().carriers
    received = sent.copy()
    received[3, 7] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        evm.equalised_evm_db(received, sent)
    with pytest.raises(MeasureError):
        evm.equalised_evm_db(sent[:, :100], sent[:, :100])


# ---------------------------------------------------------------- figures
def test_worst_figures_in_both_orders():
    transistors = 10 ** (np.array([17.0, 15.0, 13.0, 11.0, 9.0]) / 20)
    early = transistors * 10 ** (np.array([0.2, 0.0, 0.05, 0.0, 0.0]) / 20)
    late = transistors * 10 ** (np.array([0.0, 0.0, 0.05, 0.0, -0.2]) / 20)
    for model in (early, late):
        assert bench.summarise(model, transistors)["gain_error_db"] == pytest.approx(0.2)
    figures = bench.summarise(early, transistors)
    assert figures["model_step_max_db"] == pytest.approx(2.2)
    assert figures["model_step_min_db"] == pytest.approx(1.95)
    figures = bench.summarise(late, transistors)
    assert figures["model_step_max_db"] == pytest.approx(2.2)
    assert figures["model_step_min_db"] == pytest.approx(1.95)


def test_largest_drift_counts_only_the_fitted_stages():
    def run(drift):
        return bench.Held(np.ones(2), np.ones((2, 4)), np.array(drift))

    default = run([[0.01, -0.03, 0.002], [0.0, 0.01, -0.02]])
    # the VGA stage and the driver drift while the attenuated run starts, and only its attenuator counts
    attenuated = run([[0.005, 1.4, 0.3], [-0.001, 0.5, -0.2]])
    assert bench.largest_drift_db({State(): default, State(att=1): attenuated}, THREE_STAGES) == pytest.approx(0.03)
    bigger = run([[-0.04, 1.4, 0.3], [0.0, 0.5, -0.2]])
    assert bench.largest_drift_db({State(att=1): bigger, State(): default}, THREE_STAGES) == pytest.approx(0.04)


def test_summary_needs_five_codes():
    with pytest.raises(MeasureError, match="5 codes"):
        bench.summarise(np.ones(4), np.ones(4))


# ---------------------------------------------------------------- long record table
def test_sweep_table_lists_each_state_and_a_failed_corner(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    fit = {"saturation": 0.5, "smoothness": 1.2, "alpha": -1.0, "beta": 0.0, "power": 3.5}
    states = [{"code": 0, "fine": 0, "att": att, "vga": fit, "driver": fit,
               "attenuator": {**fit, "saturation": float("inf") if att else 2.0}} for att in (0, 1)]
    (run / "model_parameters.json").write_text(json.dumps({"corner": "tt", "states": states}))
    (run / "model_record.csv").write_text("corner,state,op1db_dbm,evm_3db,evm_4db\n"
                                          "tt,code0_fine0_att0,5.9,-25.1,-27.0\ntt,code0_fine0_att1,5.8,-25.0,-26.9\n")
    rows, status = sweep.corner_rows(tmp_path, "tt")
    assert len(rows) == 2 and status == ["| tt | passed | |"]
    assert rows[1].startswith("| tt | code0_fine0_att1 | 5.80 | -25.0 | -26.9 |") and rows[1].endswith("| inf |")
    rows, status = sweep.corner_rows(tmp_path, "ss_hot")
    assert rows == [] and "failed" in status[0]


# ---------------------------------------------------------------- missing and garbled runs
def test_garbled_stage_table_fails(tmp_path):
    for drive in spice.DRIVES:
        shutil.copy(CASES / "model_stages_garbled.txt", tmp_path / f"stages_code0_fine0_att0_{drive}.txt")
    with pytest.raises(MeasureError, match="unparsed"):
        bench.read_stages(tmp_path, TWO_STAGES, State())


def test_missing_stage_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.read_stages(tmp_path, THREE_STAGES, State())


def test_stage_table_without_the_attenuator_probes_fails(tmp_path):
    freq = np.linspace(*spice.SWEEP[:2], spice.SWEEP[2])
    write_stage_runs(tmp_path, TWO_STAGES, State(), known_stages(freq)[1:])
    with pytest.raises(MeasureError, match="no column"):
        bench.read_stages(tmp_path, THREE_STAGES, State())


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


def test_bench_refuses_an_unknown_argument():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-m", "model.bench", "compressions"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown arguments" in done.stderr
    assert " = " not in done.stdout


# ---------------------------------------------------------------- attenuator loss
def test_attenuator_loss_of_a_series_resistor():
    # 50 ohm in series between 100 ohm terminations: S21 = 2 Z0 / (2 Z0 + R) = 0.8
    loss = bench.attenuator_loss_db(network(FREQ, abcd_to_s(series_rl(50, 0.0)), "series"), 28e9)
    assert loss == pytest.approx(-20 * np.log10(0.8), abs=1e-9)


def test_attenuator_loss_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        bench.attenuator_loss_db(network(FREQ, abcd_to_s(series_rl(50, 0.0)), "series"), 40e9)
