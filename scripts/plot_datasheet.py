#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py          Datasheet curves and characteristics from a run
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.compression import output_p1db_dbm  # noqa: E402
from measure.post_compression import COLUMNS as COMPRESSION_COLUMNS, level_files, level_powers  # noqa: E402
from measure.post_modes import ALL_STATES, read_states  # noqa: E402
from measure.post_powerup import SIGNALS, TOLERANCE_DB, release_and_entry, settling_gains  # noqa: E402
from measure.post_sparam import BAND, CENTRE, CODES, COLUMNS as SPARAM_COLUMNS, code_sparams  # noqa: E402
from measure.sparam import Z_DIFF, db20, value_at  # noqa: E402
from measure.table import MeasureError, read_run, read_table  # noqa: E402
from measure.tone import crossing, settle_time  # noqa: E402

LIMITS = ROOT / "signoff/honvga.limits.toml"
CONFIGURATION = ROOT / "signoff/honvga.toml"
ARRAY_LIMITS = ROOT / "signoff/steering_array.limits.toml"
ARRAY_CONFIGURATION = ROOT / "signoff/steering_array.toml"
PENDING = ROOT / "signoff/pending"
OPEN_ITEMS_MARK = ".. open items"

SIZE = (5.6, 3.4)
WIDE = (7.2, 3.2)
DPI = 100
SEGMENTS = ["1111", "0111", "0011", "0001", "0000"]

