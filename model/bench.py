# ----------------------------------------------------------------------------
# bench.py                   Model bench: block runs, fits and figures
# ----------------------------------------------------------------------------

import json
import os
import resource
import sys

import numpy as np

from measure.post_sparam import code_sparams
from measure.sparam import db20, differential_waves, two_port
from measure.table import MeasureError, read_table, report
from measure.tone import tone_phasor

from . import spice
from .evm import make_frame, model_evm_db
from .spice import AC_COLUMNS, CENTRE, CODES, RAMP_COLUMNS, REFERENCE_COLUMNS, SWEEP
from .stage import LOAD_OHMS, LOAD_SIDE_FARADS, Chain, Stage, fit_distortion, network, output_p1db_dbm

BACKOFF_DB = 6.0
RECORD_BACKOFFS_DB = np.arange(3.0, 12.5, 1.0)
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0

# windows of the ramp: two periods each, one period apart, read after the
# tone's start-up; the first windows up to SMALL_SIGNAL_END give the small-signal gain
RAMP_FIRST = 0.45e-9
SMALL_SIGNAL_END = 0.62e-9
WINDOW_PERIODS = 2


# ---------------------------------------------------------------- stage two-ports
def port_waves(table, drive):
    """Differential waves (a, b) at the four ports of one drive: VGA in, VGA out, driver in, driver out."""
    source_p = (table["v(sp)"] - table["v(in_p)"]) / SOURCE_OHMS
    source_n = (table["v(sn)"] - table["v(in_n)"]) / SOURCE_OHMS

    # the driver's output current is the test current less what the load's
    # resistor and capacitors draw
    out_p, out_n = table["v(out_p)"], table["v(out_n)"]
    omega = 2 * np.pi * table["frequency"].real
    test = drive["load"] * np.exp(1j * np.radians(spice.LOAD_PHASE_DEG))
    load_p = (out_p - out_n) / LOAD_OHMS + 1j * omega * LOAD_SIDE_FARADS * out_p
    load_n = (out_n - out_p) / LOAD_OHMS + 1j * omega * LOAD_SIDE_FARADS * out_n

    split_p, split_n = table["v(jp)"], table["v(jn)"]
    return {
        "vga_in": differential_waves(table["v(in_p)"], table["v(in_n)"], source_p, source_n),
        "vga_out": differential_waves(split_p, split_n, -table["i(vvga_p)"], -table["i(vvga_n)"]),
        "driver_in": differential_waves(split_p, split_n, table["i(vdrv_p)"], table["i(vdrv_n)"]),
        "driver_out": differential_waves(out_p, out_n, test - load_p, -test - load_n),
    }


def stage_sparams(forward, reverse, first, second):
    """S matrices of the two-port between ports first and second, from two drives."""
    drives = []
    for waves in (forward, reverse):
        (a1, b1), (a2, b2) = waves[first], waves[second]
        drives.append((a1, b1, a2, b2))
    incident = np.stack([np.stack([drives[0][0], drives[1][0]], -1), np.stack([drives[0][2], drives[1][2]], -1)], -2)
    if np.max(np.linalg.cond(incident)) > 1e8:
        raise MeasureError(f"the two drives hardly differ between {first} and {second}")
    return two_port(*drives)


def read_stages(folder, code):
    """VGA stage and driver two-ports of one code."""
    forward = read_table(folder / f"stages_code{code}_forward.txt", AC_COLUMNS)
    reverse = read_table(folder / f"stages_code{code}_reverse.txt", AC_COLUMNS)
    freq = forward["frequency"].real
    if len(freq) != SWEEP[2] or not np.array_equal(freq, reverse["frequency"].real):
        raise MeasureError(f"stages_code{code}: the drives were not swept over the {SWEEP[2]} points of the bench")
    forward, reverse = port_waves(forward, spice.FORWARD), port_waves(reverse, spice.REVERSE)
    vga = network(freq, stage_sparams(forward, reverse, "vga_in", "vga_out"), f"vga_code{code}")
    driver = network(freq, stage_sparams(forward, reverse, "driver_in", "driver_out"), f"driver_code{code}")
    return vga, driver


