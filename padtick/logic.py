"""Icarus benches of the trim-search logic: the search around the model's table, and the reset test."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from padtick import model

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/cases/model_codes.txt"
DESIGN = ROOT / "rtl/ptk_trim_search.sv"
SEARCH_BENCH = ROOT / "rtl/tb_ptk_trim_search.sv"
MACRO_MODEL = ROOT / "rtl/padtick_behav.sv"
RESET_BENCH = ROOT / "rtl/tb_ptk_trim_search_reset.sv"

TARGET_HZ = 32768.0
CODES = 32
SEED = 1


class LogicError(RuntimeError):
    pass


# model table

def read_table(path):
    """Frequencies by case from rows "case code freq_hz", 32 codes a case, in file order."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no table {path}")
    cases = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 3:
                raise ValueError
            name, code, frequency = fields[0], int(fields[1]), float(fields[2])
        except ValueError:
            raise LogicError(f"{path}:{number}: not 'case code freq_hz': {text}") from None
        if not 0 <= code < CODES:
            raise LogicError(f"{path}:{number}: code {code} outside 0 to 31")
        if not math.isfinite(frequency) or frequency <= 0:
            raise LogicError(f"{path}:{number}: frequency {fields[2]} is not positive")
        codes = cases.setdefault(name, {})
        if code in codes:
            raise LogicError(f"{path}:{number}: code {code} of {name} given twice")
        codes[code] = frequency

    if not cases:
        raise LogicError(f"no case in {path}")
    for name, codes in cases.items():
        if len(codes) != CODES:
            raise LogicError(f"{name} has {len(codes)} codes, not 32")
    return {name: [codes[code] for code in range(CODES)] for name, codes in cases.items()}


def directed_cases(target_hz=TARGET_HZ):
    """Tables the model's corners seldom reach, each geometric in the code.

    In frequency_rule the steps are 10% and code 15 lies 4.65% low while code 16 lies 4.89% high,
    so code 15 has the smaller frequency error but the larger period error (4.87% against 4.66%).
    In stalled the oscillator runs below 64 Hz at every code, which saturates the count.
    """
    def geometric(code, frequency, step):
        return [frequency * (1 + step) ** (k - code) for k in range(CODES)]

    return {
        "directed_all_fast": geometric(0, 1.15 * target_hz, 0.03),
        "directed_all_slow": geometric(31, 0.85 * target_hz, 0.03),
        "directed_code0_best": geometric(0, 0.99 * target_hz, 0.036),
        "directed_upper_best": geometric(8, 1.018 * target_hz, 0.05),
        "directed_frequency_rule": geometric(15, (1 - 0.046476) * target_hz, 0.10),
        "directed_stalled": geometric(31, 60.0, 0.03),
    }


def write_cases(path, cases, best=model.best_code):
    """The bench's input: a line a case with its name, the expected code and 32 periods in ns."""
    lines = []
    for name, frequencies in cases.items():
        if not re.fullmatch(r"[A-Za-z0-9_.+-]{1,64}", name):
            raise LogicError(f"case name {name!r} can't be read by the bench")
        code = best(frequencies, target_hz=TARGET_HZ)
        periods = " ".join(f"{1e9 / frequency:.9g}" for frequency in frequencies)
        lines.append(f"{name} {code} {periods}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# bench output

CASE = re.compile(r"case (\S+) code (\d+) expected (\d+) error_pct (\S+) best_pct (\S+) (pass|tie|fail)$")
FIGURE = re.compile(r"(\w+) = (-?\d+)$")


def figures_of(text, names):
    """The integer figures printed as "name = N", each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise LogicError(f"{match[1]} printed twice")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"bench printed no {', '.join(missing)}")
    return found


def parse_bench(text, names):
    """Figures of the search bench, checked against the cases that were written."""
    figures = figures_of(text, ("cases", "ties", "failures"))
    results = [CASE.match(line.strip()) for line in text.splitlines() if line.startswith("case ")]
    if None in results:
        raise LogicError("garbled case line in the bench output")
    seen = [result[1] for result in results]
    if seen != list(names):
        raise LogicError(f"bench reported {len(seen)} cases, {len(names)} were written")
    if figures["cases"] != len(names):
        raise LogicError(f"bench counted {figures['cases']} cases, {len(names)} were written")
    ties = sum(result[6] == "tie" for result in results)
    if figures["ties"] != ties:
        raise LogicError(f"bench counted {figures['ties']} ties and printed {ties}")
    if figures["failures"] < sum(result[6] == "fail" for result in results):
        raise LogicError("bench counted fewer failures than it printed")
    return figures


def parse_reset(text):
    figures = figures_of(text, ("samples", "unknown_outputs"))
    if figures["samples"] <= 0:
        raise LogicError("reset test took no samples")
    return figures


# simulation

def simulate(sources, folder, name, plusargs=()):
    """Compile with Icarus and run; the run's output is kept in NAME.log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} not found")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # The design has no delays of its own and takes the benches' time unit.
    timescale = folder / "timescale.sv"
    timescale.write_text("`timescale 1ns / 1fs\n")

    image = folder / f"{name}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), str(timescale),
         *map(str, sources)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")

    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                         cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode}:\n{run.stderr}")
    return run.stdout


def bench(folder, table=None, best=model.best_code):
    cases = read_table(TABLE if table is None else table)
    directed = directed_cases()
    if directed.keys() & cases.keys():
        raise LogicError(f"the table holds a case named as a directed one: {directed.keys() & cases.keys()}")
    cases.update(directed)
    inputs = write_cases(Path(folder).resolve() / "cases.txt", cases, best)
    text = simulate([DESIGN, MACRO_MODEL, SEARCH_BENCH], folder, "search",
                    [f"+cases={inputs}", f"+seed={SEED}"])
    for line in text.splitlines():
        if line.startswith(("case ", "fail ", "error")) and not line.endswith(" pass"):
            print(line, file=sys.stderr)
    return parse_bench(text, list(cases))


def reset(folder):
    text = simulate([DESIGN, RESET_BENCH], folder, "reset")
    for line in text.splitlines():
        if line.startswith(("unknown", "error")):
            print(line, file=sys.stderr)
    return parse_reset(text)


def main(argv):
    runs = {"bench": bench, "reset": reset}
    if len(argv) != 2 or argv[1] not in runs:
        print("usage: python3 -m padtick.logic bench|reset", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        figures = runs[argv[1]](folder)
    except (LogicError, model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