# datasheet wording of the rows: parameter and signal conditions
LABELS = {
    "s21":                     ("Gain S21", "28 GHz, code 0"),
    "gain_step_min":           ("Gain step, smallest of four", "26.5 to 29.5 GHz"),
    "gain_step_max":           ("Gain step, largest of four", "26.5 to 29.5 GHz"),
    "phase_spread":            ("Insertion-phase spread over the codes", "28 GHz"),
    "s11":                     ("Differential S11", "26.5 to 29.5 GHz, every code"),
    "op1db":                   ("Output 1 dB compression", "28 GHz, code 0"),
    "settling":                ("Settling after power-down release", "gain within 0.5 dB of its steady state, from pd falling, released from the power-down operating point"),
    "settling_final":          ("Final gain against the steady state", "28 GHz, code 0, 96 to 101 ns against 401 to 406 ns after release"),
    "supply_power":            ("Supply power", "both supplies and iref, code 0"),
    "function":                ("Gain after power-up, transient", "28 GHz, code 0, whole circuit"),
    "function_typical":        ("Step error through the five codes, transient", "28 GHz, whole circuit"),
    "stability":               ("Differential mu factor, smallest", "0.1 to 100 GHz, every code"),
    "model_gain":              ("Model gain error against transistors", "28 GHz, every code"),
    "sequencer_bench":         ("Sequencer testbench failures", "self-checking RTL testbench"),
    "sequencer_reset":         ("Sequencer unknown outputs after reset", "Icarus reset test"),
    "sequencer_setup":         ("Sequencer setup slack", "200 MHz, slow and fast Liberty, 5% derate"),
    "sequencer_hold":          ("Sequencer hold slack", "slow and fast Liberty, 5% derate"),
    "sequencer_route":         ("Sequencer routing and antenna violations", "routed layout"),
    "pd_current":              ("Analog supply current in power-down, settled", "vdd alone, iref excluded, inputs static and clock stopped"),
    "evm":                     ("EVM, model", "100 MHz 64-QAM OFDM, 10 dB PAPR, 6 dB below OP1dB"),
    "array_steps":             ("Array current step error from 2 dB", "26.5 to 29.5 GHz, array alone"),
    "level_shift_rise":        ("Level shifter delay, rising", "vdd_logic 1.08 V"),
    "level_shift_fall":        ("Level shifter delay, falling", "vdd_logic 1.08 V"),
    "s21_cold_high_supply":    ("Gain S21", "28 GHz, code 0"),
    "s21_hot_margin":          ("Gain S21, margin at the corner of least gain", "28 GHz, code 0, attenuator in its reference state"),
    "gain_step_min_corners":   ("Gain step, smallest of four", "26.5 to 29.5 GHz, nominal die"),
    "gain_step_max_corners":   ("Gain step, largest of four", "26.5 to 29.5 GHz, nominal die"),
    "phase_spread_corners":    ("Insertion-phase spread over the codes", "28 GHz, nominal die"),
    "model_op1db":             ("Output 1 dB compression, model", "28 GHz, code 0"),
    "model_op1db_short":       ("Output 1 dB compression, model, short bench", "28 GHz, code 0"),
    "noise_figure":            ("Noise figure, estimate from .noise", "28 GHz, code 0, 290 K source"),
    "array_steps_corners":     ("Array current step error from 2 dB", "26.5 to 29.5 GHz, array alone, nominal array"),
    "wiring_op":               ("Extracted wiring of op", "array layout"),
    "wiring_on":               ("Extracted wiring of on", "array layout"),
    "wiring_cp":               ("Extracted wiring of cp", "array layout"),
    "wiring_cn":               ("Extracted wiring of cn", "array layout"),
    "cp_imbalance":            ("C(op,cp) - C(on,cp), magnitude", "array layout"),
    "cn_imbalance":            ("C(on,cn) - C(op,cn), magnitude", "array layout"),
    "line_wiring":             ("Steering line wiring a cell of its segment, largest", "array layout"),
    "review_vce_min":          ("Vce of HBTs outside the array, smallest", "operating point"),
    "review_vbc_max":          ("Forward Vbc of HBTs outside the array, largest", "operating point"),
    "review_line_error":       ("Steering line error 2 ns after a switch", "power-up"),
    "review_line_error_codes": ("Steering line error 2 ns after a switch", "code changes"),
    "review_spike":            ("Gain excursion at a code change", "28 GHz, whole circuit"),
    "review_reverse_vbe":      ("Reverse Vbe of the array, largest", "power-down entry"),
    "review_compression_small": ("Compression bench's small level against AC", "28 GHz, -25 dBm"),
    "fine_step_min":           ("Fine step, smallest", "26.5 to 29.5 GHz, every code and att"),
    "fine_step_max":           ("Fine step, largest", "26.5 to 29.5 GHz, every code and att"),
    "att_step_min":            ("Attenuator step, smallest", "26.5 to 29.5 GHz, every code and fine"),
    "att_step_max":            ("Attenuator step, largest", "26.5 to 29.5 GHz, every code and fine"),
    "phase_spread_all":        ("Insertion-phase spread over the 20 states", "28 GHz"),
    "s11_all":                 ("Differential S11", "26.5 to 29.5 GHz, every state"),
    "att_phase_diff":          ("Attenuator phase difference of its states", "26.5 to 29.5 GHz"),
    "att_phase_diff_code0":    ("Attenuator phase difference of its states", "26.5 to 29.5 GHz, code 0"),
    "fine_step_min_samples":   ("Fine step, smallest", "26.5 to 29.5 GHz, code 0"),
    "fine_step_max_samples":   ("Fine step, largest", "26.5 to 29.5 GHz, code 0"),
    "att_step_min_samples":    ("Attenuator step, smallest", "26.5 to 29.5 GHz, code 0"),
    "att_step_max_samples":    ("Attenuator step, largest", "26.5 to 29.5 GHz, code 0"),
    "ron_loop_margin":         ("Replica loop phase margin", "loop broken at the replica's gates"),
    "ron_loop_start":          ("Replica loop start-up", "enable to von within 1% of final"),
    "ron_loop_gate_start":     ("Switch gates' start-up, later state", "enable to the conducting gates within 1% of final"),
    "ladder_step_min":         ("Step between adjacent levels, smallest", "26.5 to 29.5 GHz, 18 levels"),
    "ladder_step_max":         ("Step between adjacent levels, largest", "26.5 to 29.5 GHz, 18 levels"),
    "ladder_error":            ("Level error from its nominal gain", "26.5 to 29.5 GHz, 18 levels, against level 0"),
    "s11_wide_all":            ("Differential S11", "24 to 33 GHz, every state"),
    "att_step_centred_min":    ("Attenuator step, smallest, centred", "26.5 to 29.5 GHz, every code and fine"),
    "att_step_centred_max":    ("Attenuator step, largest, centred", "26.5 to 29.5 GHz, every code and fine"),
    "model_op1db_agreement":   ("Model compression against transistors", "28 GHz, code 0, held levels"),
    "model_gain_modes":        ("Model gain error against transistors", "28 GHz, code 0, fine and att states"),
    "att_loss":                ("Attenuator insertion loss, reference state", "28 GHz, 100 ohm terminations"),
    "evm_att":                 ("EVM, model, attenuator in", "100 MHz 64-QAM OFDM, output of the evm row"),
    "noise_figure_fine":       ("Noise figure, estimate from .noise", "28 GHz, code 0, fine 1, 290 K source"),
    "noise_figure_att":        ("Noise figure, estimate from .noise", "28 GHz, code 0, att 1, 290 K source"),
}

