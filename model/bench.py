# ----------------------------------------------------------------------------
# bench.py                   Model bench: block runs, fits and figures
# ----------------------------------------------------------------------------

import json
import os
import resource
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

from measure.compression import dbm, uniform_step_s
from measure.post_sparam import code_sparams
from measure.sparam import db20, differential_waves
from measure.table import MeasureError, read_table, report
from measure.tone import tone_phasor_on_points

from . import spice
from .evm import make_frame, model_evm_db
from .spice import CENTRE, CODES, DEFAULT, DRIVE, SWEEP, Circuit, Levels, State
from .stage import LOAD_OHMS, LOAD_SIDE_FARADS, Chain, Distortion, Stage, fit_distortion, interpolate_s, network, output_p1db_dbm

BACKOFF_DB         = 6.0
RECORD_BACKOFFS_DB = np.arange(3.0, 12.5, 1.0)
SOURCE_OHMS        = 50.0
BOLTZMANN          = 1.380649e-23
T0                 = 290.0
REFERENCE_COLUMNS  = ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)"]

# ---------------------------------------------------------------- compression probe
# Output powers (dBm into the PA's 100 ohm) between which the probe's tone
# rises, less the small-signal gain, its rate (dB/s) and the lead at its
# first level that lets the tanks start (s). The deck stops the tone
# PROBE_STOP_DB into compression, so a compressed or faulty stage is never
# driven far past its own 1 dB point.
PROBE_OUTPUTS_DBM = (-20.0, 15.0)
PROBE_RATE        = 20e9
PROBE_LEAD        = 0.3e-9

# ---------------------------------------------------------------- held levels
# Available powers of the held levels in dB from the input 1 dB point that
# the probe finds at maximum gain, and their holds (s). Every other state
# takes the same points shifted by its gain below maximum gain, so its VGA
# stage and driver carry the outputs of maximum gain. The first level gives
# the small-signal gain and lets both tanks start (0.7 ns); -25 dBm in was
# already 0.027 dB compressed at tt. The driver's base bias (1 kohm, 1 pF)
# and vb_drv settle for several ns: at tt, -10 dBm in and a 4 ns hold, the
# core's gain fell by 0.070 dB after 1 ns, 0.029 dB after 2 ns and 0.008 dB
# after 3 ns, and still by 0.008 dB/ns at the end. The three levels about
# the 1 dB point are therefore held longest. The probe's fast ramp read the
# 1 dB point -0.1 to +0.8 dB from the held levels' own at the five corners,
# with and without the planted driver fault, and the last level compressed
# the core by 1.5 to 1.8 dB.
HELD_OFFSETS_DB = (-25.0, -4.0, -2.0, -0.5, 1.5)
HELD_HOLDS      = (0.8e-9, 0.9e-9, 1.3e-9, 1.3e-9, 1.3e-9)

# The attenuated state's levels put the outputs of these points on the VGA
# stage and the driver. Only the attenuator is fitted from them, normalised
# to its linear gain, and its own nodes settle within 0.3 ns of the start
# (its input MIMs charge through the source) and within 0.15 ns of a step.
ATTENUATED_OFFSETS_DB = (-6.0, -3.0, -1.0, 0.5, 2.5)
ATTENUATED_HOLDS      = (0.35e-9, 0.22e-9, 0.22e-9, 0.22e-9, 0.22e-9)
ATTENUATED_PERIODS    = 2

# Each level is read over whole periods of the drive that end 10 ps before
# its hold does, clear of the step that the source's corner cuts short. The
# window before it gives the drift that is left at the end of the hold.
WINDOW_GUARD = 10e-12


# ---------------------------------------------------------------- stage two-ports
def port_waves(table, circuit, drive):
    """Differential waves (a, b) at both ports of every stage, for one drive."""
    source_p = (table["v(sp)"] - table["v(in_p)"]) / SOURCE_OHMS
    source_n = (table["v(sn)"] - table["v(in_n)"]) / SOURCE_OHMS
    first = differential_waves(table["v(in_p)"], table["v(in_n)"], source_p, source_n)

    # the driver's output current is the test current less what the load's
    # resistor and capacitors draw
    out_p, out_n = table["v(out_p)"], table["v(out_n)"]
    omega = 2 * np.pi * table["frequency"].real
    test = (spice.LOAD_AMPS if drive == "reverse" else 0.0) * np.exp(1j * np.radians(spice.LOAD_PHASE_DEG))
    load_p = (out_p - out_n) / LOAD_OHMS + 1j * omega * LOAD_SIDE_FARADS * out_p
    load_n = (out_n - out_p) / LOAD_OHMS + 1j * omega * LOAD_SIDE_FARADS * out_n
    last = differential_waves(out_p, out_n, test - load_p, -test - load_n)

    inputs, outputs = [first], []
    for split in circuit.splits:
        p, n = table[f"v({split.p})"], table[f"v({split.n})"]
        outputs.append(differential_waves(p, n, -table[f"i({split.before}_p)"], -table[f"i({split.before}_n)"]))
        inputs.append(differential_waves(p, n, table[f"i({split.after}_p)"], table[f"i({split.after}_n)"]))
    outputs.append(last)
    return list(zip(inputs, outputs))


