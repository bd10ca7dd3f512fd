"""Trim search in Icarus against the whole oscillator in ngspice (d_cosim), run by signoff as a
command bench; its record for doc/ from a finished run."""

import argparse
import hashlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from padtick import deck, spice, trim

ROOT = spice.ROOT
DESIGN = ROOT / "rtl/ptk_trim_search.sv"
BENCH = ROOT / "rtl/tb_ptk_trim_cosim.sv"
RECORD = ROOT / "doc/trim_search_cosim.txt"
PLOT = ROOT / "doc/trim_search_cosim.png"

REFERENCE_HZ = 1048576.0
WINDOW = 8

# SAR windows on bits 4 to 0 and the last window at the result, each two settling cycles ahead
SEARCH_WINDOWS = 6
SETTLE_CYCLES = 2
# reset and start in the Verilog bench, in reference cycles
START_CYCLES = 8 + 56 + 1


class CosimError(spice.SimulationError):
    pass


# the search's own lines in the log

@dataclass
class Window:
    time: float
    code: int
    count: int


@dataclass
class Search:
    window: int
    start: float
    windows: list = field(default_factory=list)
    done: float = None
    code: int = None

    def frequency(self, count):
        return self.window * REFERENCE_HZ / count


LINE = re.compile(r"^search\b.*$", re.M)
START = re.compile(r"search start (\S+) ns window (\d+)")
WINDOW_LINE = re.compile(r"search window (\S+) ns code (\d+) count (\d+)")
DONE = re.compile(r"search done (\S+) ns code (\d+)")


def parse_log(text, window=None):
    """The search's start, its windows in time order and done, from the Icarus lines in a log.
    Without a window, the one that the start line gives is taken."""
    search = None
    for line in (match[0].strip() for match in LINE.finditer(text)):
        if found := START.fullmatch(line):
            if search is not None:
                raise CosimError("the search started twice")
            if window is not None and int(found[2]) != window:
                raise CosimError(f"the logic was compiled with a window of {found[2]}, not {window}")
            search = Search(int(found[2]), float(found[1]) * 1e-9)
            continue
        if search is None:
            raise CosimError(f"search line before the start: {line}")
        if search.done is not None:
            raise CosimError(f"search line after done: {line}")
        if found := WINDOW_LINE.fullmatch(line):
            time, code, count = float(found[1]) * 1e-9, int(found[2]), int(found[3])
            if not 0 <= code <= 31 or count <= 0:
                raise CosimError(f"window out of range: {line}")
            if time <= (search.windows[-1].time if search.windows else search.start):
                raise CosimError(f"window out of time order: {line}")
            search.windows.append(Window(time, code, count))
        elif found := DONE.fullmatch(line):
            if not search.windows:
                raise CosimError("done before any window")
            search.done, search.code = float(found[1]) * 1e-9, int(found[2])
            if not 0 <= search.code <= 31 or search.done < search.windows[-1].time:
                raise CosimError(f"done out of range: {line}")
        else:
            raise CosimError(f"garbled search line: {line}")
    if search is None:
        raise CosimError("no search start in the log")
    return search


# the logic and the deck