# where a bench's figures come from, other than the extracted array in the schematic
SOURCES = {
    "model":             "model",
    "model_compression": "model",
    "level_shifter":     "schematic",
    "sequencer":         "sequencer RTL",
    "sequencer_flow":    "routed sequencer",
    "array":             "array alone",
    "ron_loop":          "schematic",
}


# ---------------------------------------------------------------- inputs
def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: unreadable TOML ({error})") from None


def corner_names(limits):
    names = [corner["name"] for corner in limits.get("corner", [])]
    if not names:
        raise MeasureError(f"{LIMITS}: no corner is defined")
    return names


def read_values(folder):
    """Rows of spec/values.csv as {row: [(where, value, unit)]}."""
    path = Path(folder) / "spec/values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no header row, where, value, unit")
        for line, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: line {line} holds no number") from None
            if not np.isfinite(value) or not record["row"] or not record["where"]:
                raise MeasureError(f"{path}: line {line} is incomplete or not finite")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"] or ""))
    if not values:
        raise MeasureError(f"{path}: no data rows")
    return values


def run_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def sparam_run(folder):
    """Frequencies and the S11 and S21 of the five codes of one sparam run."""
    tables = [read_table(folder / f"sparam_code{code}.txt", SPARAM_COLUMNS) for code in range(CODES)]
    freq = tables[0]["frequency"].real
    if any(not np.array_equal(table["frequency"].real, freq) for table in tables):
        raise MeasureError(f"{folder}: the codes were swept over different frequencies")
    s11, s21 = zip(*(code_sparams(table) for table in tables))
    return freq, np.array(s11), np.array(s21)


# ---------------------------------------------------------------- figures
def new_figure(size=SIZE, columns=1):
    figure, axes = plt.subplots(1, columns, figsize=size, dpi=DPI)
    return figure, axes


def finish(figure, path, run_name):
    figure.text(0.01, 0.01, run_name, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def grid(axes):
    axes.grid(True, lw=0.3)
    axes.tick_params(labelsize=8)


def code_label(code):
    return f"code {code} ({SEGMENTS[code]})"


def plot_s21(context):
    freq, _, s21 = sparam_run(run_folder(context.run, "sparam", "tt"))
    figure, axes = new_figure()
    for code in range(CODES):
        axes.plot(freq / 1e9, db20(s21[code]), lw=1.0, label=code_label(code))
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("S21 (dB)", fontsize=9)
    axes.set_title("Differential S21 at tt", fontsize=9)
    grid(axes)
    axes.legend(fontsize=7, loc="lower center")
    finish(figure, context.output / "ds_s21.png", context.run_name)


def plot_s11(context):
    freq, s11, _ = sparam_run(run_folder(context.run, "sparam", "tt"))
    figure, axes = new_figure()
    for code in range(CODES):
        axes.plot(freq / 1e9, db20(s11[code]), lw=1.0, label=code_label(code))
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    axes.axhline(-8, color="k", lw=0.8, ls="--")
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("S11 (dB)", fontsize=9)
    axes.set_title("Differential S11 at tt, limit dashed", fontsize=9)
    grid(axes)
    axes.legend(fontsize=7)
    finish(figure, context.output / "ds_s11.png", context.run_name)


def plot_phase(context):
    figure, axes = new_figure()
    for corner in context.corners:
        freq, _, s21 = sparam_run(run_folder(context.run, "sparam", corner))
        at_centre = np.array([value_at(freq, gain, CENTRE) for gain in s21])
        relative = np.angle(at_centre / at_centre[0], deg=True)
        axes.plot(range(CODES), relative, marker="o", ms=3, lw=1.0, label=corner)
    axes.set_xticks(range(CODES), [f"{code}\n{SEGMENTS[code]}" for code in range(CODES)])
    axes.set_xlabel("code and seg[3:0]", fontsize=9)
    axes.set_ylabel("phase from code 0 (deg)", fontsize=9)
    axes.set_title("Insertion phase at 28 GHz, nominal die", fontsize=9)
    grid(axes)
    axes.legend(fontsize=7)
    finish(figure, context.output / "ds_phase.png", context.run_name)


def state_label(state):
    code, fine, att = state
    return f"code {code}, fine {fine}, att {att}"


def nominal_gain_db(state):
    code, fine, att = state
    return -(2 * code + fine + 8 * att)


def plot_modes(context):
    freq, _, s21 = read_states(run_folder(context.run, "modes", "tt"), ALL_STATES)
    reference = s21[(0, 0, 0)]
    figure, (gain_axes, phase_axes) = new_figure(WIDE, 2)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 18))
    for state in ALL_STATES:
        level = -nominal_gain_db(state)
        style = "--" if not state[2] and level in (8, 9) else "-"
        gain_axes.plot(freq / 1e9, db20(s21[state]), style, lw=0.9, color=colours[level])
        phase_axes.plot(freq / 1e9, np.angle(s21[state] / reference, deg=True), style, lw=0.9, color=colours[level])
    gain_axes.set_ylabel("S21 (dB)", fontsize=9)
    gain_axes.set_title("S21 of the 20 states at tt", fontsize=9)
    phase_axes.set_ylabel("phase from the default state (deg)", fontsize=9)
    phase_axes.set_title("Insertion phase of the 20 states at tt", fontsize=9)
    for axes in (gain_axes, phase_axes):
        axes.set_xlabel("frequency (GHz)", fontsize=9)
        grid(axes)
    finish(figure, context.output / "ds_modes.png", context.run_name)