def stage_sparams(drives):
    """S matrices of one two-port from its port waves under two or more drives.

    B = S A with the drives as the columns of A and B, solved in the least
    squares where more than two drives were made.
    """
    incident = np.stack([np.stack([a1 for (a1, _), _ in drives], -1), np.stack([a2 for _, (a2, _) in drives], -1)], -2)
    reflected = np.stack([np.stack([b1 for (_, b1), _ in drives], -1), np.stack([b2 for _, (_, b2) in drives], -1)], -2)
    values = np.linalg.svd(incident, compute_uv=False)
    if np.any(values[:, -1] <= values[:, 0] * 1e-8):
        raise MeasureError("the drives hardly differ at the stage's ports")
    return reflected @ np.linalg.pinv(incident)


def forward_sparams(waves, borrowed):
    """S matrices of a two-port from one drive, with S12 and S22 taken from a borrowed two-port."""
    (a1, b1), (a2, b2) = waves
    if np.any(np.abs(a1) == 0):
        raise MeasureError("the forward drive does not reach the stage's input")
    s = np.array(borrowed.s, complex)
    s[:, 0, 0] = (b1 - s[:, 0, 1] * a2) / a1
    s[:, 1, 0] = (b2 - s[:, 1, 1] * a2) / a1
    return s


def read_waves(folder, circuit, state):
    """Frequencies, and the port waves of every stage under each of a state's drives."""
    waves = []
    freq = None
    for drive in circuit.drives(state):
        table = read_table(folder / f"stages_{state.name}_{drive}.txt", circuit.ac_columns())
        if freq is None:
            freq = table["frequency"].real
        if len(table["frequency"]) != SWEEP[2] or not np.array_equal(table["frequency"].real, freq):
            raise MeasureError(f"stages_{state.name}_{drive}: not swept over the {SWEEP[2]} points of the bench")
        waves.append(port_waves(table, circuit, drive))
    return freq, waves


def read_stages(folder, circuit, state):
    """Two-ports of every stage at a state with both drives, by name."""
    freq, waves = read_waves(folder, circuit, state)
    if len(waves) < 2:
        raise MeasureError(f"{state.name} has the forward drive alone")
    return {name: network(freq, stage_sparams([drive[index] for drive in waves]), f"{name}_{state.name}")
            for index, name in enumerate(circuit.stages)}


def read_fine_vga(folder, circuit, state, plain):
    """The VGA stage in the fine state, from its forward drive and the same code's plain VGA stage."""
    freq, waves = read_waves(folder, circuit, state)
    if not np.array_equal(freq, plain.frequency.f):
        raise MeasureError(f"{state.name}: not swept as the plain state")
    index = circuit.stages.index("vga")
    return network(freq, forward_sparams(waves[0][index], plain), f"vga_{state.name}")


def state_networks(folder, circuit):
    """Two-ports of every stage in every state.

    The attenuator comes from code 0 without the fine step in each of its
    own settings, the VGA stage and the driver from each code with the
    attenuator out. The fine step changes the input pair alone, so the
    VGA stage in the fine state keeps the plain state's S12 and S22.
    """
    measured = {state: read_stages(folder, circuit, state) for state in circuit.ac_states() if state.fine == 0}
    fine = {state: read_fine_vga(folder, circuit, state, measured[State(state.code)]["vga"])
            for state in circuit.ac_states() if state.fine}
    networks = {}
    for state in circuit.states():
        plain = measured[State(state.code)]
        chosen = {name: plain[name] for name in circuit.stages}
        if state.fine:
            chosen["vga"] = fine[State(state.code, 1)]
        if circuit.attenuator:
            chosen["attenuator"] = measured[State(0, 0, state.att)]["attenuator"]
        networks[state] = chosen
    return networks


# ---------------------------------------------------------------- held runs
@dataclass
class Held:
    """Phasors of one held-level run: source EMF and every stage node, and each stage's drift, a row a level."""

    source: np.ndarray
    nodes: np.ndarray
    drift_db: np.ndarray

    @property
    def available_dbm(self):
        # the source's EMF sees 100 ohm inside, so its available power is |Vs|^2 / (8 R)
        return dbm(np.abs(self.source) / 2, 100.0)

    @property
    def output_dbm(self):
        return dbm(np.abs(self.nodes[:, -1]), LOAD_OHMS)


