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

from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "bench" / "core.inc"
SPLIT_CORE = ROOT / "model" / "split_core.inc"

CODES = 5
CENTRE = 28e9

# A 100 MHz grid puts 27.9, 28.0 and 28.1 GHz on points. Across the channel
# its spline differed from a 50 MHz grid's by 1.1e-8 of the node gains at
# ff_cold, and a 50 MHz grid cost 8 s more a corner.
SWEEP = (10e9, 50e9, 401)

# ---------------------------------------------------------------- ramp
# The available source power rises exponentially from RAMP_START_DBM to
# RAMP_STOP_DBM over RAMP_SECONDS, so every dB gets the same number of periods.
RAMP_START_DBM = -32.0
RAMP_STOP_DBM = 4.0
RAMP_SECONDS = 2.2e-9
RAMP_STEP = 2.5e-12

# ngspice reports these in its log and goes on with the control script, so a
# later wrdata would write the previous plot's vectors. A singular matrix
# inside gmin stepping is a warning that it recovers from.
FAILURES = re.compile(r"^\s*error|aborted|timestep too small|simulation interrupted", re.IGNORECASE | re.MULTILINE)

# ---------------------------------------------------------------- signal columns
AC_COLUMNS = ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(jp)", "v(jn)",
              "i(vvga_p)", "i(vvga_n)", "i(vdrv_p)", "i(vdrv_n)", "v(out_p)", "v(out_n)"]