def write_modes_table(context):
    """The 20 states at 28 GHz and tt, as a list-table for the datasheet."""
    freq, _, s21 = read_states(run_folder(context.run, "modes", "tt"), ALL_STATES)
    reference = value_at(freq, s21[(0, 0, 0)], CENTRE)
    rows = []
    for state in sorted(ALL_STATES, key=lambda state: (-nominal_gain_db(state), state[2])):
        value = value_at(freq, s21[state], CENTRE)
        code, fine, att = state
        rows.append([str(-nominal_gain_db(state)), str(code), SEGMENTS[code], str(fine), str(att),
                     f"{nominal_gain_db(state)}", f"{round(db20(value) - db20(reference), 2) + 0.0:.2f}",
                     f"{round(np.angle(value / reference, deg=True), 2) + 0.0:.2f}"])
    lines = [".. Generated by scripts/plot_datasheet.py (make plots) from a sign-off run, do not edit", ""]
    lines += list_table(f"The 20 states at 28 GHz and tt, {context.run_name}", rows,
                        ("level (dB)", "code", "seg[3:0]", "fine", "att", "nominal (dB)", "S21 from default (dB)",
                         "phase from default (deg)"), "10 8 12 8 8 14 20 20")
    (context.output / "modes.rst").write_text("\n".join(lines) + "\n")


def compression_sweep(folder):
    try:
        files = level_files(folder)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None
    powers = np.array([level_powers(read_table(path, COMPRESSION_COLUMNS)) for path in files])
    return powers[:, 0], powers[:, 1]


def plot_compression(context):
    figure, (power_axes, gain_axes) = new_figure(WIDE, 2)
    for corner in context.corners:
        folder = run_folder(context.run, "compression", corner)
        pin, pout = compression_sweep(folder)
        p1db = output_p1db_dbm(pin, pout)
        line, = power_axes.plot(pin, pout, marker="o", ms=3, lw=1.0, label=f"{corner} ({p1db:.1f} dBm)")
        gain_axes.plot(pin, pout - pin, marker="o", ms=3, lw=1.0, color=line.get_color(), label=corner)
    power_axes.set_ylabel("output power (dBm)", fontsize=9)
    power_axes.set_title("Output power, OP1dB in brackets", fontsize=9)
    power_axes.legend(fontsize=7)
    gain_axes.set_ylabel("gain (dB)", fontsize=9)
    gain_axes.set_title("Large-signal gain, code 0, 28 GHz", fontsize=9)
    for axes in (power_axes, gain_axes):
        axes.set_xlabel("available input power (dBm)", fontsize=9)
        grid(axes)
    finish(figure, context.output / "ds_compression.png", context.run_name)


