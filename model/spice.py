# ----------------------------------------------------------------------------
# spice.py                   ngspice decks of the block simulations
# ----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.compression import trapezoidal_drive_hz
from measure.table import MeasureError

ROOT       = Path(__file__).resolve().parent.parent
CORE       = ROOT / "bench" / "core.inc"
SPLIT_CORE = ROOT / "model" / "split_core.inc"

CODES  = 5
CENTRE = 28e9

# A 200 MHz grid puts 27.8, 28.0 and 28.2 GHz on points. Across the channel
# its spline differed from a 100 MHz grid's by 5e-6 of the chain's S21 at tt,
# and each sweep cost about 0.5 s less.
SWEEP = (10e9, 50e9, 201)

# ---------------------------------------------------------------- held levels
# Every tone runs at one fixed step and is driven at the frequency that the
# trapezoidal rule maps onto 28 GHz, so its gain is the AC gain at 28 GHz.
STEP  = 2.5e-12
DRIVE = trapezoidal_drive_hz(CENTRE, STEP)
EDGE  = 50e-12

# ngspice reports these in its log and goes on with the control script, so a
# later wrdata would write the previous plot's vectors. A singular matrix
# inside gmin stepping is a warning that it recovers from. An interrupted run
# passes only where the deck's own stop condition ended it.
FAILURES    = re.compile(r"^\s*error|aborted|timestep too small", re.IGNORECASE | re.MULTILINE)
INTERRUPTED = re.compile(r"simulation interrupted", re.IGNORECASE)
STOPPED     = re.compile(r"condition met: stop", re.IGNORECASE)

# ---------------------------------------------------------------- drives
# The forward drive is the 100 ohm source alone, which is the terminated
# chain of the sparam bench and so the transistor reference. The reverse
# drive is a test current into the split node ahead of the driver and one
# into the load, in quadrature. It reaches the attenuator's output only
# through the VGA stage's reverse gain, which is small but exact in an AC run.
DRIVES         = ("forward", "reverse")
SOURCE_VOLTS   = 0.5
SPLIT_AMPS     = 5e-3
LOAD_AMPS      = 20e-3
LOAD_PHASE_DEG = 90


# ---------------------------------------------------------------- circuit
@dataclass(frozen=True)
class Split:
    """A node between two stages, with the probes on its two sides."""

    name: str
    p: str
    n: str
    before: str
    after: str

    def columns(self):
        return [f"v({self.p})", f"v({self.n})", f"i({self.before}_p)", f"i({self.before}_n)",
                f"i({self.after}_p)", f"i({self.after}_n)"]


ATTENUATOR_SPLIT = Split("att", "att_p", "att_n", "vatt", "vvin")
DRIVER_SPLIT = Split("j", "jp", "jn", "vvga", "vdrv")


@dataclass(frozen=True)
class State:
    code: int = 0
    fine: int = 0
    att: int = 0

    @property
    def name(self):
        return f"code{self.code}_fine{self.fine}_att{self.att}"


DEFAULT = State()


