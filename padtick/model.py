"""Frequency of Padtick from its block simulations: f(code, T, V) = F_ring(I_osc(code, T, V), T, V)."""

import math
import re
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from padtick import deck, spice

TARGET_HZ = 32768.0
CODES = range(32)
MID_CODE = 16


class ModelError(ValueError):
    pass


# equations

def check_frequencies(frequencies):
    """Frequency by code as a list of 32 finite positive numbers."""
    if isinstance(frequencies, Mapping):
        if sorted(frequencies) != list(CODES):
            raise ModelError(f"codes {sorted(frequencies)} are not exactly 0 to 31")
        frequencies = [frequencies[code] for code in CODES]
    values = np.asarray(frequencies, dtype=float)
    if values.shape != (len(CODES),):
        raise ModelError(f"{values.size} frequencies, one a code (32) needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelError("frequencies must be finite and positive")
    return values


def error_pct(frequency, target_hz=TARGET_HZ):
    """Signed error of a frequency against the target, in percent."""
    return (frequency / target_hz - 1) * 100


def best_code(frequencies, target_hz=32768.0):
    """The code whose |f / target - 1| is least, the lower code on a tie."""
    values = check_frequencies(frequencies)
    errors = np.abs(values / target_hz - 1)
    return int(np.argmin(errors))


def steps_pct(frequencies):
    """Step from each code to the next, in percent of the lower code's frequency."""
    values = check_frequencies(frequencies)
    return (values[1:] / values[:-1] - 1) * 100


def step_max_pct(frequencies):
    """Largest step between adjacent codes, by size. A step down counts by its size, because a
    code that lowers the frequency is as much a trim fault as one that jumps it."""
    return float(np.max(np.abs(steps_pct(frequencies))))


def ring_frequency(current, currents, frequencies):
    """F_ring at a starving current: a parabola in log I through the three bench runs, of log f."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != (3,) or frequencies.shape != (3,):
        raise ModelError("F_ring needs exactly three bench currents with their frequencies")
    if np.any(currents <= 0) or np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise ModelError("bench currents and frequencies must be finite and positive")
    if len(set(currents)) != 3:
        raise ModelError("the three bench currents must differ")
    coefficients = np.polyfit(np.log(currents), np.log(frequencies), 2)
    return np.exp(np.polyval(coefficients, np.log(current)))


def ring_slope(current, currents, frequencies):
    """d ln F_ring / d ln I at a current."""
    coefficients = np.polyfit(np.log(currents), np.log(frequencies), 2)
    return float(np.polyval(np.polyder(coefficients), np.log(current)))


def oscillator_frequencies(iosc, currents, frequencies):
    """f at every code from I_osc by code and the ring's three runs."""
    iosc = np.asarray(iosc, dtype=float)
    if iosc.shape != (len(CODES),) or not np.all(np.isfinite(iosc)) or np.any(iosc <= 0):
        raise ModelError("I_osc needs 32 finite positive currents, one a code")
    return ring_frequency(iosc, currents, frequencies)


def sigma_pct(sigma_iosc_pct, sigma_ring_pct, slope):
    """Untrimmed frequency sigma: the core's I_osc through the ring's slope, and the ring's own
    sigma at a fixed current, in quadrature."""
    return math.hypot(slope * sigma_iosc_pct, sigma_ring_pct)


def jitter_estimate_pct(noise_a2_per_hz, current, frequency):
    """Period jitter estimate, rms over the period.

    The starving current charges the timing capacitors for the whole period, so white current
    noise of density S adds sigma_T / T = sqrt(S / (2 I^2 T)). The density is read from .noise
    at the oscillation frequency, which leaves out flicker below it.
    """
    period = 1 / frequency
    return 100 * math.sqrt(noise_a2_per_hz / (2 * current ** 2 * period))


# block decks

def load_diode(node="iosc", prefix="xload"):
    """The ring's NMOS reference diode, 3 by 3 units of 2/10, as the load on IOSC."""
    lines = []
    for column in range(3):
        nodes = [node, f"{prefix}{column}a", f"{prefix}{column}b", "0"]
        for row in range(3):
            lines.append(f"{prefix}{column}{row} {nodes[row]} {node} {nodes[row + 1]} 0 "
                         f"sg13_lv_nmos w=2u l=10u")
    return "\n".join(lines)


def trim_levels(code, vdd):
    return {bit: (vdd if code >> bit & 1 else 0.0) for bit in range(5)}


def core_deck(header, netlist, vdd):
    """ptk_core at each of the 32 codes into the ring's diode, one operating point a code."""
    sources = "\n".join(f"vt{bit} t{bit} 0 dc 0\nrtrim{bit} t{bit} trim{bit} 1k" for bit in range(5))
    steps = []
    for code in CODES:
        steps += [f"alter vt{bit} dc={level:g}" for bit, level in trim_levels(code, vdd).items()]
        steps += ["op", "let current = vsense#branch", f"echo iosc_{code} = $&current"]
    return deck.core_names(f"""* ptk_core at every trim code into the ring's reference diode

.include {header}
.include {netlist}

vsup vdd 0 dc {{vdd}}
{sources}
ren vdd en 1k
xcore vdd 0 en trim4 trim3 trim2 trim1 trim0 iosc rdy ptk_core
crdy rdy 0 10f

* PB near its live level with the kick off, so that each operating point lands in the live state
.nodeset v(xcore.pb)={{vdd - 0.3}} v(xcore.xbias.x)={{vdd}} v(xcore.xbias.d)={{vdd}}

vsense iosc diode 0
{load_diode("diode")}

.option {spice.options()}

.control
{chr(10).join(steps)}
.endc

.end
""", netlist)


def ring_deck(header, netlist, current, stop, step):
    """ptk_osc fed a fixed starving current, 30 fF on OUT, started as the osc bench does."""
    return f"""* ptk_osc at IOSC = {current * 1e9:.3f} nA

.include {header}
.include {netlist}

vsup vsrc 0 dc {{vdd}}
rsup vsrc vdd 10

* bench stimulus for the core's current
iosc vdd iosc {current:.6g}

* RDY from the rail, as the core drives it once the bias is live
rrdy vdd rdy 1k

xdut vdd 0 iosc rdy out ptk_osc
cload out 0 30f

.nodeset v(iosc)=0.2 v(xdut.vbp)={{vdd - 0.45}}
.ic v(xdut.osc)=0 v(xdut.n1)={{vdd}} v(xdut.n2)=0 v(xdut.n3)={{vdd}}
+ v(xdut.n4)=0 v(xdut.n5)={{vdd}} v(xdut.n6)=0

.option {spice.options()}

.control
save v(out) v(vdd) i(vsup)
tran {step:.3g} {stop:.4g}
write ring.raw v(out) v(vdd) i(vsup)
.endc

.end
"""


def noise_deck(header, netlist, vdd, code=MID_CODE):
    """Noise of one stage's starving NMOS with its gate on the ring's diode, fed by the core.

    The drain is held at mid supply and its current is read as a voltage through a 1 Ohm
    transresistance, so the output density is the stage current's noise in A per root Hz.
    """
    sources = "\n".join(f"vt{bit} trim{bit} 0 dc {level:g}" + (" ac 1" if bit == 4 else "")
                        for bit, level in trim_levels(code, vdd).items())
    return deck.core_names(f"""* starving current noise of a ring stage, core at code {code}

.include {header}
.include {netlist}

vsup vdd 0 dc {{vdd}}
{sources}
ren vdd en 1k
xcore vdd 0 en trim4 trim3 trim2 trim1 trim0 iosc rdy ptk_core
crdy rdy 0 10f
{load_diode("iosc")}

* The noise analysis solves its own operating point, which found no solution from PB alone.
.nodeset v(xcore.pb)={{vdd - 0.3}} v(iosc)=0.25 v(xcore.xbias.x)={{vdd}} v(xcore.xbias.d)={{vdd}}

* one starving unit, drain held at mid supply
xstarve drain iosc 0 0 sg13_lv_nmos w=2u l=10u
vdrain half drain 0
vhalf half 0 dc {{vdd / 2}}
hsense sense 0 vdrain 1

.option {spice.options()}

.control
op
let current = vdrain#branch
echo starve_a = $&current
noise v(sense) vt4 dec 20 100 1meg
setplot noise1
let density = onoise_spectrum
wrdata noise.txt density
.endc

.end
""", netlist)


# running the decks

def core_currents(header, netlist, vdd, folder):
    """I_osc at every code, in A."""
    found = spice.values(spice.run(core_deck(header, netlist, vdd), folder, "core"))
    missing = [code for code in CODES if f"iosc_{code}" not in found]
    if missing:
        raise spice.SimulationError(f"core: no operating point at codes {missing}")
    currents = np.array([found[f"iosc_{code}"] for code in CODES])
    if np.any(currents <= 1e-9):
        raise spice.SimulationError(f"core: a dead bias, I_osc {currents.min() * 1e9:.3g} nA at some code")
    return currents


def ring_point(header, netlist, current, folder, expected_hz):
    """Frequency of ring and buffer at one current, with the retries of the osc runs."""
    return deck.run_measured(lambda stop, step: ring_deck(header, netlist, current, stop, step),
                             folder, "ring", expected_hz, f"ring at {current * 1e9:.2f} nA")


def stage_noise(header, netlist, vdd, frequency, folder):
    """Starving current and its noise density in A^2/Hz at a frequency."""
    log = spice.run(noise_deck(header, netlist, vdd), folder, "noise")
    found = spice.values(log)
    if "starve_a" not in found:
        raise spice.SimulationError("noise: no operating point")
    path = Path(folder) / "noise.txt"
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"noise: unreadable {path} ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2:
        raise spice.SimulationError(f"noise: {path} holds no spectrum")
    density = np.exp(np.interp(np.log(frequency), np.log(table[:, 0]), np.log(table[:, 1])))
    return abs(found["starve_a"]), float(density ** 2)


def expected_ring_hz(current):
    # a first record length only, from the nominal line and room for a slow corner
    return 0.75 * deck.nominal_frequency(MID_CODE) * current / 60e-9


@dataclass
class Point:
    """The model's parameters at one corner, temperature and supply, with its frequencies."""

    iosc: np.ndarray
    currents: np.ndarray
    ring_hz: np.ndarray
    frequencies: np.ndarray = field(init=False)

    def __post_init__(self):
        self.frequencies = oscillator_frequencies(self.iosc, self.currents, self.ring_hz)

    def slope(self, code=MID_CODE):
        return ring_slope(self.iosc[code], self.currents, self.ring_hz)


def bench_currents(iosc):
    """Ends of the core's own range and their geometric middle, so that no code extrapolates."""
    low, high = float(np.min(iosc)), float(np.max(iosc))
    return np.array([low, math.sqrt(low * high), high])


def characterise(header, netlist, vdd, folder, pool=None):
    """Core at 32 codes, then ring and buffer at three currents."""
    folder = Path(folder)
    iosc = core_currents(header, netlist, vdd, folder / "core")
    currents = bench_currents(iosc)

    def ring(index):
        current = currents[index]
        return ring_point(header, netlist, current, folder / f"ring{index}", expected_ring_hz(current))

    mapper = pool.map if pool else map
    runs = list(mapper(ring, range(3)))
    return Point(iosc, currents, np.array([run["freq_hz"] for run in runs]))


def describe(point):
    """Lines of a point's parameters for a log."""
    rings = ", ".join(f"{current * 1e9:.2f} nA {frequency:.1f} Hz"
                      for current, frequency in zip(point.currents, point.ring_hz))
    return (f"I_osc {point.iosc[0] * 1e9:.2f} to {point.iosc[-1] * 1e9:.2f} nA, code 16 "
            f"{point.iosc[MID_CODE] * 1e9:.2f} nA; ring {rings}")