def level_windows(levels):
    """Reading window and the window before it, of every level."""
    width = levels.periods / DRIVE
    windows = []
    for start, end in zip(levels.ends - np.array(levels.holds), levels.ends):
        stop = end - WINDOW_GUARD
        if stop - 2 * width < start + spice.EDGE:
            raise MeasureError(f"a hold of {end - start:g} s is shorter than its edge and two windows")
        windows.append(((stop - width, stop), (stop - 2 * width, stop - width)))
    return windows


def held_phasors(table, circuit, levels, name):
    """Phasors of the source and the stage nodes at every level, and each stage's drift over its hold."""
    time = table["time"].real
    if time[-1] < levels.seconds * (1 - 1e-6):
        raise MeasureError(f"{name}: the run stops at {time[-1]:g} s")
    signals = [(table["v(sp)"] - table["v(sn)"]).real]
    signals += [(table[f"v({p})"] - table[f"v({n})"]).real for p, n in circuit.nodes]

    rows, drift = [], []
    for (start, stop), (before, after) in level_windows(levels):
        step = uniform_step_s(time, before, stop)
        if abs(step - spice.STEP) > 1e-3 * spice.STEP:
            raise MeasureError(f"{name}: the step is {step:g} s, not {spice.STEP:g} s")
        late = [tone_phasor_on_points(time, signal, DRIVE, start, stop) for signal in signals]
        early = [tone_phasor_on_points(time, signal, DRIVE, before, after) for signal in signals]
        rows.append(late)
        drift.append([db20(late[index + 1] / late[index]) - db20(early[index + 1] / early[index])
                      for index in range(1, len(signals) - 1)])
    rows = np.array(rows)
    if np.any(np.abs(rows) == 0):
        raise MeasureError(f"{name}: a tone is zero")
    return Held(rows[:, 0], rows[:, 1:], np.array(drift))


def read_held(folder, circuit, state, levels):
    name = f"held_{state.name}"
    return held_phasors(read_table(folder / f"{name}.txt", circuit.held_columns()), circuit, levels, name)


def stage_curves(held, chain):
    """Input amplitude and complex gain of every stage at each level, normalised to the chain's linear gain."""
    nodes = [value[0] for value in chain.nodes([CENTRE])]
    curves = {}
    for index, name in enumerate(chain.stages):
        linear = nodes[index + 1] / nodes[index]
        curves[name] = (np.abs(held.nodes[:, index]), held.nodes[:, index + 1] / held.nodes[:, index] / linear)
    return curves


def fitted(curves, names):
    return {name: fit_distortion(*curves[name]) for name in names}


# ---------------------------------------------------------------- compression probe
def linear_transfer(folder, state):
    """Frequencies, and the core's differential output per differential source EMF, from a state's forward drive."""
    table = read_table(folder / f"stages_{state.name}_forward.txt", REFERENCE_COLUMNS)
    source = table["v(sp)"] - table["v(sn)"]
    if np.any(np.abs(source) == 0):
        raise MeasureError(f"stages_{state.name}_forward: the source is zero")
    return table["frequency"].real, (table["v(out_p)"] - table["v(out_n)"]) / source


def point_index(freq, frequency):
    """Index of the stage runs' one sweep point at a frequency."""
    point = np.nonzero(np.isclose(freq, frequency, rtol=0, atol=1.0))[0]
    if len(point) != 1:
        raise MeasureError(f"the stage runs have no point at {frequency:g} Hz")
    return point[0]


def transfer_at(freq, transfer, frequency):
    return complex(transfer[point_index(freq, frequency)])


def group_delay_s(freq, transfer, frequency):
    """Group delay of a transfer at one of its frequencies, from its phase slope."""
    phase = np.unwrap(np.angle(transfer))
    slope = np.gradient(phase, 2 * np.pi * np.asarray(freq, float))
    return float(-slope[point_index(freq, frequency)])


def probe_ramp(gain_db):
    """The probe's ramp for a state of the given small-signal gain (dB)."""
    start, stop = PROBE_OUTPUTS_DBM
    return spice.Ramp(start - gain_db, stop - gain_db, PROBE_RATE, PROBE_LEAD)