def plot_powerup(context):
    run = context.powerup("tt")
    time = run["time"]
    reading = settling_gains(run)
    pd_fall, steady = reading.release, reading.steady
    settled = settle_time(reading.centres, reading.gains, steady, TOLERANCE_DB, pd_fall)
    shown = (time > pd_fall - 2e-9) & (time < pd_fall + 66e-9)
    inside = reading.centres < time[shown][-1]
    centres, gains = reading.centres[inside], reading.gains[inside]
    after = (time[shown] - pd_fall) * 1e9

    figure, (gain_axes, logic_axes) = plt.subplots(2, 1, figsize=(5.6, 4.4), dpi=DPI, sharex=True,
                                                   gridspec_kw={"height_ratios": [2, 1]})
    gain_axes.plot((centres - pd_fall) * 1e9, gains, marker=".", ms=3, lw=0.8)
    gain_axes.axhspan(steady - TOLERANCE_DB, steady + TOLERANCE_DB, color="0.85")
    gain_axes.axvline(settled * 1e9, color="k", lw=0.8, ls="--")
    gain_axes.set_ylim(steady - 15, steady + 3)
    gain_axes.set_ylabel("gain (dB)", fontsize=9)
    gain_axes.set_title(f"Power-up at tt, 28 GHz gain in 0.5 ns windows, settled at {settled * 1e9:.1f} ns", fontsize=9)

    # pd on the logic supply, the level-shifted enables on vdd
    scale = {"pd": float(np.median(run["logic_src"])), "bias_en_h": float(np.median(run["vdd"]))}
    for name in ("pd", "bias_en_h", "en_h0"):
        logic_axes.plot(after, run[name][shown] / scale.get(name, scale["bias_en_h"]), lw=1.0, label=name)
    logic_axes.set_ylabel("level / supply", fontsize=9)
    logic_axes.set_xlabel("time after pd falls (ns)", fontsize=9)
    logic_axes.legend(fontsize=7, loc="center right")
    for axes in (gain_axes, logic_axes):
        grid(axes)
    gain_axes.set_xlim(after[0], after[-1])
    finish(figure, context.output / "ds_powerup.png", context.run_name)


# ---------------------------------------------------------------- sequencing
def powerup_timing(context):
    """Edges of the sequence after pd changes, each as (least, greatest) over the corners, in ns."""
    edges = {"bias_on": [], "unmute": [], "mute": [], "bias_off": []}
    for corner in context.corners:
        run = context.powerup(corner)
        time = run["time"]
        pd_fall, pd_rise = release_and_entry(run)
        half = float(np.median(run["vdd"])) / 2
        bias_off = crossing(time, run["bias_en_h"], half, after=pd_rise, rising=False)
        edges["mute"].append(crossing(time, run["en_h0"], half, after=pd_rise, rising=False) - pd_rise)
        edges["bias_off"].append(bias_off - pd_rise)
        edges["bias_on"].append(crossing(time, run["bias_en_h"], half, after=pd_fall, rising=True) - pd_fall)
        edges["unmute"].append(crossing(time, run["en_h0"], half, after=pd_fall, rising=True) - pd_fall)
    return {name: (min(times) * 1e9, max(times) * 1e9) for name, times in edges.items()}


# ---------------------------------------------------------------- model
def model_chains(folder):
    """The model's chain of every code at fine 0 and att 0, and their parameter entries, from a model run."""
    parameters_path = folder / "model_parameters.json"
    try:
        from model.bench import saved_chains
        from model.spice import State
    except ImportError as error:
        raise MeasureError(f"the model package lacks a function the curves need ({error})") from None
    chains = saved_chains(folder)
    try:
        entries = {(entry["code"], entry["fine"], entry["att"]): entry
                   for entry in json.loads(parameters_path.read_text())["states"]}
        codes = [entries[(code, 0, 0)] for code in range(CODES)]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{parameters_path}: unreadable ({error})") from None
    return [chains[State(code)] for code in range(CODES)], codes


