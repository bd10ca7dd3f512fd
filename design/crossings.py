"""Each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.rst."""

import os
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from padtick import spice

ROOT = spice.ROOT
RUNS = ROOT / "build/crossings"
TABLE = ROOT / "doc/crossings.rst"
LIMITS = ROOT / "signoff/padtick.limits.toml"
CONFIG = ROOT / "signoff/padtick.toml"
WORKERS = 3

TARGET_HZ = 32768.0
# codes 0 and 31 against code 16, in units of the trim mirror
LOW_RATIO = 28 / 44
HIGH_RATIO = 59 / 44


def point(process, temp, vdd, passives="typ"):
    return dict(process=process, temp=temp, vdd=vdd, res=passives, cap=passives)


POINTS = [
    # slow and cold, fast and hot at low supply
    point("ss", 0, 1.14, "wcs"),
    point("ff", 70, 1.14, "bcs"),

    # skews at both ends of the range
    point("sf", 0, 1.14),
    point("sf", 70, 1.26),
    point("fs", 0, 1.14),
    point("fs", 70, 1.26),

    # passives against transistors
    point("ss", 0, 1.14, "bcs"),
    point("ff", 70, 1.26, "wcs"),
]

FIGURES = {
    "core_start": ("start_us",),
    "osc": ("freq_hz", "duty_pct", "swing_pct", "iavg_na"),
}
ROWS = ("bias_start", "function_corners", "duty")

UNIT = re.compile(r"(\d) (C|V|us|fF|kHz)\b")
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+[\"']?)([^\s\"'/][^\s\"']*)", re.I | re.M)


def label(settings):
    return "{process}, {res} passives, {temp} C, {vdd} V".format(**settings)


def folder_name(settings):
    return "{process}_{res}_{temp}C_{vdd}V".format(**settings)


class PostError(RuntimeError):
    pass


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    failure: str = ""


def deck(bench, settings, options):
    """The bench as it stands now, with the point's header after its title and absolute includes."""
    path = ROOT / bench["deck"]
    title, body = path.read_text().split("\n", 1)
    body = INCLUDE.sub(lambda match: f"{match[1]}{(path.parent / match[2]).resolve()}", body)

    # the configuration's own options, which signoff adds to every deck
    return f"{title}\n{spice.header(**settings)}.option {options}\n{body}"


def post(bench, folder):
    """Figures from the bench's own post command, as sign-off runs it on the run folder."""
    words = shlex.split(bench["post"].replace("$SIGNOFF_DIR", str(folder)))
    # the venv's interpreter, which has the project's packages
    if words[0] == "python3":
        words[0] = sys.executable
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    if done.returncode != 0:
        lines = (done.stderr or done.stdout).strip().splitlines() or [f"exit code {done.returncode}"]
        raise PostError(lines[-1].removeprefix("error: "))
    return spice.values(done.stdout)


def simulate(bench, settings, options):
    folder = RUNS / folder_name(settings) / bench["name"]

    def short(error):
        return str(error).replace(f"{folder}/", "")

    try:
        log = spice.run(deck(bench, settings, options), folder, bench["name"])
        figures = post(bench, folder) if "post" in bench else spice.values(log)
    except spice.SimulationError as error:
        return Run(failure=short(error))
    except subprocess.TimeoutExpired as error:
        return Run(failure=f"ngspice still running after {error.timeout:g} s")
    except PostError as error:
        return Run(failure=f"measure: {short(error)}")
    except OSError as error:
        return Run(failure=f"{type(error).__name__}: {error}")

    wanted = FIGURES[bench["name"]]
    missing = [name for name in wanted if name not in figures]
    figures = {name: figures[name] for name in wanted if name in figures}
    return Run(figures, f"no {', '.join(missing)} printed" if missing else "")


def trim_span(frequency):
    """Reach of codes 0 and 31 beyond the target, the nearer side, from code 16 and the ideal ratios."""
    return 100 * min(frequency * HIGH_RATIO / TARGET_HZ - 1, 1 - frequency * LOW_RATIO / TARGET_HZ)


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def quantity(value, unit):
    return f"{value:g}{unit}" if unit == "%" else f"{value:g} {unit}".strip()


