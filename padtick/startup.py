"""Start-up figures from the startup bench's record: bias settling and the first full-swing edge."""

import argparse
import sys

import numpy as np

from padtick import measure

LOW, HIGH = 0.1, 0.9


def supply_settled(time, supply, level=0.9):
    """First time the supply reaches the given share of its final value."""
    final = supply[-1]
    above = np.nonzero(supply >= level * final)[0]
    if len(above) == 0:
        raise measure.MeasureError("the supply never reaches 90% of its final value")
    return time[above[0]]


def first_full_swing_edge(time, out, supply):
    """Time of the 50% crossing of the first output edge that runs from below 10% to above 90%
    of the final supply, or back, with both ends after the supply has settled. An output that
    only follows the supply up during the ramp is no edge."""
    final = supply[-1]
    ready = supply_settled(time, supply)
    state, left = None, None
    for index in range(len(time)):
        level = out[index] / final
        now = "low" if level < LOW else "high" if level > HIGH else None
        if now is None:
            continue
        if state is not None and now != state and time[left] >= ready:
            return half_crossing(time[left:index + 1], out[left:index + 1], 0.5 * final)
        state, left = now, index
    raise measure.MeasureError("no full-swing output edge after the supply ramp")


def half_crossing(time, signal, level):
    """Last crossing of level in a stretch that runs from one side to the other."""
    above = signal >= level
    step = np.flatnonzero(above[:-1] != above[1:])[-1]
    t0, t1, v0, v1 = time[step], time[step + 1], signal[step], signal[step + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def bias_settled(time, node, window=100e-6, band=4e-3):
    """Time after which the bias node stays within band of its mean over the last window.
    4 mV on the ring's NMOS diode in weak inversion is about 10% of its current."""
    final = np.mean(node[time >= time[-1] - window])
    outside = np.nonzero(np.abs(node - final) > band)[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        raise measure.MeasureError("the bias node never settles")
    return time[outside[-1] + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--out", default="v(out)")
    parser.add_argument("--supply", default="v(vdd)")
    parser.add_argument("--bias", default="v(xdut.iosc)")
    options = parser.parse_args(argv)
    try:
        record = measure.read_transient(options.raw)
        time = record["time"]
        edge = first_full_swing_edge(time, measure.vector(record, options.out), measure.vector(record, options.supply))
        bias = bias_settled(time, measure.vector(record, options.bias))
    except (measure.MeasureError, measure.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bias_us = {bias * 1e6:.3f}")
    print(f"edge_us = {edge * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