@dataclass(frozen=True)
class Circuit:
    """The gain controls that the analog core has, and the stages that follow from them."""

    fine: bool
    attenuator: bool

    @classmethod
    def from_core(cls, path=None):
        path = path or CORE
        controls = core_parameters(path)
        if "code" not in controls:
            raise MeasureError(f"{path.name}: no .param code")
        return cls("fine" in controls, "att" in controls)

    @property
    def stages(self):
        return ["attenuator", "vga", "driver"] if self.attenuator else ["vga", "driver"]

    @property
    def splits(self):
        return [ATTENUATOR_SPLIT, DRIVER_SPLIT] if self.attenuator else [DRIVER_SPLIT]

    @property
    def nodes(self):
        """Differential nodes at the stages' ports, input first."""
        return [("in_p", "in_n")] + [(split.p, split.n) for split in self.splits] + [("out_p", "out_n")]

    def states(self):
        return [State(code, fine, att) for att in self.options(self.attenuator) for fine in self.options(self.fine)
                for code in range(CODES)]

    @staticmethod
    def options(present):
        return (0, 1) if present else (0,)

    def ac_columns(self):
        columns = ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)"]
        for split in self.splits:
            columns += split.columns()
        return columns + ["v(out_p)", "v(out_n)"]

    def held_columns(self):
        return ["time", "v(sp)", "v(sn)"] + [f"v({side})" for pair in self.nodes for side in pair]

    @staticmethod
    def drives(state):
        """The fine step changes the input pair alone, so the fine state has
        the forward drive only and keeps the plain state's S12 and S22 of
        the VGA stage. Measured with both drives at tt, the two states' S22
        differed by 9e-5 and their S12 (-62 dB) by 0.24 %, and the reverse
        drives cost 2.1 s of CPU each."""
        return DRIVES[:1] if state.fine else DRIVES

    def ac_states(self):
        """States of the stage runs: the VGA stage and the driver are taken
        from every state with the attenuator out, the attenuator from code 0
        without the fine step in each of its own states."""
        return [state for state in self.states() if state.att == 0 or (state.code == 0 and state.fine == 0)]


def core_parameters(path):
    """Names of the parameters that a core netlist declares."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    names = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            names += [word.split("=")[0].strip().lower() for word in re.findall(r"\w+\s*=\s*[^\s=]+", line[6:])]
    return names


@dataclass
class Corner:
    """Files and settings of one corner, from signoff's environment."""

    folder: Path
    header: Path
    netlist: Path
    name: str
    temperature: float
    vdd: float
    log: list = field(default_factory=list)

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such folder")
        return cls(folder, header, netlist, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                   float(os.environ["SIGNOFF_VDD"]))

    def preamble(self, title, core):
        return (f"{title}\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n"
                f".include {core}\n")

    def run(self, name, deck, outputs, stops=False):
        """Write DECK as NAME.sp, run it in batch, and check its log and outputs.

        A deck that stops is allowed to end its transient on its own stop condition.
        """
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        (self.folder / f"{name}.sp").write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.log.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, time.monotonic() - started))

        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if done.returncode != 0:
            raise MeasureError(f"{name}.sp: ngspice exited with {done.returncode}")
        failure = FAILURES.search(text) or (INTERRUPTED.search(text) if not (stops and STOPPED.search(text)) else None)
        if failure:
            raise MeasureError(f"{name}.sp: ngspice reported '{failure.group(0).strip()}' (see {name}.log)")
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if missing:
            raise MeasureError(f"{name}.sp wrote no {missing[0]}")


# ---------------------------------------------------------------- code lines
def code_lines(code, vdd):
    """alter commands that set the steering lines of a code as core.inc does.

    Code c routes segments 0 to 4 - c. Altering the held sources in place
    spares the reset that alterparam needs, about 0.5 s of CPU a code at tt.
    """
    lines = []
    for segment in range(1, CODES):
        routed = code <= CODES - 1 - segment
        lines.append(f"alter ven{segment} dc={vdd if routed else 0:g}")
        lines.append(f"alter venb{segment} dc={0 if routed else vdd:g}")
    return "\n".join(lines)


def drive_lines(name):
    """alter commands of one drive."""
    source, split, load = (SOURCE_VOLTS, 0.0, 0.0) if name == "forward" else (0.0, SPLIT_AMPS, LOAD_AMPS)
    return "\n".join([f"alter vsp acmag={source:g}", f"alter vsn acmag={source:g}",
                      f"alter isplit_p acmag={split:g}", f"alter isplit_n acmag={split:g}",
                      f"alter iout_p acmag={load:g}", f"alter iout_n acmag={load:g}"])


def control_groups(states):
    """States grouped by their fine and attenuator settings, each group's codes
    reached by altering the steering lines after one reset."""
    groups = {}
    for state in states:
        groups.setdefault((state.fine, state.att), []).append(state)
    return list(groups.values())


