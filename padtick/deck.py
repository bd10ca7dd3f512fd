"""The whole-oscillator fixture of the osc bench, written out for one trim code, temperature and supply."""

import os
import re
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

from padtick import measure, spice

TARGET_HZ = 32768.0
BASE_UNITS = 28
TOP = spice.ROOT / "cells/padtick.spice"

# As in the osc bench: from the live operating point, one cycle skipped and three measured
SKIP = 1
CYCLES = 3
RECORD_CYCLES = 5.5

# The print step also bounds the time step. 100 ns holds the frequency within 0.06% of 50 ns,
# but the kit's MOS models stop now and then on a time step too small at the supply node, and
# such a run is taken again with the finer ceilings.
STEPS = (100e-9, 50e-9, 25e-9)


def nominal_frequency(code):
    """Frequency expected at typical before any run: 33.75 kHz at code 16, linear in B + code."""
    return 33750.0 * (BASE_UNITS + code) / (BASE_UNITS + 16)


def stop_time(expected_hz):
    return RECORD_CYCLES / expected_hz


def with_conditions(header, temp=None, vdd=None):
    """The header with its .temp line and vdd parameter replaced, the model lines and seed kept."""
    lines = header.splitlines()
    if temp is not None:
        lines = [line for line in lines if not re.match(r"\s*\.temp\b", line, re.I)]
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        pattern = re.compile(r"(\bvdd\s*=\s*)[^\s,]+", re.I)
        found = False
        for i, line in enumerate(lines):
            if re.match(r"\s*\.param\b", line, re.I) and pattern.search(line):
                lines[i] = pattern.sub(lambda match: f"{match[1]}{vdd:g}", line)
                found = True
        if not found:
            lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


def top_cell(path=TOP):
    """The top subcircuit's own text, without the includes of its leaf cells."""
    text = Path(path).read_text()
    return "".join(line for line in text.splitlines(keepends=True)
                   if not re.match(r"\s*\.(include|inc|lib)\b", line, re.I))


def leaf_netlist(path, leaves=("ptk_core", "ptk_osc")):
    """The leaf cells with their includes written out in one file, as signoff hands them over.

    The text is copied rather than included, so that every run of a search sees the same cells
    while the files under cells/ are being edited.
    """
    done = set()

    def expand(source):
        source = source.resolve()
        if source in done:
            return ""
        done.add(source)
        lines = []
        for line in source.read_text().splitlines(keepends=True):
            match = re.match(r"\s*\.(?:include|inc)\s+[\"']?([^\s\"']+)", line, re.I)
            lines.append(expand(source.parent / match[1]) if match else line)
        return "".join(lines)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(expand(spice.ROOT / f"cells/{leaf}.spice") for leaf in leaves))
    return path


EXTRACTED_BIAS = re.compile(r"\bxbias_\w+", re.I)


def core_names(text, netlist):
    """The deck with ptk_core's inner bias nets named as the netlist has them. The extracted core
    is flat, and signoff keeps each net's schematic path with underscores (xbias_x for xbias.x),
    while a dotted name that is not there stops ngspice on the .nodeset line. A netlist that is
    not there is left for ngspice's .include to refuse."""
    if netlist is None or not Path(netlist).is_file() or not EXTRACTED_BIAS.search(Path(netlist).read_text()):
        return text
    return re.sub(r"(xcore\.)xbias\.(\w+)", r"\1xbias_\2", text)


# bias near its live level with the kick off and RDY high, ring at alternate rails with one edge
LIVE_START = """.nodeset v(xdut.xcore.pb)={vdd - 0.3} v(xdut.iosc)=0.2 v(xdut.xosc.vbp)={vdd - 0.45}
+ v(xdut.xcore.xbias.x)={vdd} v(xdut.xcore.xbias.d)={vdd}
.ic v(xdut.xosc.osc)=0 v(xdut.xosc.n1)={vdd} v(xdut.xosc.n2)=0 v(xdut.xosc.n3)={vdd}
+ v(xdut.xosc.n4)=0 v(xdut.xosc.n5)={vdd} v(xdut.xosc.n6)=0
"""