# ---------------------------------------------------------------- AM-AM and AM-PM
def ramp_curves(folder, code):
    """Input amplitude and normalised complex gain of each stage along the ramp."""
    table = read_table(folder / f"ramp_code{code}.txt", RAMP_COLUMNS)
    time = table["time"].real
    nodes = [(table[f"v({p})"] - table[f"v({n})"]).real for p, n in (("in_p", "in_n"), ("jp", "jn"), ("out_p", "out_n"))]
    period = 1 / CENTRE
    starts = np.arange(RAMP_FIRST, spice.RAMP_SECONDS - WINDOW_PERIODS * period * (1 + 1e-6), period)
    if len(starts) < 20 or time[-1] < spice.RAMP_SECONDS * (1 - 1e-6):
        raise MeasureError(f"ramp_code{code}: the run stops at {time[-1]:g} s")
    phasors = np.array([[tone_phasor(time, node, CENTRE, start, start + WINDOW_PERIODS * period) for node in nodes]
                        for start in starts])
    small = starts + WINDOW_PERIODS * period / 2 < SMALL_SIGNAL_END
    curves = {}
    for name, index in (("vga", 0), ("driver", 1)):
        gain = phasors[:, index + 1] / phasors[:, index]
        curves[name] = (np.abs(phasors[:, index]), gain / np.mean(gain[small]))
    return curves


# ---------------------------------------------------------------- reference and noise
def reference_s21(folder):
    """Transistor S21 at 28 GHz of every code, read as the sparam bench reads it."""
    gains = []
    for code in range(CODES):
        table = read_table(folder / f"reference_code{code}.txt", REFERENCE_COLUMNS)
        if len(table["frequency"]) != 1 or not np.isclose(table["frequency"][0].real, CENTRE):
            raise MeasureError(f"reference_code{code}: not a single point at {CENTRE:g} Hz")
        gains.append(code_sparams(table)[1][0])
    return np.array(gains)


