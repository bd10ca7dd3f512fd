"""Drift of the trimmed oscillator over 0 to 70 C and 1.14 to 1.26 V, run by signoff as a command bench."""

import sys

from padtick import deck, trim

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


def points(bench):
    chosen, _ = trim.search_bench(bench, TRIM_TEMP, TRIM_VDD)

    # the trim point itself was run by the search with the same header
    frequencies = {(TRIM_TEMP, TRIM_VDD): chosen.frequency}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            if (temp, vdd) not in frequencies:
                run = bench.simulate(chosen.code, temp, vdd, 0.9 * chosen.frequency)
                frequencies[temp, vdd] = run["freq_hz"]
    return figures(frequencies)


if __name__ == "__main__":
    sys.exit(deck.command(points))
