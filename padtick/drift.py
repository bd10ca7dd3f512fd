"""Drift of the trimmed oscillator over 0 to 70 C and 1.14 to 1.26 V, run by signoff as a command bench."""

import sys
from concurrent.futures import ThreadPoolExecutor

from padtick import deck, measure, spice, trim

TRIM_TEMP, TRIM_VDD = 27.0, 1.2
TEMPS = (0.0, 15.0, 27.0, 45.0, 70.0)
SUPPLIES = (1.14, 1.2, 1.26)


def figures(frequencies, target=deck.TARGET_HZ):
    """err_pct, temp_err_pct and ksup_pct_per_v from {(temp, vdd): frequency} at the chosen code."""
    errors = {point: trim.error_pct(value, target) for point, value in frequencies.items()}
    low, high = min(SUPPLIES), max(SUPPLIES)
    return {
        "err_pct": max(errors.values()),
        "temp_err_pct": max(errors[temp, TRIM_VDD] for temp in TEMPS),
        "ksup_pct_per_v": abs(frequencies[TRIM_TEMP, high] - frequencies[TRIM_TEMP, low])
                          / frequencies[TRIM_TEMP, TRIM_VDD] / (high - low) * 100,
    }


def main():
    try:
        bench = deck.Bench.from_environment()
    except (deck.BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    runs = {}

    def frequency(code):
        expected = trim.expected_frequency(code, runs)
        runs[code] = bench.simulate(code, TRIM_TEMP, TRIM_VDD, expected)
        return runs[code]["freq_hz"]

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            chosen = trim.search(frequency, mapper=pool.map)

            # the trim point itself was run by the search with the same header
            points = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES if (temp, vdd) != (TRIM_TEMP, TRIM_VDD)]
            expected = chosen.frequency * 0.9
            results = pool.map(lambda point: bench.simulate(chosen.code, *point, expected), points)
            frequencies = {point: result["freq_hz"] for point, result in zip(points, results)}
    except (spice.SimulationError, measure.RawFileError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    frequencies[TRIM_TEMP, TRIM_VDD] = chosen.frequency
    deck.report(figures(frequencies))
    return 0


if __name__ == "__main__":
    sys.exit(main())