def noise_figure_db(folder, kelvin):
    """Noise figure from the output noise and the gain of each 50 ohm source leg.

    The noise run's input-referred noise is taken to vsp, so their ratio is
    the gain from the p leg. The source legs are noisy at the run's
    temperature, so their share is scaled to the standard 290 K.
    """
    spectrum = read_table(folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    leg_n = read_table(folder / "noise_gain_n.txt", ["frequency", "v(out_p)", "v(out_n)"])
    output, referred = spectrum["onoise_spectrum"][0].real, spectrum["inoise_spectrum"][0].real
    if not (output > 0 and referred > 0):
        raise MeasureError(f"noise densities {output:g} and {referred:g} V/sqrt(Hz) are not both positive")
    transfer = (output / referred) ** 2 + abs(leg_n["v(out_p)"][0] - leg_n["v(out_n)"][0]) ** 2
    total = output ** 2
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHMS * transfer
    if not source < total:
        raise MeasureError(f"output noise {total:g} V2/Hz is not above the source's share {source:g} V2/Hz")
    standard = source * T0 / kelvin
    return float(10 * np.log10((total - source + standard) / standard))


# ---------------------------------------------------------------- model
def build_chains(folder, distortions):
    """One chain a code from the stage runs and the fitted distortions of each code."""
    chains = []
    for code in range(CODES):
        vga, driver = read_stages(folder, code)
        vga_distortion, driver_distortion = distortions[code]
        chains.append(Chain(Stage(vga, vga_distortion), Stage(driver, driver_distortion)))
    return chains


def fitted(curves):
    return fit_distortion(*curves["vga"]), fit_distortion(*curves["driver"])


def figures(folder, corner_name, kelvin, long_record=False):
    """Figures of a run folder that holds every simulation's output."""
    ramp = fitted(ramp_curves(folder, 0))
    # The CI run ramps the maximum-gain code alone, and every code takes its
    # fit: the input pair sets the VGA's compression, and the driver is the
    # same in every code. The long record ramps each code.
    distortions = [fitted(ramp_curves(folder, code)) if long_record and code else ramp for code in range(CODES)]
    chains = build_chains(folder, distortions)

    model = np.array([chain.s21(CENTRE) for chain in chains])
    transistors = reference_s21(folder)
    p1db = [output_p1db_dbm(chain, CENTRE) for chain in chains]
    frame = make_frame()
    evm = [model_evm_db(chain, frame, BACKOFF_DB, level, CENTRE) for chain, level in zip(chains, p1db)]

    for code, chain in enumerate(chains):
        chain.linear().write_touchstone(f"honvga_code{code}", dir=folder)
    write_parameters(folder, corner_name, chains, model, transistors, p1db, evm)
    if long_record:
        write_record(folder, corner_name, chains, p1db, frame)

    values = summarise(model, transistors, evm, p1db)
    if corner_name == "tt":
        values["nf_db"] = noise_figure_db(folder, kelvin)
    return values


def summarise(model, transistors, evm, p1db):
    """Figures from the codes' model and transistor S21, EVM and compression, highest gain first."""
    model, transistors = np.asarray(model), np.asarray(transistors)
    if model.shape != (CODES,) or transistors.shape != (CODES,) or len(evm) != CODES or len(p1db) != CODES:
        raise MeasureError(f"figures need {CODES} codes")
    steps = db20(model[:-1]) - db20(model[1:])
    return {
        "gain_error_db": np.max(np.abs(db20(model) - db20(transistors))),
        "evm_db": max(evm),
        "op1db_dbm": p1db[0],
        "model_step_min_db": steps.min(),
        "model_step_max_db": steps.max(),
    }


def write_parameters(folder, corner_name, chains, model, transistors, p1db, evm):
    """The parameter set of every code, beside its Touchstone file."""
    codes = []
    for code, chain in enumerate(chains):
        codes.append({
            "code": code,
            "touchstone": f"honvga_code{code}.s2p",
            "vga": vars(chain.vga.distortion),
            "driver": vars(chain.driver.distortion),
            "s21_db": float(db20(model[code])),
            "s21_deg": float(np.angle(model[code], deg=True)),
            "transistor_s21_db": float(db20(transistors[code])),
            "transistor_s21_deg": float(np.angle(transistors[code], deg=True)),
            "op1db_dbm": p1db[code],
            "evm_db": evm[code],
        })
    text = json.dumps({"corner": corner_name, "backoff_db": BACKOFF_DB, "codes": codes}, indent=1)
    (folder / "model_parameters.json").write_text(text + "\n")


def write_record(folder, corner_name, chains, p1db, frame):
    """AM-AM, AM-PM and EVM against back-off of every code, for the sweep's table."""
    rows = ["corner,code,stage,input_v,gain_db,phase_deg,fit_gain_db,fit_phase_deg"]
    for code in range(CODES):
        curves = ramp_curves(folder, code)
        for stage, distortion in (("vga", chains[code].vga.distortion), ("driver", chains[code].driver.distortion)):
            amplitude, gain = curves[stage]
            fit = distortion(amplitude)
            for values in zip(amplitude, db20(gain), np.angle(gain, deg=True), db20(fit), np.angle(fit, deg=True)):
                rows.append(f"{corner_name},{code},{stage}," + ",".join(f"{value:.6g}" for value in values))
    (folder / "model_amam.csv").write_text("\n".join(rows) + "\n")

    rows = ["corner,code,op1db_dbm," + ",".join(f"evm_{backoff:g}db" for backoff in RECORD_BACKOFFS_DB)]
    for code, chain in enumerate(chains):
        evm = [model_evm_db(chain, frame, backoff, p1db[code], CENTRE) for backoff in RECORD_BACKOFFS_DB]
        rows.append(f"{corner_name},{code},{p1db[code]:.4f}," + ",".join(f"{value:.3f}" for value in evm))
    (folder / "model_record.csv").write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------- simulations
def simulate(corner, long_record=False):
    corner.run("stages", spice.stages_deck(corner), spice.stages_outputs())
    for code in range(CODES if long_record else 1):
        corner.run(f"ramp_code{code}", spice.ramp_deck(corner, code), [f"ramp_code{code}.txt"])
    corner.run("reference", spice.reference_deck(corner), spice.reference_outputs())
    if corner.name == "tt":
        corner.run("noise", spice.noise_deck(corner), spice.NOISE_OUTPUTS)


def cpu_log(corner):
    own = resource.getrusage(resource.RUSAGE_SELF)
    lines = [f"{name:<12} {cpu:8.1f} s CPU {wall:8.1f} s wall" for name, cpu, wall in corner.log]
    lines.append(f"{'python':<12} {own.ru_utime + own.ru_stime:8.1f} s CPU")
    total = sum(cpu for _, cpu, _ in corner.log) + own.ru_utime + own.ru_stime
    lines.append(f"{'total':<12} {total:8.1f} s CPU")
    (corner.folder / "model_cpu.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)


def main():
    long_record = os.environ.get("MODEL_RECORD", "") == "long"
    try:
        corner = spice.Corner.from_environment()
        simulate(corner, long_record)
        values = figures(corner.folder, corner.name, corner.temperature + 273.15, long_record)
        cpu_log(corner)
        report(values)
    except MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