def plot_amam(context):
    from model.stage import available_dbm, output_dbm

    chains, codes = context.model_chains()
    available = np.linspace(-40, 5, 91)
    emf = np.sqrt(8 * Z_DIFF * 1e-3 * 10 ** (available / 10))
    figure, (gain_axes, phase_axes) = new_figure(WIDE, 2)
    for chain, entry in zip(chains, codes):
        output = np.array([chain.tone(volts, CENTRE) for volts in emf])
        pout = output_dbm(output)
        gain = pout - available_dbm(emf)
        phase = np.degrees(np.unwrap(np.angle(output / emf)))
        kept = gain - gain[0] > -3
        label = code_label(entry["code"])
        gain_axes.plot(pout[kept], (gain - gain[0])[kept], lw=1.0, label=label)
        phase_axes.plot(pout[kept], (phase - phase[0])[kept], lw=1.0, label=label)
    gain_axes.set_ylabel("gain change (dB)", fontsize=9)
    gain_axes.set_title("AM-AM, model at 28 GHz", fontsize=9)
    gain_axes.legend(fontsize=7, loc="lower left")
    phase_axes.set_ylabel("phase change (deg)", fontsize=9)
    phase_axes.set_title("AM-PM, model at 28 GHz", fontsize=9)
    for axes in (gain_axes, phase_axes):
        axes.set_xlabel("output power (dBm)", fontsize=9)
        grid(axes)
    finish(figure, context.output / "ds_amam.png", context.model_run_name)


def plot_constellation(context):
    from model.bench import BACKOFF_DB
    from model.evm import equalised_evm_db, equalised_symbols, make_frame, received_carriers

    chains, codes = context.model_chains()
    frame = make_frame()
    received = received_carriers(chains[0], frame, codes[0]["op1db_dbm"] - BACKOFF_DB, CENTRE)
    evm = equalised_evm_db(received, frame.carriers)
    if abs(evm - codes[0]["evm_db"]) > 0.05:
        raise MeasureError(f"the constellation's EVM {evm:.2f} dB differs from the model bench's {codes[0]['evm_db']:.2f} dB")

    # after timing alignment and the per-carrier equaliser, as the EVM judges them
    symbols = equalised_symbols(received, frame.carriers).reshape(-1)
    sent = frame.carriers.reshape(-1)
    figure, axes = new_figure((4.0, 4.0))
    axes.plot(symbols.real, symbols.imag, ",", color="tab:blue", alpha=0.5)
    axes.plot(sent.real, sent.imag, "+", color="k", ms=4, mew=0.6)
    axes.set_aspect("equal")
    axes.set_xlabel("in phase", fontsize=9)
    axes.set_ylabel("quadrature", fontsize=9)
    axes.set_title(f"64-QAM, code 0, {BACKOFF_DB:g} dB below OP1dB: EVM {evm:.1f} dB", fontsize=9)
    grid(axes)
    finish(figure, context.output / "ds_constellation.png", context.model_run_name)


def model_figure(folder, name):
    """A figure that the model bench printed, from its command log."""
    path = folder / "command.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (written by the model bench)")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number") from None
    raise MeasureError(f"{path}: no figure {name}")


# ---------------------------------------------------------------- characteristics
def number(value):
    text = f"{value:.5g}"
    return text if "e" not in text else f"{value:.4e}"


def coverage(row, corners, cornerless=()):
    """The corners and samples that a row runs, in words."""
    if row["figure"].split(".")[0] in cornerless:
        return ""
    if row.get("samples"):
        return f"tt, {row['samples']} mismatch samples"
    chosen = list(row.get("corners", corners))
    if chosen == list(corners):
        text = "every corner"
    else:
        text = " and ".join(chosen) if len(chosen) < 3 else ", ".join(chosen)
    for name, levels in row.get("at", {}).items():
        levels = levels if isinstance(levels, list) else [levels]
        text += f", {name} " + " and ".join(f"{level:g}" for level in levels) + (" V" if name.startswith("vdd") else "")
    return text


def source(row, array=False):
    bench = row["figure"].split(".")[0]
    if array:
        return SOURCES["array"]
    return SOURCES.get(bench, "extracted array")


def limit_text(row, goals=()):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    text = ", ".join(parts) or "none"
    if f"spec.{row['name']}" in goals:
        text += " (goal)"
    elif row.get("stretch"):
        text += " (stretch)"
    return text


def margin(row, least, greatest):
    """Distance of the worst figure inside the row's bound, negative outside."""
    distances = []
    if "min" in row:
        distances.append(least - row["min"])
    if "max" in row:
        distances.append(row["max"] - greatest)
    return min(distances) if distances else None