def linear_output(time, source, freq, transfer, step=spice.STEP):
    """Times at the run's step, and the linear chain's output there for the run's own source.

    The trapezoidal rule at a fixed step sees a sampled frequency f at
    tan(pi f h) / (pi h), so the chain's AC response is taken at that
    frequency, and nothing outside the stage runs' sweep passes. The grid is
    the run's own where its step is uniform, and runs back to time zero. It
    ends one point short of the run, whose last step may land on its stop time.
    """
    time, source = np.asarray(time, float), np.asarray(source, float)
    count = int(np.floor(time[-2] / step + 1e-6)) + 1
    grid = time[-2] - step * np.arange(count)[::-1]
    sampled = np.interp(grid, time, source, left=0.0)
    size = 1 << int(np.ceil(np.log2(2 * count)))
    frequency = np.fft.rfftfreq(size, step)
    seen = np.tan(np.pi * frequency * step) / (np.pi * step)
    inside = (seen >= freq[0]) & (seen <= freq[-1])
    response = np.zeros(len(frequency), complex)
    response[inside] = CubicSpline(freq, transfer)(seen[inside])
    return grid, np.fft.irfft(np.fft.rfft(sampled, size) * response, size)[:count]


def probe_compression(table, freq, transfer, ramp, name):
    """Available source power that the linear output stands for, and the compression (dB), a period at a time.

    Each period's output is read against the linear chain's response to the
    same source, so the tanks' lag behind the rising tone is no compression.
    """
    time = table["time"].real
    period = 1 / DRIVE
    if time[-1] < ramp.lead + 2 * period:
        raise MeasureError(f"{name}: the run stops at {time[-1]:g} s, within its lead")
    step = uniform_step_s(time, ramp.lead, time[-1])
    if abs(step - spice.STEP) > 1e-3 * spice.STEP:
        raise MeasureError(f"{name}: the step is {step:g} s, not {spice.STEP:g} s")
    output = (table["v(out_p)"] - table["v(out_n)"]).real
    grid, linear = linear_output(time, (table["v(sp)"] - table["v(sn)"]).real, freq, transfer)
    gain = abs(transfer_at(freq, transfer, CENTRE))

    levels, compression = [], []
    for start in np.arange(ramp.lead, grid[-1] - period * (1 + 1e-6), period):
        measured = tone_phasor_on_points(time, output, DRIVE, start, start + period)
        expected = tone_phasor_on_points(grid, linear, DRIVE, start, start + period)
        if abs(measured) == 0:
            raise MeasureError(f"{name}: the output tone is zero")
        levels.append(float(dbm(abs(expected) / gain / 2, 100.0)))
        compression.append(float(db20(abs(expected) / abs(measured))))
    return np.array(levels), np.array(compression)


