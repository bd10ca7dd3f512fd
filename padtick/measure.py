"""Frequency, duty cycle, swing and supply current of the oscillator from an ngspice raw file."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class MeasureError(ValueError):
    pass


class EdgeCountError(MeasureError):
    """Too few rising edges in the record. It keeps those found, so a caller can size a longer run."""

    def __init__(self, message, rising):
        super().__init__(message)
        self.rising = rising


# raw file reader

HEADER = re.compile(rb"^([A-Za-z][A-Za-z. ]*):[ \t]*(.*?)[ \t]*$")


def read_plots(path):
    """Every plot of an ngspice raw file (binary or ASCII) as (name, {vector: array})."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        name, vectors, position = _read_plot(path, data, position)
        plots.append((name, vectors))
    return plots


def _read_plot(path, data, position):
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data section")
        line = data[position:end].rstrip(b"\r")
        position = end + 1
        if not line.strip():
            continue
        match = HEADER.match(line)
        if not match:
            raise RawFileError(f"{path}: unreadable header line {line[:60]!r}")
        key = match[1].decode().strip().lower()
        if key == "variables":
            count = _count(path, fields, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                line = data[position:end]
                position = end + 1
                words = line.split()
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: bad variable line {line[:60]!r}")
                names.append(words[1].decode(errors="replace").lower())
            continue
        if key in ("binary", "values"):
            break
        fields[key] = match[2].decode(errors="replace")

    flags = fields.get("flags", "real").lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data, only real transient data is read")
    if not names:
        raise RawFileError(f"{path}: no 'Variables:' section before the data")
    count = len(names)
    points = _count(path, fields, "no. points")

    # A transient plot holds every vector at every point, so unpadded data reads the same.
    if key == "binary":
        size = 8 * count * points
        if position + size > len(data):
            raise RawFileError(f"{path}: binary data truncated ({len(data) - position} of {size} bytes)")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        position += size
    else:
        table, position = _read_values(path, data, position, count, points)

    table = table.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds values that are not finite numbers")
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    return fields.get("plotname", ""), vectors, position


def _count(path, fields, key):
    text = fields.get(key, "").strip()
    if not text.isdigit():
        raise RawFileError(f"{path}: missing or bad '{key}' line")
    return int(text)


def _read_values(path, data, position, count, points):
    # values run until the next plot's title line or the end of the file
    following = re.compile(rb"^Title:", re.M).search(data, position)
    end = following.start() if following else len(data)
    words = data[position:end].split()
    needed = points * (count + 1)
    if len(words) < needed:
        raise RawFileError(f"{path}: ASCII data truncated ({len(words)} of {needed} numbers)")
    if len(words) > needed:
        raise RawFileError(f"{path}: ASCII data has {len(words) - needed} numbers more than its header says")
    try:
        numbers = np.array([float(word) for word in words]).reshape(points, count + 1)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled ASCII data ({error})") from None
    if not np.array_equal(numbers[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: ASCII point numbers out of sequence")
    return numbers[:, 1:].ravel(), end


def read_transient(path):
    """The transient plot of a raw file, with time as its first vector."""
    for name, vectors in read_plots(path):
        if name.lower().startswith("transient") and "time" in vectors:
            time = vectors["time"]
            if len(time) < 2:
                raise RawFileError(f"{path}: transient holds fewer than two points")
            if np.any(np.diff(time) < 0):
                raise RawFileError(f"{path}: time runs backwards")
            return vectors
    raise RawFileError(f"{path}: no transient plot")


def vector(vectors, name):
    """A vector by its ngspice name, also found under the older names (out, vsup#branch)."""
    name = name.lower()
    aliases = [name]
    match = re.fullmatch(r"([vi])\((.+)\)", name)
    if match:
        aliases.append(match[2] if match[1] == "v" else f"{match[2]}#branch")
    for alias in aliases:
        if alias in vectors:
            return vectors[alias]
    raise MeasureError(f"no vector {name} in the raw file (it holds {', '.join(vectors)})")


# edges

def crossings(time, signal, level, hysteresis):
    """Rising and falling crossings of level, interpolated linearly.

    A crossing counts only once the signal has left the band level +- hysteresis on the other
    side, so ripple near the threshold does not make extra edges.
    """
    state = np.where(signal > level + hysteresis, 1, np.where(signal < level - hysteresis, -1, 0))
    settled = np.flatnonzero(state)
    sides = state[settled]
    changes = np.flatnonzero(sides[1:] != sides[:-1])

    rising, falling = [], []
    for change in changes:
        start, stop = settled[change], settled[change + 1]
        segment = signal[start:stop + 1]
        above = segment >= level
        if sides[change + 1] > 0:
            step = np.flatnonzero(~above[:-1] & above[1:])[-1]
        else:
            step = np.flatnonzero(above[:-1] & ~above[1:])[-1]
        i = start + step
        t0, t1, v0, v1 = time[i], time[i + 1], signal[i], signal[i + 1]
        edge = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if sides[change + 1] > 0 else falling).append(edge)
    return np.array(rising), np.array(falling)


def window(time, values, start, stop):
    """Samples between start and stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def mean(time, values):
    return np.trapezoid(values, time) / (time[-1] - time[0])


# figures

# cycles of one record agree within this share of their mean period
SETTLED = 0.01


def measure(vectors, skip=3, cycles=4, fraction=0.5, vdd=None,
            signal="v(out)", supply="v(vdd)", current="i(vsup)"):
    """freq_hz, duty_pct, swing_pct and iavg_na over cycles skip+1 to skip+cycles of the record."""
    if skip < 0 or cycles < 1:
        raise MeasureError("skip must be 0 or more and cycles 1 or more")
    time = vectors["time"]
    out = vector(vectors, signal)
    rail = vector(vectors, supply) if vdd is None else np.full_like(time, vdd)

    # threshold from the settled supply, the second half of the record
    settled = rail[time >= (time[0] + time[-1]) / 2]
    level = fraction * settled.mean()
    if level <= 0:
        raise MeasureError(f"supply is {settled.mean():.3g} V, so there is no threshold")
    rising, falling = crossings(time, out, level, 0.1 * settled.mean())

    needed = skip + cycles + 1
    if len(rising) < needed:
        raise EdgeCountError(f"{len(rising)} rising edges, {needed} needed "
                             f"(skip {skip}, measure {cycles})", rising)
    edges = rising[skip:needed]
    start, stop = edges[0], edges[-1]
    period = (stop - start) / cycles

    # A ring that started with more than one edge runs fast at first and slows as the edges
    # merge, so a record whose cycles differ is refused rather than read.
    periods = np.diff(edges)
    if (periods.max() - periods.min()) > SETTLED * period:
        raise MeasureError(f"cycle periods run from {periods.min():.6g} to {periods.max():.6g} s, "
                           f"so the oscillator has not settled")

    highs = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the cycle from {begin:.6g} s")
        highs.append((inside[0] - begin) / (end - begin))

    span, levels = window(time, out, start, stop)
    span, rails = window(time, rail, start, stop)
    figures = {
        "freq_hz": 1 / period,
        "duty_pct": 100 * np.mean(highs),
        "swing_pct": 100 * (levels.max() - levels.min()) / mean(span, rails),
    }
    if current:
        span, supplied = window(time, vector(vectors, current), start, stop)
        figures["iavg_na"] = -1e9 * mean(span, supplied)
    return {name: float(value) for name, value in figures.items()}


def measure_file(path, **options):
    return measure(read_transient(path), **options)


def report(compute, digits=6):
    """Prints the figures that compute returns as 'name = value' lines and gives 0, or prints
    its measure error and gives 1: the exit code of a measuring command."""
    try:
        figures = compute()
    except (RawFileError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padtick.measure",
                                     description="Figures of the oscillator output in an ngspice raw file.")
    parser.add_argument("raw", help="ngspice raw file, binary or ASCII")
    parser.add_argument("--skip", type=int, default=3, help="full cycles skipped after the record starts")
    parser.add_argument("--cycles", type=int, default=4, help="cycles measured")
    parser.add_argument("--fraction", type=float, default=0.5, help="threshold as a fraction of the supply")
    parser.add_argument("--vdd", type=float, help="supply in V, when the file holds no supply vector")
    parser.add_argument("--signal", default="v(out)")
    parser.add_argument("--supply", default="v(vdd)")
    parser.add_argument("--current", default="i(vsup)")
    options = parser.parse_args(argv)

    return report(lambda: measure_file(options.raw, skip=options.skip, cycles=options.cycles,
                                       fraction=options.fraction, vdd=options.vdd,
                                       signal=options.signal, supply=options.supply,
                                       current=options.current), digits=8)


if __name__ == "__main__":
    sys.exit(main())