def table_row(row, values, corners, run_name, array=False, goals=(), cornerless=()):
    parameter, conditions = LABELS.get(row["name"], (row.get("about", row["name"]), ""))
    conditions = ", ".join(part for part in (conditions, coverage(row, corners, cornerless)) if part)
    found = values.get(row["name"], [])
    if found:
        figures = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where == "tt"]
        distance = margin(row, min(figures), max(figures))
        least, typical, greatest = number(min(figures)), number(typical[0]) if typical else "", number(max(figures))
        room = number(distance) if distance is not None else ""
    else:
        least, typical, greatest, room = "", "no figure", "", ""
    return [parameter, conditions, least, typical, greatest, row.get("unit", ""), limit_text(row, goals), room,
            source(row, array), run_name]


def list_table(title, rows, header=("parameter", "conditions", "min", "typ (tt)", "max", "unit", "limit", "margin",
                                    "source", "run"),
               widths="20 22 7 7 7 5 12 7 9 11"):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def write_characteristics(context, substitutions):
    limits = read_toml(LIMITS)
    configuration = read_toml(CONFIGURATION)
    values = read_values(context.run)
    settling = [value for _, value, _ in values.get("settling", [])]
    substitutions["settle_ns"] = f"{min(settling):.1f} to {max(settling):.1f}" if settling else "no figure"
    goals = {goal["figure"] for goal in configuration.get("goal", [])}
    cornerless = {bench["name"] for bench in configuration.get("bench", []) if "no_corners" in bench}
    specification = [table_row(row, values, context.corners, context.run_name, cornerless=cornerless)
                     for row in limits.get("spec", [])]
    if context.array_run is not None:
        array_values = read_values(context.array_run)
        specification += [table_row(row, array_values, context.corners, context.array_run_name, array=True)
                          for row in read_toml(ARRAY_LIMITS).get("spec", [])]
    project = [table_row(row, values, context.corners, context.run_name, goals=goals, cornerless=cornerless)
               for row in configuration.get("spec", [])]
    if context.array_run is not None:
        array_configuration = read_toml(ARRAY_CONFIGURATION)
        array_goals = {goal["figure"] for goal in array_configuration.get("goal", [])}
        array_cornerless = {bench["name"] for bench in array_configuration.get("bench", []) if "no_corners" in bench}
        project += [table_row(row, array_values, context.corners, context.array_run_name, array=True, goals=array_goals,
                              cornerless=array_cornerless)
                    for row in array_configuration.get("spec", [])]

    lines = [".. Generated by scripts/plot_datasheet.py (make plots) from a sign-off run and the limits, do not edit", ""]
    lines += [f".. |{name}| replace:: {text}" for name, text in substitutions.items()]
    lines += [""] + list_table("Specification rows", specification)
    lines += [""] + list_table("Project rows and design-review bounds", project)
    lines += ["", OPEN_ITEMS_MARK, ""] + list_table("Open items", open_items(), ("item", "reason"), "25 75")
    (context.output / "characteristics.rst").write_text("\n".join(lines) + "\n")


def timing_substitutions(context, failures):
    names = {"bias_on": "bias_on_ns", "unmute": "unmute_ns", "mute": "mute_ns", "bias_off": "bias_off_ns"}
    try:
        timing = powerup_timing(context)
        text = {names[name]: f"{least:.1f} to {greatest:.1f}" for name, (least, greatest) in timing.items()}
    except MeasureError as error:
        failures.append(f"sequencing timing: {error}")
        text = {name: "no figure" for name in names.values()}
    try:
        text["nf_db"] = f"{model_figure(context.model, 'nf_db'):.2f}"
    except MeasureError as error:
        failures.append(f"noise figure: {error}")
        text["nf_db"] = "no figure"
    return text


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: unreadable JSON ({error})") from None


def fault_text(report):
    """Each planted fault and the check that caught it, from a run's report."""
    parts = []
    for item in report.get("checks", {}).get("faults", {}).get("items", []):
        caught = re.match(r"caught by (\S+?):\s", item.get("text", ""))
        if item.get("status") == "pass" and caught:
            parts.append(f"``{item['name']}`` caught by ``{caught.group(1)}``")
        else:
            parts.append(f"``{item['name']}`` not caught")
    return parts


