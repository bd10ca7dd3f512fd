"""Enable-mode figures from the standby, enable, restart and dip records, and the enable and
restart decks run as command benches."""

import argparse
import os
import re
import sys

import numpy as np

from padtick import deck, measure, spice, startup

# IOSC this far below its live level is about two decades of current, so the loop counts as stopped
STOP_DROP = 0.15

# The restart and dip decks run on this long after the return when no edge comes. It is longer
# than the 1000 us of the restart and dip_restart rows, so a span given in place of an edge fails them.
SILENT_SPAN = 1.2e-3

# Step ceilings tried in turn. The kit's MOS models stop a run now and then on a time step too
# small at VDD while ENB switches or RDY rises. Which runs stop moves with the ceiling (three of
# the 20 enable runs at 50 ns, three others at 40 ns), so a stopped run is taken again at a finer one.
CEILINGS = ("50n", "40n", "25n")

CELLS = ".include ../cells/padtick.spice"
TRAN = re.compile(r"^(\s*tran\s+)\S+", re.M)


def standby_current(time, current, window=1e-3, drift=0.02, floor=0.1e-9):
    """Mean current over the last window of the record. The window before it must agree within
    drift or floor, whichever is larger. The nodes that EN leaves floating leak to their levels
    over milliseconds, and at 0 C the current still moves by about 0.1 nA between 2 and 20 ms,
    so a current that small is held to the absolute floor instead."""
    stop = time[-1]
    if stop - 2 * window < time[0]:
        raise measure.MeasureError(f"the record holds {stop - time[0]:.6g} s, two windows of {window:.6g} s needed")
    late = measure.mean(*measure.window(time, current, stop - window, stop))
    early = measure.mean(*measure.window(time, current, stop - 2 * window, stop - window))
    if abs(late - early) > max(drift * abs(late), floor):
        raise measure.MeasureError(f"the current moves from {early:.4g} to {late:.4g} A between the last "
                                   f"two windows, so it has not settled")
    return late


def only_edge(edges, kind, signal):
    if len(edges) != 1:
        raise measure.MeasureError(f"{len(edges)} {kind} edges of {signal}, one expected")
    return edges[0]


def signal_edges(time, signal, level):
    """Rising and falling crossings of half the given level, with a tenth of it as hysteresis."""
    return measure.crossings(time, signal, 0.5 * level, 0.1 * level)


def stop_figures(time, out, rising, fall, period, level):
    """Time from EN's fall until OUT is below 10% of the supply, in periods, and the count of
    rising edges after the fall. The record must run on for a period after the fall."""
    if time[-1] - fall < period:
        raise measure.MeasureError("the record ends less than a period after EN falls")
    after = time >= fall
    low = np.flatnonzero(after & (out < startup.LOW * level))
    if len(low) == 0:
        raise measure.MeasureError("OUT never goes low after EN falls")
    first = low[0]
    dropped = fall
    if after[first - 1]:
        dropped = startup.half_crossing(time[first - 1:first + 1], out[first - 1:first + 1], startup.LOW * level)
    return (dropped - fall) / period, int(np.sum(rising > fall))


def enable_figures(record, out="v(out)", supply="v(vdd)", en="v(en)", rdy="v(xdut.rdy)", iosc="v(xdut.iosc)"):
    time = record["time"]
    output = measure.vector(record, out)
    rail = measure.vector(record, supply)
    level = rail[-1]
    rises, falls = signal_edges(time, measure.vector(record, en), level)
    start = only_edge(rises, "rising", en)
    fall = only_edge(falls, "falling", en)
    if fall <= start:
        raise measure.MeasureError("EN falls before it rises")

    edge = startup.first_full_swing_edge(time, output, rail, after=start)
    rising, falling = startup.edges(time, output, rail, start)
    running = rising[rising < fall]
    period = startup.settled_period(running)
    pulse = startup.shortest_pulse(running, falling[falling < fall], period)
    settled = startup.settling(running, period)
    ready = startup.ready_stages(time, measure.vector(record, iosc), measure.vector(record, rdy),
                                 running, period, start, level)

    periods, added = stop_figures(time, output, rising, fall, period, level)
    return {
        "edge_us": 1e6 * (edge - start),
        "pulse_pct": 100 * pulse,
        "settle_us": 1e6 * (settled - start),
        "ready_stages": ready,
        "stop_periods": periods,
        "stop_edges": added,
    }


def edge_after_return(time, out, rail, back):
    """First full-swing output edge after the return at back. With none, a record that runs on
    for SILENT_SPAN after the return gives its end: the restart took longer than the whole span,
    and the figure is a lower bound. A shorter record, such as a run stopped on a time step too
    small, is an error."""
    try:
        return startup.first_full_swing_edge(time, out, rail, after=back)
    except measure.MeasureError:
        span = time[-1] - back
        if span < SILENT_SPAN * (1 - 1e-6):
            raise measure.MeasureError(f"no full-swing output edge in the {1e6 * span:.6g} us recorded "
                                       f"after the return, short of {1e6 * SILENT_SPAN:.6g} us")
        print(f"no full-swing output edge in the {1e6 * span:.6g} us recorded after the return: "
              f"the figure is that span, a lower bound", file=sys.stderr)
        return time[-1]


def restart_figures(record, out="v(out)", supply="v(vdd)", en="v(en)"):
    """First full-swing edge after EN returns from one low pulse."""
    time = record["time"]
    rail = measure.vector(record, supply)
    rises, falls = signal_edges(time, measure.vector(record, en), rail[-1])
    back = only_edge(rises, "rising", en)
    if only_edge(falls, "falling", en) >= back:
        raise measure.MeasureError("EN rises before it falls")
    edge = edge_after_return(time, measure.vector(record, out), rail, back)
    return {"edge_us": 1e6 * (edge - back)}


