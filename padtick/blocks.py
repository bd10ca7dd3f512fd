"""Supply current of each block over whole oscillator cycles, from the current bench's record."""

import argparse
import sys

from padtick import measure

BLOCKS = {"core": "i(vcore)", "osc": "i(vosc)"}


def split(vectors, skip=1, cycles=3):
    """Average current of each block and of the whole supply in nA, over the same cycles of OUT."""
    figures = {}
    for block, current in BLOCKS.items():
        figures[f"{block}_na"] = measure.measure(vectors, skip=skip, cycles=cycles, current=current)["iavg_na"]
    figures["total_na"] = measure.measure(vectors, skip=skip, cycles=cycles)["iavg_na"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padtick.blocks", description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--skip", type=int, default=1)
    parser.add_argument("--cycles", type=int, default=3)
    options = parser.parse_args(argv)
    return measure.report(lambda: split(measure.read_transient(options.raw), options.skip, options.cycles))


if __name__ == "__main__":
    sys.exit(main())