def report_substitutions(context, failures):
    text = {"verdict": "no figure", "faults": "no figure", "drc_lvs": "no figure"}
    try:
        reports = [read_report(context.run)]
        if context.array_run is not None:
            reports.append(read_report(context.array_run))
        text["verdict"] = ", ".join(f"SIGNOFF {report.get('verdict', 'unknown')} ({report.get('name', '')})"
                                    for report in reports)
        text["faults"] = ", ".join(part for report in reports for part in fault_text(report)) or "no fault run"
        checks = reports[-1].get("checks", {})
        drawn = [f"{name.upper()} {item['status']} ({item['text']})" for name in ("drc", "lvs")
                 for item in checks.get(name, {}).get("items", [])]
        text["drc_lvs"] = ", ".join(drawn) or "no figure"
    except MeasureError as error:
        failures.append(f"verification summary: {error}")
    return text


def open_items():
    """The open items of signoff/pending as table rows."""
    if not PENDING.is_file():
        raise MeasureError(f"{PENDING}: no such file")
    rows = []
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append([f"``{key}``", reason.strip()])
    return rows


# ---------------------------------------------------------------- main
class Context:
    def __init__(self, arguments):
        self.run = arguments.run
        self.array_run = arguments.array_run
        self.output = arguments.output
        self.run_name = arguments.run_name
        self.array_run_name = arguments.array_run_name or arguments.run_name
        self.model = arguments.model or arguments.run / "spec/model/tt"
        self.model_run_name = arguments.model_run_name or arguments.run_name
        self.corners = corner_names(read_toml(LIMITS))
        self._chains = None
        self._powerup = {}

    def powerup(self, corner):
        if corner not in self._powerup:
            self._powerup[corner] = read_run(run_folder(self.run, "powerup", corner) / "powerup.txt", SIGNALS)
        return self._powerup[corner]

    def model_chains(self):
        if self._chains is None:
            self._chains = model_chains(self.model)
        return self._chains


CURVES = {
    "s21": ("ds_s21.png", plot_s21),
    "s11": ("ds_s11.png", plot_s11),
    "phase": ("ds_phase.png", plot_phase),
    "compression": ("ds_compression.png", plot_compression),
    "powerup": ("ds_powerup.png", plot_powerup),
    "amam": ("ds_amam.png", plot_amam),
    "constellation": ("ds_constellation.png", plot_constellation),
    "modes": ("ds_modes.png", plot_modes),
}
MODEL_CURVES = ("amam", "constellation")


def parse(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves and write its characteristics table.")
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/honvga"),
                        help="sign-off run folder of signoff/honvga.toml")
    parser.add_argument("array_run", type=Path, nargs="?", default=Path("build/signoff/steering_array"),
                        help="sign-off run folder of signoff/steering_array.toml")
    parser.add_argument("--run-name", required=True, help='name of the run in captions, e.g. "CI run of 2026-12-21, commit 02eedb3"')
    parser.add_argument("--array-run-name", help="name of the array's run, if not the same run")
    parser.add_argument("--model", type=Path, help="model bench folder at tt, default RUN/spec/model/tt")
    parser.add_argument("--model-run-name", help="name of the model's run, if not the same run")
    parser.add_argument("--output", type=Path, default=Path("doc"))
    parser.add_argument("--curves", nargs="+", choices=list(CURVES) + ["table"], default=list(CURVES) + ["table"])
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    failures = []
    try:
        context = Context(arguments)
        if not (arguments.run / "spec").is_dir():
            raise MeasureError(f"{arguments.run / 'spec'}: no such run folder")
    except MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    context.output.mkdir(parents=True, exist_ok=True)

    for name in arguments.curves:
        if name == "table":
            continue
        file_name, draw = CURVES[name]
        try:
            try:
                draw(context)
            except (TypeError, AttributeError, ImportError) as error:
                if name not in MODEL_CURVES:
                    raise
                raise MeasureError(f"the model package no longer offers what the curve calls ({error})") from None
        except (MeasureError, ValueError) as error:
            failures.append(f"{file_name}: {error}")
            # a picture left from another run would sit under this run's caption
            (context.output / file_name).unlink(missing_ok=True)
            plt.close("all")

    if "table" in arguments.curves:
        try:
            write_modes_table(context)
        except MeasureError as error:
            failures.append(f"modes.rst: {error}")
        substitutions = {"run": context.run_name, "model_run": context.model_run_name}
        substitutions |= timing_substitutions(context, failures) | report_substitutions(context, failures)
        try:
            write_characteristics(context, substitutions)
        except MeasureError as error:
            failures.append(f"characteristics.rst: {error}")

    for failure in failures:
        print(f"plot_datasheet: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
