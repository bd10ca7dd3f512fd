"""The oscillator at typical: frequency, duty cycle and current, and a waveform plot."""

import sys
from pathlib import Path

from padtick import measure, spice

FOLDER = spice.ROOT / "build/osc"


def main():
    title, body = (spice.ROOT / "benches/osc.sp").read_text().split("\n", 1)
    body = body.replace(".include ../cells/", f".include {spice.ROOT}/cells/")
    spice.run(f"{title}\n{spice.corner_header('tt')}{body}", FOLDER, "osc")
    record = measure.read_transient(FOLDER / "osc.raw")
    figures = measure.measure(record, skip=1, cycles=3)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3))
    axes.plot(record["time"] * 1e6, measure.vector(record, "v(out)"), linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"tt, 27 C, 1.2 V, code 16: {figures['freq_hz'] / 1e3:.3f} kHz")
    figure.tight_layout()
    figure.savefig(FOLDER / "osc.png", dpi=100)
    print(f"plot: {FOLDER / 'osc.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