def group_lines(circuit, group, opening=False):
    """alterparam and reset for the fine and attenuator settings of a group,
    where the circuit has them. The first group of a deck in the netlist's
    own setting needs none."""
    first = group[0]
    if opening and first.fine == 0 and first.att == 0:
        return ""
    lines = []
    if circuit.fine:
        lines.append(f"alterparam fine={first.fine}")
    if circuit.attenuator:
        lines.append(f"alterparam att={first.att}")
    return "\n".join(lines + ["reset"] if lines else [])


# ---------------------------------------------------------------- stage two-ports
def stages_deck(corner, circuit, states=None):
    """Both drives of every stage in place, in every state that the model takes a stage from, or in the given states."""
    start, stop, points = SWEEP
    columns = " ".join(circuit.ac_columns()[1:])
    sweep = f"ac lin {points} {start:g} {stop:g}"
    runs = []
    for index, group in enumerate(control_groups(states or circuit.ac_states())):
        runs.append(group_lines(circuit, group, opening=index == 0))
        for state in group:
            runs += [f"* {state.name}", code_lines(state.code, corner.vdd)]
            for drive in circuit.drives(state):
                runs += [drive_lines(drive), sweep, f"wrdata stages_{state.name}_{drive}.txt {columns}"]
    control = "\n".join(line for line in runs if line)

    saved = ["v(sp) v(sn) v(in_p) v(in_n) v(out_p) v(out_n)"]
    for split in circuit.splits:
        saved.append(f"v({split.p}) v({split.n}) {split.before}_p#branch {split.before}_n#branch "
                     f"{split.after}_p#branch {split.after}_n#branch")
    return corner.preamble("Honvga model: two-ports of the stages in place", SPLIT_CORE) + f"""
* The collector dummies of an idle segment sit at zero bias and need a
* conductance floor at -40 C, as in the sparam bench. With the replica
* loop's fast reference the operating point of the attenuated state at
* ss_hot failed every stepping method under KLU, and converged with the
* default solver, so KLU is not set here. At ff_hot the operating point of
* code 2 with the fine step failed every stepping method with the probes in
* place, where the core alone converged; a 1 Tohm shunt at every node lets
* gmin stepping finish and moved the AC node voltages by 1e-6. The direct
* Newton attempt fails for most of these operating points before gmin
* stepping finishes them, so noopiter skips it.
.options gmin=1e-10 rshunt=1e12 noopiter

* 100 ohm differential source
vsp sp 0 dc 0 ac 0.5 0
vsn sn 0 dc 0 ac 0.5 180
rsp sp in_p 50
rsn sn in_n 50

* test currents into the split node ahead of the driver and into the load
isplit_p 0 {DRIVER_SPLIT.p} dc 0 ac 0 0
isplit_n 0 {DRIVER_SPLIT.n} dc 0 ac 0 180
iout_p   0 out_p dc 0 ac 0 {LOAD_PHASE_DEG}
iout_n   0 out_n dc 0 ac 0 {LOAD_PHASE_DEG + 180}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
{control}
.endc
.end
"""


def stages_outputs(circuit, states=None):
    return [f"stages_{state.name}_{drive}.txt" for state in states or circuit.ac_states()
            for drive in circuit.drives(state)]