RAMP_COLUMNS = ["time", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(jp)", "v(jn)", "v(out_p)", "v(out_n)"]

# ---------------------------------------------------------------- drives
# source EMF a side (V), test currents into the split and the load (A); the
# load current leads the source by 90 degrees
FORWARD = {"source": 0.5, "split": 0.0, "load": 20e-3}
REVERSE = {"source": 0.0, "split": 5e-3, "load": 0.0}
LOAD_PHASE_DEG = 90
REFERENCE_COLUMNS = ["frequency", "v(sp)", "v(sn)", "v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)"]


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

    def run(self, name, deck, outputs):
        """Write DECK as NAME.sp, run it in batch, and check its log and outputs."""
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
        failure = FAILURES.search(text)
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


def drive(source, split, load):
    """alter commands of one drive."""
    return "\n".join([f"alter vsp acmag={source:g}", f"alter vsn acmag={source:g}",
                      f"alter isplit_p acmag={split:g}", f"alter isplit_n acmag={split:g}",
                      f"alter iout_p acmag={load:g}", f"alter iout_n acmag={load:g}"])


# ---------------------------------------------------------------- stage two-ports
def stages_deck(corner):
    """Two drives of both stages for every code.

    The first drive is the 100 ohm source together with a test current into
    the load, in quadrature, and the second a test current into the split
    node alone. Neither is the terminated chain of the reference, so the
    reference checks the cascade of the two-ports and not a copy of one run.
    """
    start, stop, points = SWEEP
    columns = " ".join(AC_COLUMNS[1:])
    sweep = f"ac lin {points} {start:g} {stop:g}"
    runs = []
    for code in range(CODES):
        runs += [f"* code {code}", code_lines(code, corner.vdd),
                 drive(**FORWARD), sweep, f"wrdata stages_code{code}_forward.txt {columns}",
                 drive(**REVERSE), sweep, f"wrdata stages_code{code}_reverse.txt {columns}"]
    control = "\n".join(runs)
    return corner.preamble("Honvga model: two-ports of the VGA stage and the driver", SPLIT_CORE) + f"""
* The collector dummies of an idle segment sit at zero bias and need a
* conductance floor at -40 C, as in the sparam bench. KLU and noopiter take
* the operating point's time to less than half.
.options gmin=1e-10 klu noopiter

* 100 ohm differential source
vsp sp 0 dc 0 ac 0.5 0
vsn sn 0 dc 0 ac 0.5 180
rsp sp in_p 50
rsn sn in_n 50

* test currents into the split node and the load
isplit_p 0 jp dc 0 ac 0 0
isplit_n 0 jn dc 0 ac 0 180
iout_p   0 out_p dc 0 ac 0 {LOAD_PHASE_DEG}
iout_n   0 out_n dc 0 ac 0 {LOAD_PHASE_DEG + 180}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(in_p) v(in_n) v(jp) v(jn) v(out_p) v(out_n) vvga_p#branch vvga_n#branch vdrv_p#branch vdrv_n#branch
{control}
.endc
.end
"""


def stages_outputs():
    return [f"stages_code{code}_{drive}.txt" for code in range(CODES) for drive in ("forward", "reverse")]


# ---------------------------------------------------------------- amplitude ramp
def ramp_deck(corner, code=0):
    """28 GHz tone rising through both stages at one code."""
    start_volts = (8 * 100 * 1e-3 * 10 ** (RAMP_START_DBM / 10)) ** 0.5
    rate = (RAMP_STOP_DBM - RAMP_START_DBM) / 20 * 2.302585093 / RAMP_SECONDS
    columns = " ".join(RAMP_COLUMNS[1:])
    return corner.preamble(f"Honvga model: 28 GHz amplitude ramp at code {code}", SPLIT_CORE) + f"""
* Trapezoidal rule as in the compression bench. trtol=100 holds the step at
* 2.5 ps through the whole ramp: with the default trtol the step shrank as
* the tone grew, and the VGA's insertion phase moved by about 7 degrees with
* the step alone (tt) and would have read as AM-PM.
.options gmin=1e-10 klu noopiter method=trap trtol=100

* source EMF of the ramp, 100 ohm differential
bsp sp 0 v = {start_volts / 2:.6e}*exp({rate:.6e}*time)*sin(2*pi*{CENTRE:g}*time)
bsn sn 0 v = {-start_volts / 2:.6e}*exp({rate:.6e}*time)*sin(2*pi*{CENTRE:g}*time)
rsp sp in_p 50
rsn sn in_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{code_lines(code, corner.vdd)}
save {columns}
tran 1p {RAMP_SECONDS:g} 0 {RAMP_STEP:g}
wrdata ramp_code{code}.txt {columns}
.endc
.end
"""


# ---------------------------------------------------------------- transistor reference
def reference_deck(corner):
    """The whole core at 28 GHz for every code, with the sparam bench's terminations."""
    columns = " ".join(REFERENCE_COLUMNS[1:])
    control = "\n".join(f"{code_lines(code, corner.vdd)}\nac lin 1 {CENTRE:g} {CENTRE:g}\n"
                         f"wrdata reference_code{code}.txt {columns}" for code in range(CODES))
    return corner.preamble("Honvga model: transistor reference at 28 GHz", CORE) + f"""
.options gmin=1e-10 klu noopiter

* 100 ohm differential source ahead of the input MIMs
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp in_p 50
rsn sn in_n 50

* power amplifier input as the load
rload out_p out_n 100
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


def reference_outputs():
    return [f"reference_code{code}.txt" for code in range(CODES)]


# ---------------------------------------------------------------- noise
def noise_deck(corner):
    """Output noise of the whole core at 28 GHz, and the gain from each source leg.

    vsp is the only AC source in the noise run, so its gain is the ratio of
    output to input noise, and one AC run gives the gain from vsn. KLU is left out because it breaks .noise. The load resistor is noiseless,
    since the power amplifier's own noise is no part of the driver's figure.
    """
    return corner.preamble("Honvga model: noise of the analog core at 28 GHz", CORE) + f"""
.options gmin=1e-10 noopiter

vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac 0
rsp sp in_p 50
rsn sn in_n 50

rload out_p out_n 100 noisy=0
cloadp out_p 0 30f
cloadn out_n 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p,out_n) vsp lin 1 {CENTRE:g} {CENTRE:g}
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum
alter vsp acmag=0
alter vsn acmag=1
ac lin 1 {CENTRE:g} {CENTRE:g}
wrdata noise_gain_n.txt v(out_p) v(out_n)
.endc
.end
"""


NOISE_OUTPUTS = ["noise_spectrum.txt", "noise_gain_n.txt"]
