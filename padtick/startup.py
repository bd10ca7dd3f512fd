"""Start-up figures: bias settling, the first full-swing edge and the first cycles after it."""

import argparse
import sys

import numpy as np

from padtick import measure

LOW, HIGH = 0.1, 0.9

# cycles from the first rising edge in which every pulse is judged
CYCLES = 20

# last cycles of a record that give the settled period
TAIL = 3

# The startup deck runs on to this time when fewer than 21 edges have come. A record that long with
# no edge at all gives its end as the first edge, a lower bound that fails every start-up row.
SILENT_SPAN = 2e-3

# a cycle of the seven-stage ring is fourteen stage delays
STAGES_PER_PERIOD = 14

# IOSC is read on the ring's NMOS diode, which works in weak inversion. It counts as back within
# 20 mV of its settled level, which is about half the settled current.
RETURN_BAND = 0.02


def supply_settled(time, supply, level=0.9):
    """First time the supply reaches the given share of its final value."""
    final = supply[-1]
    above = np.nonzero(supply >= level * final)[0]
    if len(above) == 0:
        raise measure.MeasureError("the supply never reaches 90% of its final value")
    return time[above[0]]


def first_full_swing_edge(time, out, supply, after=None):
    """Time of the 50% crossing of the first output edge that runs from below 10% to above 90%
    of the final supply, or back, with both ends after the supply has settled and after the
    given time. An output that only follows the supply up during the ramp is no edge."""
    final = supply[-1]
    ready = supply_settled(time, supply)
    if after is not None:
        ready = max(ready, after)
    state, left = None, None
    for index in range(len(time)):
        level = out[index] / final
        now = "low" if level < LOW else "high" if level > HIGH else None
        if now is None:
            continue
        if state is not None and now != state and time[left] >= ready:
            return half_crossing(time[left:index + 1], out[left:index + 1], 0.5 * final)
        state, left = now, index
    raise measure.MeasureError("no full-swing output edge after the start")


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


# the first cycles

def edges(time, out, supply, after):
    """Rising and falling mid-supply crossings of the output after the given time."""
    final = supply[-1]
    rising, falling = measure.crossings(time, out, 0.5 * final, 0.1 * final)
    return rising[rising > after], falling[falling > after]


def settled_period(rising, cycles=TAIL):
    """Mean period of the last cycles. They must agree within measure.SETTLED, or the
    oscillator is still settling and there is no settled period to judge against."""
    if len(rising) < cycles + 1:
        raise measure.MeasureError(f"{len(rising)} rising edges, {cycles + 1} needed for the settled period")
    periods = np.diff(rising[-cycles - 1:])
    period = periods.mean()
    if periods.max() - periods.min() > measure.SETTLED * period:
        raise measure.MeasureError(f"the last {cycles} periods run from {periods.min():.6g} to "
                                   f"{periods.max():.6g} s, so the oscillator has not settled")
    return period


def pulses(rising, falling, cycles=CYCLES):
    """High and low times of the first cycles, from the first rising edge on."""
    if len(rising) < cycles + 1:
        raise measure.MeasureError(f"{len(rising)} rising edges, {cycles + 1} needed for {cycles} cycles")
    highs, lows = [], []
    for begin, end in zip(rising[:cycles], rising[1:cycles + 1]):
        inside = falling[(falling > begin) & (falling < end)]
        if len(inside) != 1:
            raise measure.MeasureError(f"{len(inside)} falling edges in the cycle from {begin:.6g} s")
        highs.append(inside[0] - begin)
        lows.append(end - inside[0])
    return np.array(highs), np.array(lows)


def shortest_pulse(rising, falling, period, cycles=CYCLES):
    """Shortest high or low time of the first cycles, as a share of the settled period."""
    highs, lows = pulses(rising, falling, cycles)
    return min(highs.min(), lows.min()) / period


def settling(rising, period, band=measure.SETTLED):
    """Rising edge from which every period stays within band of the settled period."""
    periods = np.diff(rising)
    outside = np.flatnonzero(np.abs(periods / period - 1) > band)
    if len(outside) == 0:
        return rising[0]
    return rising[outside[-1] + 1]


# RDY against IOSC

def ready_delay(time, iosc, rdy, start, settled, level):
    """Time from IOSC's first return to within RETURN_BAND of its settled level after start
    to RDY's first rise after start. It is negative when RDY comes first."""
    back, _ = measure.crossings(time, iosc, settled - RETURN_BAND, 0.1 * RETURN_BAND)
    back = back[back > start]
    if len(back) == 0:
        raise measure.MeasureError("IOSC never comes back near its settled level")
    ready, _ = measure.crossings(time, rdy, 0.5 * level, 0.1 * level)
    ready = ready[ready > start]
    if len(ready) == 0:
        raise measure.MeasureError("RDY never rises")
    return ready[0] - back[0]


def ready_stages(time, iosc, rdy, rising, period, start, level):
    """ready_delay in ring stage delays, against IOSC's mean over the cycles of the settled period."""
    settled = measure.mean(*measure.window(time, iosc, rising[-TAIL - 1], rising[-1]))
    return ready_delay(time, iosc, rdy, start, settled, level) / (period / STAGES_PER_PERIOD)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--out", default="v(out)")
    parser.add_argument("--supply", default="v(vdd)")
    parser.add_argument("--bias", default="v(xdut.iosc)")
    parser.add_argument("--ready", default="v(xdut.rdy)")
    options = parser.parse_args(argv)
    try:
        record = measure.read_transient(options.raw)
        time = record["time"]
        out = measure.vector(record, options.out)
        supply = measure.vector(record, options.supply)
        iosc = measure.vector(record, options.bias)
        rdy = measure.vector(record, options.ready)
        try:
            edge = first_full_swing_edge(time, out, supply)
        except measure.MeasureError:
            if time[-1] < SILENT_SPAN * (1 - 1e-6):
                raise
            print(f"no full-swing output edge in the {time[-1] * 1e6:.6g} us recorded: the figure is "
                  f"that span, a lower bound", file=sys.stderr)
            print(f"edge_us = {time[-1] * 1e6:.3f}")
            return 0
        bias = bias_settled(time, iosc)
        rising, falling = edges(time, out, supply, supply_settled(time, supply))
        period = settled_period(rising)
        pulse = shortest_pulse(rising, falling, period)
        settled = settling(rising, period)
        ready = ready_stages(time, iosc, rdy, rising, period, time[0], supply[-1])
    except (measure.MeasureError, measure.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bias_us = {bias * 1e6:.3f}")
    print(f"edge_us = {edge * 1e6:.3f}")
    print(f"pulse_pct = {pulse * 100:.2f}")
    print(f"settle_us = {settled * 1e6:.3f}")
    print(f"ready_stages = {ready:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