# ---------------------------------------------------------------- held levels
@dataclass(frozen=True)
class Levels:
    """Available source powers, each held for its own time after a short edge
    and read over the given number of drive periods at its end."""

    dbm: tuple
    holds: tuple
    periods: int = 4

    def __post_init__(self):
        if len(self.dbm) != len(self.holds) or len(self.dbm) < 2:
            raise MeasureError("held levels need at least two levels, each with its hold")
        if np.any(np.diff(self.dbm) <= 0) or min(self.holds) <= EDGE:
            raise MeasureError("held levels must rise, each held longer than its edge")

    def shifted(self, db):
        return Levels(tuple(level + db for level in self.dbm), self.holds, self.periods)

    @property
    def ends(self):
        return np.cumsum(self.holds)

    @property
    def seconds(self):
        return float(self.ends[-1])

    def amplitude_points(self):
        """PWL corners of the source EMF's amplitude a side (V peak)."""
        points = []
        start = 0.0
        for level, hold in zip(self.dbm, self.holds):
            volts = emf_volts(level) / 2
            points += [(start + (EDGE if start else 0.0), volts), (start + hold, volts)]
            start += hold
        return points


def emf_volts(available_dbm):
    """Differential EMF (V peak) of a 100 ohm source of the given available power."""
    return float(np.sqrt(8 * 100 * 1e-3 * 10 ** (available_dbm / 10)))


def held_deck(corner, circuit, state, levels):
    """28 GHz tone held at each level in turn, through the whole core at one state."""
    columns = " ".join(circuit.held_columns()[1:])
    corners = " ".join(f"{moment:.6e} {volts:.6e}" for moment, volts in levels.amplitude_points())
    return corner.preamble(f"Honvga model: held 28 GHz levels at {state.name}", SPLIT_CORE) + f"""
* The step is held at exactly {STEP * 1e12:g} ps (trtol=1000 lets no truncation
* error shorten it), and the tone is driven at the frequency that the
* trapezoidal rule maps onto 28 GHz. The operating point takes the stage
* runs' conductance floor and shunt, with KLU, which converged here at every
* corner.
.options gmin=1e-10 klu rshunt=1e12 method=trap trtol=1000

* source EMF, 100 ohm differential, amplitude a side from vamp
vamp amp 0 pwl({corners})
bsp sp 0 v = v(amp)*sin(2*pi*{DRIVE:.9e}*time)
bsn sn 0 v = -v(amp)*sin(2*pi*{DRIVE:.9e}*time)
rsp sp in_p 50
rsn sn in_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{group_lines(circuit, [state], opening=True)}
{code_lines(state.code, corner.vdd)}
save {columns}
tran {STEP:g} {levels.seconds:.6e} 0 {STEP:g}
wrdata held_{state.name}.txt {columns}
.endc
.end
"""


# ---------------------------------------------------------------- compression probe
# The probe's transient stops once the output's mean square falls this far
# below the linear chain's. Both are smoothed by two 30 ps RC sections, which
# leave 1% of the ripple at twice the tone.
PROBE_STOP_DB   = 2.5
PROBE_SMOOTHING = 30e-12


@dataclass(frozen=True)
class Ramp:
    """Available source power held at start_dbm for lead seconds, then rising
    at rate dB/s up to stop_dbm."""

    start_dbm: float
    stop_dbm: float
    rate: float
    lead: float

    def __post_init__(self):
        if not (self.stop_dbm > self.start_dbm and self.rate > 0 and self.lead > 0):
            raise MeasureError("a probe ramp must rise at a positive rate after a lead")

    @property
    def span(self):
        return (self.stop_dbm - self.start_dbm) / self.rate

    @property
    def seconds(self):
        return self.lead + self.span

    @property
    def growth(self):
        """Rate of the EMF's logarithm (1/s)."""
        return np.log(10) / 20 * self.rate

    def emf_volts(self, time):
        """Differential EMF amplitude (V peak) at the given times."""
        rise = np.clip(np.asarray(time, float) - self.lead, 0, self.span)
        return emf_volts(self.start_dbm) * np.exp(self.growth * rise)

    def expression(self, delay=0.0):
        """B-source expression of the EMF's amplitude a side, delayed by the given time."""
        return (f"{emf_volts(self.start_dbm) / 2:.9e}*exp({self.growth:.9e}"
                f"*min(max(time-{self.lead + delay:.9e},0),{self.span:.9e}))")