def oscillator(header, netlist, code, stop, top=None, step=STEPS[0]):
    """A whole deck for one run. With no netlist the top file is included with its leaves."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    if netlist is None:
        cells = f".include {TOP}\n"
    else:
        cells = f".include {netlist}\n\n{top if top is not None else top_cell()}"

    trims = []
    for bit in range(4, -1, -1):
        level = "vdd" if code >> bit & 1 else "0"
        trims.append(f"rtrim{bit} {level} trim{bit} 1k")

    return core_names(f"""* padtick whole oscillator at trim code {code}

.include {header}
{cells}
* supply with its source impedance
vsup vsrc 0 dc {{vdd}}
rsup vsrc vdd 10

* trim code {code} from the hub, through its drivers' resistance
{chr(10).join(trims)}

* enabled by the hub through its driver's resistance
ren vdd en 1k

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick

* counter input
cload out 0 30f

* bias near its live level with the kick off and RDY high, ring started from alternate rails with
* one edge, as in the osc bench
{LIVE_START}
.option {spice.options()}

.control
set num_threads=1
save v(out) v(vdd) i(vsup)
tran {step:.3g} {stop:.4g}
write osc.raw v(out) v(vdd) i(vsup)
.endc

.end
""", netlist)


def run_measured(write_deck, folder, name, expected_hz, label):
    """Figures of a transient whose deck is write_deck(stop, step).

    When the record holds too few cycles it is run once more, long enough for the period that
    the first record showed. A run that stops on a time step too small is run again with a finer
    step ceiling.
    """
    for attempt in range(2):
        for step in STEPS:
            try:
                spice.run(write_deck(stop_time(expected_hz), step), folder, name)
                break
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error) or step == STEPS[-1]:
                    raise
                print(f"{label}: time step too small, again at {step / 2 * 1e9:.0f} ns",
                      file=sys.stderr)
        try:
            return measure.measure_file(Path(folder) / f"{name}.raw", skip=SKIP, cycles=CYCLES)
        except measure.EdgeCountError as error:
            if attempt:
                raise
            rising = error.rising
            if len(rising) > 2:
                expected_hz = 0.9 * (len(rising) - 1) / (rising[-1] - rising[0])
            else:
                expected_hz /= 2


class BenchError(RuntimeError):
    pass


@dataclass
class Bench:
    """A command bench's surroundings: header, netlist and run folder that signoff hands over."""

    header: str
    netlist: Path
    folder: Path
    temp: float
    vdd: float
    top: str = field(default_factory=top_cell)
    headers: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_TEMP", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        return cls(header=Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                   folder=Path(os.environ["SIGNOFF_DIR"]).resolve(),
                   temp=float(os.environ["SIGNOFF_TEMP"]),
                   vdd=float(os.environ["SIGNOFF_VDD"]))

    def header_file(self, temp, vdd):
        # written once, because two runs at the same conditions may start together
        with self.lock:
            if (temp, vdd) not in self.headers:
                path = self.folder / f"header_{temp:g}C_{vdd:g}V.spice"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(with_conditions(self.header, temp, vdd))
                self.headers[temp, vdd] = path
            return self.headers[temp, vdd]

    def simulate(self, code, temp, vdd, expected_hz):
        """Figures of one run at a code, temperature and supply."""
        folder = self.folder / f"code{code}_{temp:g}C_{vdd:g}V"
        header = self.header_file(temp, vdd)
        figures = run_measured(
            lambda stop, step: oscillator(header, self.netlist, code, stop, self.top, step),
            folder, "osc", expected_hz, f"code {code} at {temp:g} C, {vdd:g} V")
        print(f"code {code} at {temp:g} C, {vdd:g} V: {figures['freq_hz']:.1f} Hz", file=sys.stderr)
        return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")


def command(body):
    """A command bench's main: body(bench) gives the figures. Exit 2 without signoff's
    surroundings, 1 when a run or a measure fails."""
    try:
        bench = Bench.from_environment()
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        figures = body(bench)
    except (spice.SimulationError, measure.RawFileError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