def compile_logic(folder, window):
    """The Verilog bench and the search logic for vvp, with the window set on the bench."""
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_cosim.vvp"
    # The bench comes first, so its timescale also holds for the logic, which has none.
    done = subprocess.run(["iverilog", "-g2012", f"-Ptb_ptk_trim_cosim.WINDOW={window}",
                           "-o", str(image), str(BENCH), str(DESIGN)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise CosimError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def slowest_frequency():
    """Code 0 on the nominal line with room for a slow corner, below every code the search tries."""
    return trim.expected_frequency(0, {})


def stop_time(window):
    cycles = SEARCH_WINDOWS * (window + SETTLE_CYCLES) + 1
    return START_CYCLES / REFERENCE_HZ + cycles / slowest_frequency()


def cosim_deck(header, netlist, image, window, stop, vdd, top=None, step=deck.STEPS[0]):
    """The whole oscillator with the search logic on its trim pins and OUT."""
    cells = f".include {netlist}\n\n{top if top is not None else deck.top_cell()}"
    bits = range(4, -1, -1)
    codes = " ".join(f"code{bit}" for bit in bits)
    drives = " ".join(f"drive{bit}" for bit in bits)
    resistors = "\n".join(f"rtrim{bit} drive{bit} trim{bit} 1k" for bit in bits)

    return deck.core_names(f"""* padtick trim search in Icarus against the whole oscillator, {window}-cycle window

.include {header}
{cells}
* supply with its source impedance
vsup vsrc 0 dc {{vdd}}
rsup vsrc vdd 10

* search logic with its reference clock, reset and start pulse (rtl/tb_ptk_trim_cosim.sv)
* Its outputs leave 1 us after Icarus sets them, longer than the 100 ns step ceiling. With the
* default 1 ns, d_cosim cuts back a step that Icarus has already run past, and the shim reports
* a time reversal at every new code.
asearch [counted] [{codes} done] search
.model search d_cosim simulation="ivlng" sim_args=["{image}"] delay=1u

* trim code from the logic, through the hub's drivers' resistance
adrive [{codes} done] [{drives} done_level] driver
.model driver dac_bridge out_low=0 out_high={{vdd}}
{resistors}

* enabled by the hub through its driver's resistance
ren vdd en 1k

xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick

* counter input, and its threshold into the logic at half the rail
cload out 0 30f
acount [out] [counted] counter
.model counter adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}

* The operating point takes the logic's outputs at zero, code 0, and reset puts code 16 on the
* pins after the first microsecond.
{deck.LIVE_START}
.option {spice.options()}

.control
set num_threads=1
save v(done_level)
stop when v(done_level) > {vdd / 2:g}
tran {step:.3g} {stop:.4g}
let search_end = vecmax(time)
print search_end
.endc

.end
""", netlist)


# the bench

def simulate(bench, window):
    """The search on the whole oscillator, to done or to its stop time.

    A run stopped on a time step too small is run again at the next ceiling, as the short
    transients are.
    """
    image = compile_logic(bench.folder, window)
    header = bench.header_file(bench.temp, bench.vdd)
    stop = stop_time(window)
    for step in deck.STEPS:
        text = cosim_deck(header, bench.netlist, image, window, stop, bench.vdd, bench.top, step)
        try:
            log = spice.run(text, bench.folder, "cosim", timeout=None)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == deck.STEPS[-1]:
                raise
            print(f"search: time step too small, again at {step / 2 * 1e9:.0f} ns", file=sys.stderr)

    search = parse_log(log, window)
    end = spice.values(log).get("search_end")
    if end is None:
        raise CosimError("ngspice printed no end time")
    # stopped short of its stop time, and not by done
    if search.done is None and end < stop * (1 - 1e-6):
        raise CosimError(f"the run ended at {end * 1e3:.4g} ms without done, short of its "
                         f"{stop * 1e3:.4g} ms")
    return search


def expected_frequency(code, search):
    """From the code's own window where the search tried it, else the nominal line's slow side."""
    counts = [window.count for window in search.windows if window.code == code]
    if counts:
        return 0.95 * search.frequency(counts[-1])
    return trim.expected_frequency(code, {})


def result(search, frequencies):
    """Figures of a finished search and of the transients at the held code and its neighbours,
    frequencies by code."""
    window = search.window
    found = {"done": int(search.done is not None), "windows": len(search.windows),
             "window_cycles": window, "resolution_pct": 2 / (32 * window) * 100}
    if search.done is None:
        return found

    code = search.code
    errors = {neighbour: trim.error_pct(frequency) for neighbour, frequency in frequencies.items()}
    neighbours = [neighbour for neighbour in (code - 1, code + 1) if neighbour in trim.CODES]
    if code not in errors or any(neighbour not in errors for neighbour in neighbours):
        raise CosimError(f"no transient at code {code} or a neighbour")

    found.update(code=code, done_ms=search.done * 1e3, f_hz=frequencies[code], err_pct=errors[code])
    for name, neighbour in (("lower", code - 1), ("upper", code + 1)):
        if neighbour in neighbours:
            found[f"{name}_f_hz"] = frequencies[neighbour]
            found[f"{name}_err_pct"] = errors[neighbour]
    found["gain_pp"] = errors[code] - min(errors[neighbour] for neighbour in neighbours)
    return found


def figures(bench, window):
    search = simulate(bench, window)
    for line in search.windows:
        print(f"window at {line.time * 1e3:.4f} ms: code {line.code}, count {line.count}",
              file=sys.stderr)
    if search.done is None:
        print(f"no done within {stop_time(window) * 1e3:.4g} ms", file=sys.stderr)
        return result(search, {})

    frequencies = {}
    for code in (search.code, search.code - 1, search.code + 1):
        if code in trim.CODES:
            run = bench.simulate(code, bench.temp, bench.vdd, expected_frequency(code, search))
            frequencies[code] = run["freq_hz"]
    return result(search, frequencies)


# the full search's record in doc/

def commit():
    found = subprocess.run(["git", "log", "-1", "--format=%h", "--", "cells", "layout", "rtl"],
                           cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "layout", "rtl"],
                             cwd=ROOT, capture_output=True, text=True)
    name = found.stdout.strip() or "unknown"
    return name + (" with local changes" if changed.stdout.strip() else "")


def netlist_source(path):
    text = Path(path).read_text()
    cells = [("extracted " if f"* {cell}, extracted by Magic" in text else "schematic ") + cell
             for cell in ("ptk_core", "ptk_osc")]
    digest = hashlib.sha1(text.encode()).hexdigest()[:10]
    try:
        shown = Path(path).resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    return f"{cells[0]} with {cells[1]} ({shown}, sha1 {digest})"


def read_run(folder):
    """The search and the bench's figures from a finished run of the bench in signoff's folder."""
    folder = Path(folder)
    for name in ("cosim.log", "command.log", "cells.spice"):
        if not (folder / name).is_file():
            raise CosimError(f"no {name} in {folder}")
    search = parse_log((folder / "cosim.log").read_text())
    values = spice.values((folder / "command.log").read_text())
    wanted = ["done", "windows", "window_cycles", "resolution_pct"]
    if values.get("done") == 1:
        wanted += ["code", "f_hz", "err_pct", "gain_pp"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise CosimError(f"the bench printed no {', '.join(missing)} in {folder / 'command.log'}")
    if values["window_cycles"] != search.window or values["windows"] != len(search.windows):
        raise CosimError("the bench's figures are not those of its log")
    return search, values


def record_text(search, values, source, target="make trim-cosim"):
    window = search.window
    lines = [
        f"# Generated by padtick/cosim.py ({target}) from signoff sim of trim_cosim at tt, 27 C, "
        f"1.2 V, {window}-cycle window, on the {source}, cells, layout and rtl at commit {commit()}.",
        f"# rtl/ptk_trim_search.sv in Icarus (d_cosim) against the whole oscillator in ngspice; a window "
        f"counts 1.048576 MHz reference cycles over {window} oscillator cycles, {32 * window} on target.",
        "",
        "Windows",
        "time_ms   code  count  freq_hz",
    ]
    for line in search.windows:
        lines.append(f"{line.time * 1e3:8.4f}  {line.code:4d}  {line.count:5d}  "
                     f"{search.frequency(line.count):7.1f}")
    lines.append("")
    if search.done is None:
        lines.append("done = 0, no done within the run")
        return "\n".join(lines) + "\n"

    lines += [
        f"done = 1 at {search.done * 1e3:.4f} ms, code {search.code} held",
        "",
        "Transients at the held code and its neighbours (from the live operating point, one cycle "
        "skipped, three measured)",
        "code  freq_hz  err_pct",
    ]
    for name, code in (("lower", search.code - 1), ("", search.code), ("upper", search.code + 1)):
        key = f"{name}_" if name else ""
        if f"{key}f_hz" in values:
            lines.append(f"{code:4d}  {values[f'{key}f_hz']:7.1f}  {values[f'{key}err_pct']:7.4f}")
    lines += [
        "",
        f"gain of the best neighbour over the held code = {values['gain_pp']:.4f} percentage points",
        f"window resolution (two counts in {32 * window}) = {values['resolution_pct']:.5g} %",
    ]
    return "\n".join(lines) + "\n"


def plot(search, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # each code holds from the end of the window before it to the end of its own
    time = [line.time * 1e3 for line in search.windows]
    code = [line.code for line in search.windows]
    figure, (codes, counts) = pyplot.subplots(2, 1, figsize=(6.4, 3.6), sharex=True)
    codes.step([search.start * 1e3] + time, code[:1] + code, where="pre", linewidth=0.8)
    codes.plot(time, code, "o", markersize=3, color="C0")
    if search.done is not None:
        codes.plot([search.done * 1e3], [search.code], "*", markersize=8, color="C1")
    codes.set_ylabel("code tried")
    codes.set_ylim(-1, 32)
    codes.set_yticks([0, 8, 16, 24, 31])
    counts.plot(time, [line.count for line in search.windows], "o-", markersize=3, linewidth=0.8)
    counts.axhline(32 * search.window, color="grey", linewidth=0.6, linestyle="--")
    counts.set_ylabel(f"count ({32 * search.window} on target)", fontsize=8)
    counts.set_xlabel("window end (ms)")
    title = f"trim search on transistors, {search.window}-cycle window, tt, 27 C, 1.2 V"
    if search.done is not None:
        title += f", code {search.code} held"
    codes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def record(folder, text_path=RECORD, png_path=PLOT):
    search, values = read_run(folder)
    text = record_text(search, values, netlist_source(Path(folder) / "cells.spice"))
    Path(text_path).write_text(text)
    plot(search, png_path)
    print(text, end="")


def cycles(text):
    """A window in oscillator cycles, a power of two; signoff hands a swept one over as 64.0.

    Below 4 cycles the search's resolution, two counts, reaches the trim step of about 3.6%, so
    such a window is refused.
    """
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if value != int(value) or int(value) & (int(value) - 1):
        raise argparse.ArgumentTypeError(f"{text} is not a power of two")
    if value < 4:
        raise argparse.ArgumentTypeError(f"{text} is below 4 cycles")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padtick.cosim", description=__doc__)
    parser.add_argument("--window", type=cycles, default=WINDOW,
                        help="oscillator cycles a window, a power of two (default %(default)s)")
    parser.add_argument("--record", metavar="RUN", help="write the record in doc/ from the bench's "
                        "finished run in this folder, and run nothing")
    options = parser.parse_args(argv)
    if options.record:
        try:
            record(options.record)
        except (CosimError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    return deck.command(lambda bench: figures(bench, options.window))


if __name__ == "__main__":
    sys.exit(main())
