"""The datasheet's enable waveform: EN, RDY and OUT from one record of the enable bench."""

import argparse
import sys

from padtick import measure


def plot(raw, png, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    record = measure.read_transient(raw)
    time = record["time"] * 1e6
    signals = [("EN", "v(en)"), ("RDY", "v(xdut.rdy)"), ("OUT", "v(out)")]
    figure, axes = pyplot.subplots(len(signals), 1, figsize=(6.4, 3.6), sharex=True)
    for axis, (label, name) in zip(axes, signals):
        axis.plot(time, measure.vector(record, name), linewidth=0.7)
        axis.set_ylabel(f"{label} (V)")
        axis.set_ylim(-0.1, 1.35)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padtick.enable_plot", description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--title", default="enable bench, tt, 27 C, 1.2 V, code 16")
    options = parser.parse_args(argv)
    try:
        plot(options.raw, options.png, options.title)
    except (measure.MeasureError, measure.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