def bounds(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {quantity(row['max'], unit)}"
    if "min" in row:
        return f"at least {quantity(row['min'], unit)}"
    return f"at most {quantity(row['max'], unit)}"


def source_state():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted({line[3:].strip() for line in git("status", "--porcelain").splitlines()}
                     - {str(TABLE.relative_to(ROOT))})
    if not changed:
        return f"on commit {commit}, with no uncommitted changes in the tree"
    return f"on commit {commit}, with uncommitted changes to {', '.join(changed)}"


def number(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def write_table(results, rows, span_row, state):
    limits = {name: bounds(rows[name]) for name in ROWS}
    paragraphs = [
        f"This file is generated by ``make crossings`` (design/crossings.py) {state}.",

        "The core runs core_start, and the ring and buffer run osc at code 16 with OUT driving 30 fF, "
        "once at each crossing of the specification's ranges: slow and cold, fast and hot at low "
        "supply, both skews at both ends of the supply and temperature range, and the MOS corners "
        "against the opposite passive corners. The testbenches are read as they stand and get the "
        "point's model cards in place of a sign-off corner's. Every point is judged against the "
        f"specification's limits for bias_start ({limits['bias_start']}), function_corners "
        f"({limits['function_corners']} swing) and duty ({limits['duty']}).",

        "The trim span is an estimate from code 16 alone, with codes 0 and 31 at the ideal 28/44 and "
        f"59/44 of its frequency, against the trim_span limit ({bounds(span_row)}). The specification judges "
        "trim_span at 27 C and 1.2 V, where the code is chosen, so at these points the estimate only "
        "shows how much room is left. A run that failed is listed with its reason under Misses.",
    ]
    lines = ["Crossings", "========="]
    for paragraph in paragraphs:
        # keep each number on one line with its unit
        paragraph = UNIT.sub("\\1\xa0\\2", paragraph)
        wrapped = textwrap.wrap(paragraph, 100, break_on_hyphens=False)
        lines += ["", *(line.replace("\xa0", " ") for line in wrapped)]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Point",
        "     - start_us",
        "     - Frequency at code 16 (kHz)",
        "     - Duty (%)",
        "     - Swing (%)",
        "     - Supply current (nA)",
        "     - Trim span, estimate (%)",
        "     - Misses",
    ]
    for settings in POINTS:
        core, osc = results[folder_name(settings), "core_start"], results[folder_name(settings), "osc"]
        frequency = osc.figures.get("freq_hz")
        span = None if frequency is None else trim_span(frequency)
        misses = []
        for bench, run in (("core_start", core), ("osc", osc)):
            if run.failure:
                misses.append(f"{bench} failed: {run.failure}")
        for name in ROWS:
            bench, figure = rows[name]["figure"].split(".")
            value = results[folder_name(settings), bench].figures.get(figure)
            if value is not None and outside(rows[name], value):
                misses.append(f"{name} ({quantity(round(value, 1), rows[name].get('unit', ''))})")
        if span is not None and outside(span_row, span):
            misses.append(f"trim_span, estimate ({span:.2f}%)")
        cells = [
            label(settings),
            number(core.figures.get("start_us"), 0),
            number(None if frequency is None else frequency / 1e3, 3),
            number(osc.figures.get("duty_pct"), 1),
            number(osc.figures.get("swing_pct"), 2),
            number(osc.figures.get("iavg_na"), 0),
            number(span, 2),
            "; ".join(misses) or "none",
        ]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    TABLE.write_text("\n".join(lines) + "\n")


def main():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    missing = [name for name in (*ROWS, "trim_span") if name not in rows]
    if missing:
        print(f"error: no row {', '.join(missing)} in {LIMITS}", file=sys.stderr)
        return 2
    for name in ROWS:
        bench, figure = rows[name]["figure"].split(".")
        if figure not in FIGURES.get(bench, ()):
            print(f"error: {name} is judged on {rows[name]['figure']}, which no run here gives",
                  file=sys.stderr)
            return 2
    config = tomllib.loads(CONFIG.read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    options = config["spice"]["options"]
    state = source_state()

    jobs = [(name, settings) for settings in POINTS for name in FIGURES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = pool.map(lambda job: simulate(benches[job[0]], job[1], options), jobs)
        results = {}
        for (bench, settings), run in zip(jobs, runs):
            results[folder_name(settings), bench] = run
            shown = run.failure or ", ".join(f"{name} = {value:.5g}" for name, value in run.figures.items())
            print(f"{label(settings)}, {bench}: {shown}", flush=True)

    write_table(results, rows, rows["trim_span"], state)
    print(f"table: {TABLE.relative_to(ROOT)}")
    failed = sum(bool(run.failure) for run in results.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
