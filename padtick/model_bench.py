"""The model at signoff's corner against one whole-oscillator run at mid code, run by signoff as a command bench."""

import sys

from padtick import deck, model


def figures(bench):
    header = bench.header_file(bench.temp, bench.vdd)

    # one ngspice at a time, because signoff already runs a bench on each core
    transistors = bench.simulate(model.MID_CODE, bench.temp, bench.vdd,
                                 0.8 * deck.nominal_frequency(model.MID_CODE))
    point = model.characterise(header, bench.netlist, bench.vdd, bench.folder / "model")
    frequency = point.frequencies[model.MID_CODE]
    current, noise = model.stage_noise(header, bench.netlist, bench.vdd, frequency,
                                       bench.folder / "model/noise")
    measured = transistors["freq_hz"]

    print(f"model: {model.describe(point)}", file=sys.stderr)
    print(f"model code 16: {frequency:.1f} Hz, transistors {measured:.1f} Hz", file=sys.stderr)
    return {
        "step_max_pct": model.step_max_pct(point.frequencies),
        "agree_pct": abs(frequency / measured - 1) * 100,
        "best_code": model.best_code(point.frequencies),
        "f_mid_model_hz": frequency,
        "f_mid_extracted_hz": measured,
        "jitter_estimate_pct": model.jitter_estimate_pct(noise, current, frequency),
    }


if __name__ == "__main__":
    sys.exit(deck.command(figures))
