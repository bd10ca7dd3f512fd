"""Trim search on the whole oscillator at 27 C and 1.2 V, run by signoff as a command bench."""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from padtick import deck, measure, spice

CODES = range(32)

# the model's committed record, whose best codes start a mismatch sample's search
GRID = spice.ROOT / "doc/model_grid.txt"


class GridError(measure.MeasureError):
    pass


@dataclass
class Trim:
    code: int
    frequency: float
    error_pct: float
    span_pct: float | None
    tried: dict = field(default_factory=dict)


def error_pct(frequency, target=deck.TARGET_HZ):
    return abs(frequency / target - 1) * 100


def search(frequency, target=deck.TARGET_HZ, mapper=map, start=None):
    """Best code for the target from a callable frequency(code).

    Without a start, codes 0 and 31 give the span and the slope, and the code on that line is
    tried first. With one, the start code's frequency predicts the code, and the search gives no
    span. The code is tried with both neighbours, and the search then walks while a neighbour is
    closer to the target.
    mapper runs a batch of codes, so a caller can hand it a pool's map.
    """
    tried = {}

    def run(codes):
        codes = [code for code in dict.fromkeys(codes) if code in CODES and code not in tried]
        tried.update(zip(codes, mapper(frequency, codes)))

    def closeness(code):
        return (abs(tried[code] - target), code)

    span = None
    if start is None:
        run([0, 31])
        low, high = tried[0], tried[31]
        span = min(high / target - 1, 1 - low / target) * 100

        # predicted code from the line through codes 0 and 31
        if high > low:
            guess = round((target - low) / (high - low) * 31)
        else:
            guess = 0 if abs(low - target) < abs(high - target) else 31
    elif start in CODES:
        # The current is proportional to the units on, B + code, so one run at the start code
        # predicts the code, and the search goes on from there.
        run([start])
        guess = round((deck.BASE_UNITS + start) * target / tried[start] - deck.BASE_UNITS)
    else:
        raise ValueError(f"start code {start} is outside 0 to 31")
    guess = min(max(guess, 0), 31)

    best = guess
    for _ in CODES:
        run([best - 1, best, best + 1])
        nearest = min((code for code in (best - 1, best, best + 1) if code in tried), key=closeness)
        if nearest == best:
            break
        best = nearest

    return Trim(best, tried[best], error_pct(tried[best], target), span, tried)


def model_code(process, path=None, temp=27.0, vdd=1.2):
    """The model's best code at a process, temperature and supply, from the Points table of its
    record. Anything missing or unreadable there is an error, never a default."""
    path = GRID if path is None else path
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GridError(f"the model record can't be read: {error}") from None
    try:
        first = next(index for index, line in enumerate(lines) if line.startswith("Points"))
        columns = lines[first + 1].split()
        place = {name: columns.index(name) for name in ("process", "temp_c", "vdd_v", "status", "best_code")}
    except (StopIteration, IndexError, ValueError):
        raise GridError(f"{path} has no Points table with process, temp_c, vdd_v, status and best_code") from None

    found = []
    for line in lines[first + 2:]:
        if not line.strip():
            break
        fields = line.split()
        if len(fields) != len(columns):
            raise GridError(f"{path}: Points row '{line}' has {len(fields)} fields, {len(columns)} expected")
        if fields[place["process"]] != process:
            continue
        try:
            here = float(fields[place["temp_c"]]), float(fields[place["vdd_v"]])
        except ValueError:
            raise GridError(f"{path}: Points row '{line}' has no number for temperature or supply") from None
        if abs(here[0] - temp) < 1e-6 and abs(here[1] - vdd) < 1e-6:
            found.append(fields)

    if len(found) != 1:
        raise GridError(f"{path}: {len(found)} Points rows for {process} at {temp:g} C and {vdd:g} V, one expected")
    fields = found[0]
    if fields[place["status"]] != "ok":
        raise GridError(f"{path}: the model's point for {process} at {temp:g} C and {vdd:g} V is "
                        f"'{fields[place['status']]}'")
    text = fields[place["best_code"]]
    if not text.isdigit() or int(text) not in CODES:
        raise GridError(f"{path}: best code '{text}' for {process} at {temp:g} C and {vdd:g} V is no trim code")
    return int(text)


def expected_frequency(code, runs):
    """From the line through codes 0 and 31 once they have run, from a run within two codes
    with a margin of 5%, or else from the nominal line with room for a slow corner."""
    if 0 in runs and 31 in runs:
        low, high = runs[0]["freq_hz"], runs[31]["freq_hz"]
        return max(low + (high - low) * code / 31, min(low, high))
    near = [done for done in runs if abs(done - code) <= 2]
    if near:
        nearest = min(near, key=lambda done: abs(done - code))
        return 0.95 * runs[nearest]["freq_hz"] * (deck.BASE_UNITS + code) / (deck.BASE_UNITS + nearest)
    return deck.nominal_frequency(code) * 0.8


def search_bench(bench, temp, vdd, start=None):
    """The search on the whole oscillator at one temperature and supply, with its runs by code."""
    runs = {}

    def frequency(code):
        runs[code] = bench.simulate(code, temp, vdd, expected_frequency(code, runs))
        return runs[code]["freq_hz"]

    return search(frequency, start=start), runs


def figures(bench, environment=os.environ):
    """A mismatch sample (signoff sets SIGNOFF_SEED for samples only) starts from the model's
    best code at its process, 27 C and 1.2 V, so it runs neither code 0 nor 31 and gives no
    span. The runs at the corners themselves search from codes 0 and 31."""
    start = None
    if environment.get("SIGNOFF_SEED"):
        process = environment.get("SIGNOFF_PROCESS")
        if not process:
            raise GridError("SIGNOFF_PROCESS is not set, so the model's code is unknown")
        start = model_code(process)
        print(f"sample {environment['SIGNOFF_SEED']}: search from the model's code {start}", file=sys.stderr)
    trim, runs = search_bench(bench, bench.temp, bench.vdd, start)
    result = {"code": trim.code, "f_hz": trim.frequency, "err_pct": trim.error_pct}
    if trim.span_pct is not None:
        result["span_pct"] = trim.span_pct
    result["iavg_na"] = runs[trim.code]["iavg_na"]
    return result


if __name__ == "__main__":
    sys.exit(deck.command(figures))
