"""Drift of the trimmed oscillator after the trim at 27 C and 1.2 V, run by signoff as command
benches: drift over 0 to 70 C and 1.14 to 1.26 V, range over -40 to 85 C and at 125 C."""

import argparse
import re
import sys

from padtick import deck, measure, trim

TRIM_TEMP, TRIM_VDD = 27.0, 1.2
TEMPS = (0.0, 15.0, 27.0, 45.0, 70.0)
SUPPLIES = (1.14, 1.2, 1.26)

# past the specification's range
RANGE_TEMPS = (-40.0, 0.0, 27.0, 70.0, 85.0)
COLD_TEMP, HOT_TEMP, HOTTEST_TEMP = -40.0, 85.0, 125.0
HOT_VDD = 1.26


class PointError(measure.MeasureError):
    pass


def header_process(header):
    """Process of the MOS models in a header, from its cornerMOSlv.lib line."""
    found = re.findall(r"cornerMOSlv\.lib\s+mos_(tt|ss|ff|sf|fs)(?:_mismatch)?\s", header + "\n", re.I)
    if len(set(found)) != 1:
        raise trim.GridError("the header names no single process for the sg13_lv devices")
    return found[0].lower()


def trimmed(bench):
    """The search at 27 C and 1.2 V from the model's code and its neighbours, with its runs by
    code. The model's code is close enough that the span of codes 0 and 31 is not needed."""
    start = trim.model_code(header_process(bench.header), path=trim.GRID)
    return trim.search_bench(bench, TRIM_TEMP, TRIM_VDD, start=start)


# figures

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


def range_points():
    return [(temp, vdd) for temp in RANGE_TEMPS for vdd in SUPPLIES] + [(HOTTEST_TEMP, TRIM_VDD)]


def range_figures(code, frequencies, currents, target=deck.TARGET_HZ):
    """Figures past the specification's range from {(temp, vdd): frequency} at the chosen code
    and the supply current at 85 C, 1.26 V."""
    missing = [point for point in range_points() if point not in frequencies]
    if missing:
        raise PointError(f"no run at {', '.join(f'{temp:g} C, {vdd:g} V' for temp, vdd in missing)}")
    if (HOT_TEMP, HOT_VDD) not in currents:
        raise PointError(f"no supply current at {HOT_TEMP:g} C, {HOT_VDD:g} V")
    errors = {point: trim.error_pct(frequencies[point], target) for point in range_points()}
    return {
        "range_err_pct": max(errors[temp, vdd] for temp in RANGE_TEMPS for vdd in SUPPLIES),
        "cold_err_pct": max(errors[COLD_TEMP, vdd] for vdd in SUPPLIES),
        "hot_err_pct": max(errors[HOT_TEMP, vdd] for vdd in SUPPLIES),
        "err_125_pct": errors[HOTTEST_TEMP, TRIM_VDD],
        "current_hot_na": currents[HOT_TEMP, HOT_VDD],
        "code": code,
    }


# benches

def points(bench):
    chosen, _ = trimmed(bench)

    # the trim point itself was run by the search with the same header
    frequencies = {(TRIM_TEMP, TRIM_VDD): chosen.frequency}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            if (temp, vdd) not in frequencies:
                run = bench.simulate(chosen.code, temp, vdd, 0.9 * chosen.frequency)
                frequencies[temp, vdd] = run["freq_hz"]
    return figures(frequencies)


def range_bench(bench):
    chosen, runs = trimmed(bench)

    frequencies = {(TRIM_TEMP, TRIM_VDD): chosen.frequency}
    currents = {(TRIM_TEMP, TRIM_VDD): runs[chosen.code]["iavg_na"]}
    for temp, vdd in range_points():
        if (temp, vdd) not in frequencies:
            # 125 C runs near twice as fast after the 27 C trim
            expected = chosen.frequency * (1.5 if temp > HOT_TEMP else 0.9)
            run = bench.simulate(chosen.code, temp, vdd, expected)
            frequencies[temp, vdd] = run["freq_hz"]
            currents[temp, vdd] = run["iavg_na"]
    return range_figures(chosen.code, frequencies, currents)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", action="store_true", help="the range bench, -40 to 125 C")
    options = parser.parse_args(argv)
    return deck.command(range_bench if options.range else points)


if __name__ == "__main__":
    sys.exit(main())