def one_db_level_dbm(levels_dbm, compression_db):
    """Level at which a rising sweep first reaches 1 dB of compression, interpolated between its neighbours."""
    levels, compression = np.asarray(levels_dbm, float), np.asarray(compression_db, float)
    if len(levels) < 2 or levels.shape != compression.shape:
        raise MeasureError("the probe needs at least two readings with one compression each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(compression))):
        raise MeasureError("the probe's readings are not finite")
    if compression[0] >= 1:
        raise MeasureError(f"the probe starts {compression[0]:.2f} dB into compression")
    beyond = np.nonzero(compression >= 1)[0]
    if len(beyond) == 0:
        raise MeasureError(f"the probe compresses the core by {compression.max():.2f} dB, never 1 dB")
    index = beyond[0]
    share = (1 - compression[index - 1]) / (compression[index] - compression[index - 1])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def probe_deck(corner, circuit, gains_db):
    """The probe's deck at maximum gain, from the stage runs."""
    freq, transfer = linear_transfer(corner.folder, DEFAULT)
    return spice.probe_deck(corner, circuit, DEFAULT, probe_ramp(gains_db[DEFAULT]),
                            abs(transfer_at(freq, transfer, CENTRE)), group_delay_s(freq, transfer, CENTRE))


def probe_readings(folder, gains_db):
    """The probe's readings at maximum gain: available power (dBm) and compression (dB) a period at a time."""
    name = f"probe_{DEFAULT.name}"
    freq, transfer = linear_transfer(folder, DEFAULT)
    table = read_table(folder / f"{name}.txt", ["time", "v(sp)", "v(sn)", "v(out_p)", "v(out_n)"])
    return probe_compression(table, freq, transfer, probe_ramp(gains_db[DEFAULT]), name)


def probe_p1db_dbm(folder, gains_db):
    """Available input power (dBm) of the 1 dB point that the probe finds at maximum gain."""
    return one_db_level_dbm(*probe_readings(folder, gains_db))


def write_probe(folder, gains_db):
    """The probe's readings, beside the held levels."""
    levels, compression = probe_readings(folder, gains_db)
    rows = ["available_dbm,compression_db"] + [f"{level:.4f},{value:.5f}" for level, value in zip(levels, compression)]
    (folder / "model_probe.csv").write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------- transistor compression
def reference_p1db_dbm(available_dbm, output_dbm):
    """Output 1 dB compression of a held-level sweep, the lowest level taken as small signal.

    The lowest level is checked against the AC gain apart (small_gain_error_db).
    Compression is interpolated between the levels by a monotone cubic
    against input power, which the levels' 2 to 3 dB spacing needs.
    """
    pin, pout = np.asarray(available_dbm, float), np.asarray(output_dbm, float)
    if len(pin) < 3 or np.any(np.diff(pin) <= 0) or pin.shape != pout.shape:
        raise MeasureError("compression needs at least three rising levels")
    small = pout[0] - pin[0]
    compression = small - (pout - pin)
    beyond = np.nonzero(compression >= 1)[0]
    if len(beyond) == 0:
        raise MeasureError(f"the levels compress the core by {compression.max():.2f} dB, never 1 dB")
    curve = PchipInterpolator(pin, compression)
    level = brentq(lambda value: curve(value) - 1, pin[beyond[0] - 1], pin[beyond[0]], xtol=1e-6)
    return float(level + small - 1)


# ---------------------------------------------------------------- reference and noise
def reference_s21(folder, states):
    """Transistor S21 at 28 GHz in every state, from the forward drive as the sparam bench reads it."""
    gains = {}
    for state in states:
        table = read_table(folder / f"stages_{state.name}_forward.txt", REFERENCE_COLUMNS)
        sweep = table["frequency"].real
        point = np.nonzero(np.isclose(sweep, CENTRE, rtol=0, atol=1.0))[0]
        if len(point) != 1:
            raise MeasureError(f"stages_{state.name}_forward: no point at {CENTRE:g} Hz")
        gains[state] = code_sparams({name: values[point] for name, values in table.items()})[1][0]
    return gains


def noise_figure_db(folder, state, kelvin):
    """Noise figure from the output noise and the gain from the source.

    The input-referred noise is taken to vsp, half the differential EMF, so
    the ratio of output to input noise is the gain from each 50 ohm leg's
    own EMF; each leg's share of the gain is half of it for a balanced core,
    and an imbalance enters only in its square. The source legs are noisy
    at the run's temperature, so their share is scaled to the standard 290 K.
    """
    spectrum = read_table(folder / f"noise_{state.name}.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    output, referred = spectrum["onoise_spectrum"][0].real, spectrum["inoise_spectrum"][0].real
    if not (output > 0 and referred > 0):
        raise MeasureError(f"noise densities {output:g} and {referred:g} V/sqrt(Hz) are not both positive")
    gain = output / referred
    total = output ** 2
    source = 2 * 4 * BOLTZMANN * kelvin * SOURCE_OHMS * (gain / 2) ** 2
    if not source < total:
        raise MeasureError(f"output noise {total:g} V2/Hz is not above the source's share {source:g} V2/Hz")
    standard = source * T0 / kelvin
    return float(10 * np.log10((total - source + standard) / standard))


# ---------------------------------------------------------------- model
@dataclass
class Model:
    """Chains of every state, and the held runs that their distortions come from."""

    chains: dict
    held: dict


def aimed_levels(centre_dbm, offsets_db, holds, periods=4):
    """Held levels at the given offsets (dB) from an available power (dBm)."""
    return Levels(tuple(round(centre_dbm + offset, 3) for offset in offsets_db), holds, periods)


def state_levels(state, gains_db, p1db_dbm):
    """Held levels of a state from its small-signal gain (dB) and the probe's 1 dB input point at maximum gain (dBm)."""
    centre = p1db_dbm + gains_db[DEFAULT] - gains_db[state]
    if state.att:
        return aimed_levels(centre, ATTENUATED_OFFSETS_DB, ATTENUATED_HOLDS, ATTENUATED_PERIODS)
    return aimed_levels(centre, HELD_OFFSETS_DB, HELD_HOLDS)


def held_runs(circuit, gains_db, p1db_dbm, long_record=False):
    """States with held levels, and their levels.

    The CI run holds levels at maximum gain, and in the attenuated state for
    the attenuator alone. The long record holds each code and the fine state
    too.
    """
    states = [DEFAULT]
    if circuit.attenuator:
        states.append(State(att=1))
    if long_record:
        states += [State(code) for code in range(1, CODES)]
        if circuit.fine:
            states.append(State(fine=1))
    return [(state, state_levels(state, gains_db, p1db_dbm)) for state in states]


def small_signal_gains_db(folder, circuit, states=None):
    """Transistor S21 at 28 GHz (dB) of every state of the stage runs, or of the given states."""
    return {state: float(db20(gain)) for state, gain in reference_s21(folder, states or circuit.ac_states()).items()}


def aimed_runs(folder, circuit, long_record=False):
    """held_runs from a run folder's stage runs and probe."""
    gains = small_signal_gains_db(folder, circuit)
    return held_runs(circuit, gains, probe_p1db_dbm(folder, gains), long_record)


def fitted_stages(state, circuit):
    """Stages that a held run at a state is fitted for."""
    return ["attenuator"] if state.att else circuit.stages


def build_model(folder, circuit, long_record=False):
    """Chains of every state from the stage runs, with the distortions fitted from the held runs.

    Every code and fine state without a held run of its own takes the fits
    of maximum gain: the input pair sets the VGA stage's compression, and
    the driver is the same in every state. The attenuated states take the
    attenuator's fit from its own run.
    """
    networks = state_networks(folder, circuit)
    linear = {state: Chain({name: Stage(item, Distortion()) for name, item in stages.items()})
              for state, stages in networks.items()}
    runs = aimed_runs(folder, circuit, long_record)
    held = {state: read_held(folder, circuit, state, levels) for state, levels in runs}
    fits = {state: fitted(stage_curves(run, linear[state]), fitted_stages(state, circuit)) for state, run in held.items()}

    chains = {}
    for state, stages in networks.items():
        distortions = dict(fits.get(State(state.code, state.fine), fits.get(State(state.code), fits[DEFAULT])))
        if state.att:
            distortions["attenuator"] = fits[State(att=1)]["attenuator"]
        chains[state] = Chain({name: Stage(stages[name], distortions[name]) for name in circuit.stages})
    return Model(chains, held)


def saved_chains(folder, circuit=None):
    """Chains of every state rebuilt from a run folder's stage runs and its model_parameters.json."""
    circuit = circuit or Circuit.from_core()
    path = folder / "model_parameters.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (written by the model bench)")
    try:
        entries = {State(entry["code"], entry["fine"], entry["att"]): entry
                   for entry in json.loads(path.read_text())["states"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    networks = state_networks(folder, circuit)
    if set(entries) != set(networks):
        raise MeasureError(f"{path}: the states are not the circuit's {len(networks)}")
    chains = {}
    for state, stages in networks.items():
        try:
            distortions = {name: Distortion(**entries[state][name]) for name in circuit.stages}
        except (KeyError, TypeError) as error:
            raise MeasureError(f"{path}: {state.name} has no stage parameters ({error})") from None
        chains[state] = Chain({name: Stage(stages[name], distortions[name]) for name in circuit.stages})
    return chains


# ---------------------------------------------------------------- figures
def figures(folder, corner_name, kelvin, long_record=False):
    """Figures of a run folder that holds every simulation's output."""
    circuit = Circuit.from_core()
    model = build_model(folder, circuit, long_record)
    chains = model.chains
    codes = [State(code) for code in range(CODES)]

    gains = {state: chain.s21(CENTRE) for state, chain in chains.items()}
    transistors = reference_s21(folder, circuit.ac_states())
    p1db = {state: output_p1db_dbm(chain, CENTRE) for state, chain in chains.items()}
    held = model.held[DEFAULT]
    reference_p1db = reference_p1db_dbm(held.available_dbm, held.output_dbm)

    frame = make_frame()
    evm = {DEFAULT: model_evm_db(chains[DEFAULT], frame, p1db[DEFAULT] - BACKOFF_DB, CENTRE)}
    if circuit.attenuator:
        # the same output as at maximum gain, so the attenuator carries 8 dB more
        evm[State(att=1)] = model_evm_db(chains[State(att=1)], frame, p1db[DEFAULT] - BACKOFF_DB, CENTRE)

    for state, chain in chains.items():
        chain.linear().write_touchstone(f"honvga_{state.name}", dir=folder)
    write_parameters(folder, corner_name, model, gains, transistors, p1db, evm)
    write_levels(folder, circuit, model.held)
    write_probe(folder, small_signal_gains_db(folder, circuit, [DEFAULT]))
    if long_record:
        write_record(folder, corner_name, circuit, model, p1db, frame)

    values = summarise([gains[state] for state in codes], [transistors[state] for state in codes])
    modes = [state for state in transistors if state not in codes]
    if modes:
        values["gain_error_modes_db"] = max(abs(db20(gains[state]) - db20(transistors[state])) for state in modes)
    values["small_gain_error_db"] = float(held.output_dbm[0] - held.available_dbm[0] - db20(transistors[DEFAULT]))
    values["hold_drift_db"] = largest_drift_db(model.held, circuit)
    values["op1db_dbm"] = p1db[DEFAULT]
    values["op1db_ref_dbm"] = reference_p1db
    values["op1db_error_db"] = abs(p1db[DEFAULT] - reference_p1db)
    values["evm_db"], values["evm_single_gain_db"] = evm[DEFAULT]
    if circuit.attenuator:
        values["evm_att_db"] = evm[State(att=1)][0]
        values["att_loss_db"] = attenuator_loss_db(chains[DEFAULT].stages["attenuator"].network, CENTRE)
    if corner_name == "tt":
        for state, name in spice.noise_states(circuit):
            values[name] = noise_figure_db(folder, state, kelvin)
    return values


def compression_figures(folder):
    """Figures of maximum gain's compression alone, from its stage runs, probe and held run."""
    circuit = Circuit.from_core()
    stages = read_stages(folder, circuit, DEFAULT)
    linear = Chain({name: Stage(item, Distortion()) for name, item in stages.items()})
    gains = small_signal_gains_db(folder, circuit, [DEFAULT])
    held = read_held(folder, circuit, DEFAULT, state_levels(DEFAULT, gains, probe_p1db_dbm(folder, gains)))
    fits = fitted(stage_curves(held, linear), circuit.stages)
    chain = Chain({name: Stage(stages[name], fits[name]) for name in circuit.stages})
    p1db = output_p1db_dbm(chain, CENTRE)
    reference = reference_p1db_dbm(held.available_dbm, held.output_dbm)
    write_levels(folder, circuit, {DEFAULT: held})
    write_probe(folder, gains)
    return {"small_gain_error_db": float(held.output_dbm[0] - held.available_dbm[0] - gains[DEFAULT]),
            "hold_drift_db": largest_drift_db({DEFAULT: held}, circuit),
            "op1db_dbm": p1db, "op1db_ref_dbm": reference, "op1db_error_db": abs(p1db - reference)}


def attenuator_loss_db(network, frequency):
    """Insertion loss of the attenuator's two-port between 100 ohm terminations, in dB."""
    s21 = interpolate_s(network, np.array([frequency]))[0, 1, 0]
    return float(-db20(s21))


def largest_drift_db(held, circuit):
    """Largest change of a fitted stage's gain between the last two windows of any hold."""
    drifts = []
    for state, run in held.items():
        columns = [circuit.stages.index(name) for name in fitted_stages(state, circuit)]
        drifts.append(np.max(np.abs(run.drift_db[:, columns])))
    return float(max(drifts))


def summarise(model, transistors):
    """Gain error and steps from the five codes' model and transistor S21, highest gain first."""
    model, transistors = np.asarray(model), np.asarray(transistors)
    if model.shape != (CODES,) or transistors.shape != (CODES,):
        raise MeasureError(f"figures need {CODES} codes")
    steps = db20(model[:-1]) - db20(model[1:])
    return {
        "gain_error_db": float(np.max(np.abs(db20(model) - db20(transistors)))),
        "model_step_min_db": float(steps.min()),
        "model_step_max_db": float(steps.max()),
    }


def write_parameters(folder, corner_name, model, gains, transistors, p1db, evm):
    """The parameter set of every state, beside its Touchstone file."""
    states = []
    for state, chain in model.chains.items():
        entry = {"code": state.code, "fine": state.fine, "att": state.att, "touchstone": f"honvga_{state.name}.s2p"}
        entry.update({name: vars(stage.distortion) for name, stage in chain.stages.items()})
        entry.update({"s21_db": float(db20(gains[state])), "s21_deg": float(np.angle(gains[state], deg=True)),
                      "op1db_dbm": p1db[state]})
        if state in transistors:
            entry.update({"transistor_s21_db": float(db20(transistors[state])),
                          "transistor_s21_deg": float(np.angle(transistors[state], deg=True))})
        if state in evm:
            entry["evm_db"], entry["evm_single_gain_db"] = evm[state]
        states.append(entry)
    text = json.dumps({"corner": corner_name, "backoff_db": BACKOFF_DB, "states": states}, indent=1)
    (folder / "model_parameters.json").write_text(text + "\n")


def write_levels(folder, circuit, held):
    """Every held level: powers, each stage's gain, and the drift over the end of its hold."""
    names = circuit.stages
    rows = ["state,available_dbm,output_dbm," + ",".join(f"{name}_gain_db,{name}_phase_deg,{name}_drift_db" for name in names)]
    for state, run in held.items():
        for index in range(len(run.source)):
            values = [run.available_dbm[index], run.output_dbm[index]]
            for stage in range(len(names)):
                gain = run.nodes[index, stage + 1] / run.nodes[index, stage]
                values += [db20(gain), np.angle(gain, deg=True), run.drift_db[index, stage]]
            rows.append(f"{state.name}," + ",".join(f"{value:.5f}" for value in values))
    (folder / "model_levels.csv").write_text("\n".join(rows) + "\n")


def write_record(folder, corner_name, circuit, model, p1db, frame):
    """AM-AM and AM-PM of every held run and EVM against back-off of every state, for the sweep's table."""
    rows = ["corner,state,stage,input_v,gain_db,phase_deg,fit_gain_db,fit_phase_deg"]
    for state, run in model.held.items():
        chain = model.chains[state]
        linear = Chain({name: Stage(stage.network, Distortion()) for name, stage in chain.stages.items()})
        curves = stage_curves(run, linear)
        for name in fitted_stages(state, circuit):
            amplitude, gain = curves[name]
            fit = chain.stages[name].distortion(amplitude)
            for values in zip(amplitude, db20(gain), np.angle(gain, deg=True), db20(fit), np.angle(fit, deg=True)):
                rows.append(f"{corner_name},{state.name},{name}," + ",".join(f"{value:.6g}" for value in values))
    (folder / "model_amam.csv").write_text("\n".join(rows) + "\n")

    rows = ["corner,state,op1db_dbm," + ",".join(f"evm_{backoff:g}db" for backoff in RECORD_BACKOFFS_DB)]
    for state, chain in model.chains.items():
        evm = [model_evm_db(chain, frame, p1db[state] - backoff, CENTRE)[0] for backoff in RECORD_BACKOFFS_DB]
        rows.append(f"{corner_name},{state.name},{p1db[state]:.4f}," + ",".join(f"{value:.3f}" for value in evm))
    (folder / "model_record.csv").write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------- simulations
def simulate(corner, circuit, long_record=False):
    corner.run("stages", spice.stages_deck(corner, circuit), spice.stages_outputs(circuit))
    run_probe(corner, circuit, small_signal_gains_db(corner.folder, circuit))
    for state, levels in aimed_runs(corner.folder, circuit, long_record):
        corner.run(f"held_{state.name}", spice.held_deck(corner, circuit, state, levels), [f"held_{state.name}.txt"])
    if corner.name == "tt":
        corner.run("noise", spice.noise_deck(corner, circuit), spice.noise_outputs(circuit))


def simulate_compression(corner, circuit):
    """Stage runs, probe and held levels of maximum gain alone."""
    corner.run("stages", spice.stages_deck(corner, circuit, [DEFAULT]), spice.stages_outputs(circuit, [DEFAULT]))
    gains = small_signal_gains_db(corner.folder, circuit, [DEFAULT])
    run_probe(corner, circuit, gains)
    levels = state_levels(DEFAULT, gains, probe_p1db_dbm(corner.folder, gains))
    corner.run(f"held_{DEFAULT.name}", spice.held_deck(corner, circuit, DEFAULT, levels), [f"held_{DEFAULT.name}.txt"])


def run_probe(corner, circuit, gains_db):
    name = f"probe_{DEFAULT.name}"
    corner.run(name, probe_deck(corner, circuit, gains_db), [f"{name}.txt"], stops=True)


def cpu_log(corner):
    own = resource.getrusage(resource.RUSAGE_SELF)
    lines = [f"{name:<22} {cpu:8.1f} s CPU {wall:8.1f} s wall" for name, cpu, wall in corner.log]
    lines.append(f"{'python':<22} {own.ru_utime + own.ru_stime:8.1f} s CPU")
    total = sum(cpu for _, cpu, _ in corner.log) + own.ru_utime + own.ru_stime
    lines.append(f"{'total':<22} {total:8.1f} s CPU")
    (corner.folder / "model_cpu.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)


def main():
    # python3 -m model.bench compression runs maximum gain's compression alone
    long_record = os.environ.get("MODEL_RECORD", "") == "long"
    compression = sys.argv[1:] == ["compression"]
    try:
        if sys.argv[1:] not in ([], ["compression"]):
            raise MeasureError(f"unknown arguments {' '.join(sys.argv[1:])} (none, or compression)")
        corner = spice.Corner.from_environment()
        circuit = Circuit.from_core()
        if compression:
            simulate_compression(corner, circuit)
            values = compression_figures(corner.folder)
        else:
            simulate(corner, circuit, long_record)
            values = figures(corner.folder, corner.name, corner.temperature + 273.15, long_record)
        cpu_log(corner)
        report(values)
    except MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
