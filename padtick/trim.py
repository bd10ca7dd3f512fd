"""Trim search on the whole oscillator at 27 C and 1.2 V, run by signoff as a command bench."""

import sys
from dataclasses import dataclass, field

from padtick import deck

CODES = range(32)


@dataclass
class Trim:
    code: int
    frequency: float
    error_pct: float
    span_pct: float
    tried: dict = field(default_factory=dict)


def error_pct(frequency, target=deck.TARGET_HZ):
    return abs(frequency / target - 1) * 100


def search(frequency, target=deck.TARGET_HZ, mapper=map):
    """Best code for the target from a callable frequency(code).

    Codes 0 and 31 give the span and the slope. The code on that line is tried with both
    neighbours, and the search then walks while a neighbour is closer to the target. mapper
    runs a batch of codes, so a caller can hand it a pool's map.
    """
    tried = {}

    def run(codes):
        codes = [code for code in dict.fromkeys(codes) if code in CODES and code not in tried]
        tried.update(zip(codes, mapper(frequency, codes)))

    def closeness(code):
        return (abs(tried[code] - target), code)

    run([0, 31])
    low, high = tried[0], tried[31]
    span = min(high / target - 1, 1 - low / target) * 100

    # predicted code from the line through codes 0 and 31
    if high > low:
        guess = round((target - low) / (high - low) * 31)
    else:
        guess = 0 if abs(low - target) < abs(high - target) else 31
    guess = min(max(guess, 0), 31)

    best = guess
    for _ in CODES:
        run([best - 1, best, best + 1])
        nearest = min((code for code in (best - 1, best, best + 1) if code in tried), key=closeness)
        if nearest == best:
            break
        best = nearest

    return Trim(best, tried[best], error_pct(tried[best], target), span, tried)


def expected_frequency(code, runs):
    """From the line through codes 0 and 31 once they have run, else from the nominal line with
    room for a slow corner."""
    if 0 in runs and 31 in runs:
        low, high = runs[0]["freq_hz"], runs[31]["freq_hz"]
        return max(low + (high - low) * code / 31, min(low, high))
    return deck.nominal_frequency(code) * 0.8


def search_bench(bench, temp, vdd):
    """The search on the whole oscillator at one temperature and supply, with its runs by code."""
    runs = {}

    def frequency(code):
        runs[code] = bench.simulate(code, temp, vdd, expected_frequency(code, runs))
        return runs[code]["freq_hz"]

    return search(frequency), runs


def figures(bench):
    trim, runs = search_bench(bench, bench.temp, bench.vdd)
    return {"code": trim.code, "f_hz": trim.frequency, "err_pct": trim.error_pct,
            "span_pct": trim.span_pct, "iavg_na": runs[trim.code]["iavg_na"]}


if __name__ == "__main__":
    sys.exit(deck.command(figures))