def probe_deck(corner, circuit, state, ramp, gain, delay):
    """28 GHz tone rising through the whole core at one state, stopped once it compresses.

    gain is the chain's differential output per differential EMF at 28 GHz
    and delay its group delay, which set the linear mean square that the
    stop condition compares the output's with.
    """
    scale = 2 * gain ** 2 * 10 ** (-PROBE_STOP_DB / 10)
    farads = PROBE_SMOOTHING / 1e3
    return corner.preamble(f"Honvga model: compression probe at {state.name}", SPLIT_CORE) + f"""
* The step and the drive are those of the held levels, so the chain's AC
* response describes the linear part of the run exactly.
.options gmin=1e-10 klu rshunt=1e12 method=trap trtol=1000

* source EMF, 100 ohm differential, amplitude a side from amp
bamp amp 0 v = {ramp.expression()}
bsp sp 0 v = v(amp)*sin(2*pi*{DRIVE:.9e}*time)
bsn sn 0 v = -v(amp)*sin(2*pi*{DRIVE:.9e}*time)
rsp sp in_p 50
rsn sn in_n 50

* stop condition, output against the delayed linear chain
bout  probe_out  0 v = (v(out_p)-v(out_n))^2
rout1 probe_out  probe_out1 1k
cout1 probe_out1 0 {farads:g}
rout2 probe_out1 probe_out2 1k
cout2 probe_out2 0 {farads:g}
blin  probe_lin  0 v = {scale:.9e}*({ramp.expression(delay)})^2
rlin1 probe_lin  probe_lin1 1k
clin1 probe_lin1 0 {farads:g}
rlin2 probe_lin1 probe_lin2 1k
clin2 probe_lin2 0 {farads:g}
bstop probe_stop 0 v = time < {ramp.lead:.9e} ? 1 : v(probe_out2)-v(probe_lin2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{group_lines(circuit, [state], opening=True)}
{code_lines(state.code, corner.vdd)}
save v(sp) v(sn) v(out_p) v(out_n) v(probe_stop)
stop when v(probe_stop) < 0
tran {STEP:g} {ramp.seconds:.6e} 0 {STEP:g}
wrdata probe_{state.name}.txt v(sp) v(sn) v(out_p) v(out_n)
.endc
.end
"""


# ---------------------------------------------------------------- noise
def noise_states(circuit):
    """The default state and, where the circuit has them, the fine and the
    attenuated state at code 0, each with the name of its noise figure."""
    states = [(DEFAULT, "nf_db")]
    if circuit.fine:
        states.append((State(fine=1), "nf_fine_db"))
    if circuit.attenuator:
        states.append((State(att=1), "nf_att_db"))
    return states


def noise_deck(corner, circuit):
    """Output noise of the whole core at 28 GHz and its gain from the source, in each noise state.

    vsn follows vsp inverted, so vsp is the differential source's half EMF
    and the ratio of output to input noise is the gain from it. KLU is left
    out because it breaks .noise. The load resistor is noiseless, since the
    power amplifier's own noise is no part of the driver's figure.
    """
    runs = []
    for index, (state, _) in enumerate(noise_states(circuit)):
        runs += [group_lines(circuit, [state], opening=index == 0),
                 f"noise v(out_p,out_n) vsp lin 1 {CENTRE:g} {CENTRE:g}",
                 f"wrdata noise_{state.name}.txt onoise_spectrum inoise_spectrum"]
    control = "\n".join(line for line in runs if line)
    return corner.preamble("Honvga model: noise of the analog core at 28 GHz", CORE) + f"""
.options gmin=1e-10 noopiter

vsp sp 0 dc 0 ac 1
esn sn 0 sp 0 -1
rsp sp in_p 50
rsn sn in_n 50

rload out_p out_n 100 noisy=0
cloadp out_p 0 30f
cloadn out_n 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def noise_outputs(circuit):
    return [f"noise_{state.name}.txt" for state, _ in noise_states(circuit)]