def dip_figures(record, cycles=0, out="v(out)", supply="v(vdd)", rdy="v(xdut.rdy)", iosc="v(xdut.iosc)"):
    """The rail dips once and returns. The loop counts as stopped while IOSC is more than
    STOP_DROP below its live level before the dip, and RDY counts as high above half the
    rail of the moment. With cycles, the pulses of that many cycles from the first rising
    edge after the return are judged against the settled period at the record's end, and
    RDY's rise is timed against IOSC's return from the dip."""
    time = record["time"]
    rail = measure.vector(record, supply)
    node = measure.vector(record, iosc)
    ready = measure.vector(record, rdy)
    final = rail[-1]
    bottom = rail.min()
    if bottom > 0.9 * final:
        raise measure.MeasureError("the supply does not dip")
    rises, falls = measure.crossings(time, rail, 0.5 * (final + bottom), 0.1 * (final - bottom))
    down = only_edge(falls, "falling", supply)
    back = only_edge(rises, "rising", supply)
    if back <= down:
        raise measure.MeasureError("the supply returns before it dips")

    falling = np.flatnonzero(rail < 0.99 * rail[0])
    if rail[0] < 0.9 * final or falling[0] < 2:
        raise measure.MeasureError("the record does not start on a settled rail, so IOSC's live level is unknown")
    live = measure.mean(time[:falling[0]], node[:falling[0]])

    stopped = (node < live - STOP_DROP) & (ready > 0.5 * rail)
    output = measure.vector(record, out)
    edge = edge_after_return(time, output, rail, back)
    inside = (time >= down) & (time <= back)
    figures = {
        "edge_us": 1e6 * (edge - back),
        "stopped_ready_us": 1e6 * np.trapezoid(stopped.astype(float), time),
        "drop_mv": 1e3 * (live - node[inside].min()),
        "bottom_v": bottom,
    }
    if cycles:
        rising, falling = startup.edges(time, output, rail, back)
        period = startup.settled_period(rising)
        figures["pulse_pct"] = 100 * startup.shortest_pulse(rising, falling, period, cycles)
        figures["ready_stages"] = startup.ready_stages(time, node, ready, rising, period, down, final)
    return figures


def standby_figures(record, current="i(vsup)"):
    time = record["time"]
    return {"current_na": -1e9 * standby_current(time, measure.vector(record, current))}


BENCHES = {
    "standby": standby_figures,
    "enable": enable_figures,
    "restart": restart_figures,
    "dip": dip_figures,
}

# bench parameters that signoff sets as SIGNOFF_<NAME> for a command bench
PARAMETERS = {"restart": ["width"]}


# the decks run as command benches

def command_deck(name, header, netlist, top, ceiling, parameters):
    """benches/NAME.sp with signoff's header and leaf netlist in place of the top file, its first
    tran at the given step ceiling, and the parameters set after the deck's own defaults."""
    text = (spice.ROOT / "benches" / f"{name}.sp").read_text()
    if CELLS not in text or not TRAN.search(text):
        raise spice.SimulationError(f"benches/{name}.sp has no '{CELLS}' or no tran line")
    text = text.replace(CELLS, f".include {header}\n.include {netlist}\n\n{top}")
    text = TRAN.sub(lambda match: match[1] + ceiling, text, count=1)
    settings = "".join(f".param {key}={value}\n" for key, value in parameters.items())
    body, end = text.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise spice.SimulationError(f"benches/{name}.sp does not close with .end")
    return deck.core_names(f"{body}\n{settings}.end\n", netlist)


def simulate(name, bench, parameters, run=spice.run):
    """The record of benches/NAME.sp. A run stopped on a time step too small is run again at the
    next ceiling, and any other failure, or the last ceiling's, is raised."""
    header = bench.header_file(bench.temp, bench.vdd)
    for ceiling in CEILINGS:
        try:
            run(command_deck(name, header, bench.netlist, bench.top, ceiling, parameters),
                bench.folder, f"{name}_{ceiling}", timeout=1800)
            return measure.read_transient(bench.folder / f"{name}.raw")
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or ceiling == CEILINGS[-1]:
                raise
            print(f"{name}: time step too small at a {ceiling}s ceiling, run again", file=sys.stderr)


def run_bench(name):
    def body(bench):
        parameters = {}
        for key in PARAMETERS.get(name, []):
            value = os.environ.get(f"SIGNOFF_{key.upper()}")
            if not value:
                raise spice.SimulationError(f"SIGNOFF_{key.upper()} is not set")
            parameters[key] = value
        return BENCHES[name](simulate(name, bench, parameters))
    return deck.command(body)


def whole(text):
    """A cycle count, which signoff may hand over as 20.0."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is no number") from None
    if value != int(value) or value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is no whole count")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padtick.enable", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("raw", nargs="?", help="a bench's record; without it the bench's deck is "
                        "run in signoff's surroundings as a command bench")
    # The dip deck's cycles parameter reaches its post script as SIGNOFF_CYCLES when a row sets it.
    parser.add_argument("--cycles", type=whole, default=os.environ.get("SIGNOFF_CYCLES", "0"),
                        help="dip only: cycles after the return whose pulses are judged")
    options = parser.parse_args(argv)
    if options.cycles and options.bench != "dip":
        parser.error("--cycles is for the dip bench only")
    if options.raw is None:
        return run_bench(options.bench)
    if options.bench == "dip":
        return measure.report(lambda: dip_figures(measure.read_transient(options.raw), options.cycles))
    return measure.report(lambda: BENCHES[options.bench](measure.read_transient(options.raw)))


if __name__ == "__main__":
    sys.exit(main())
