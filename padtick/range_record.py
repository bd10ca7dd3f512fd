"""The oscillator past the specification's range at every corner: trimmed code, first edge after
the supply ramp, enabled current and frequency error from -40 to 125 C, into doc/range_record.txt."""

import re
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor

from padtick import deck, drift, measure, model_records, spice, startup, trim

ROOT = spice.ROOT
BUILD = ROOT / "build/range"
NETLIST = model_records.NETLIST
RECORD = ROOT / "doc/range_record.txt"
STARTUP = ROOT / "benches/startup.sp"

CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
TEMPS = (-40.0, 0.0, 27.0, 70.0, 85.0, 125.0)
WORKERS = 4

# the startup deck stops by 2.2 ms and may run for many minutes at a slow point
STARTUP_TIMEOUT = 3600


def startup_deck(header, netlist, code, source=STARTUP):
    """benches/startup.sp on the given cells at a trim code."""
    text = source.read_text()
    lines = text.splitlines()
    include = [index for index, line in enumerate(lines) if re.match(r"\s*\.include\s+\S*padtick\.spice", line)]
    trims = [index for index, line in enumerate(lines) if re.match(r"rtrim[0-4]\s", line)]
    if len(include) != 1 or len(trims) != 5:
        raise ValueError(f"{source}: expected one include of the top cell and five trim resistors")

    lines[0] = f"{lines[0]}, trim code {code}"
    lines[include[0]] = f".include {header}\n.include {netlist}\n\n{deck.top_cell()}"
    for index in trims:
        bit = int(lines[index][5])
        level = "vdd" if code >> bit & 1 else "0"
        lines[index] = f"rtrim{bit} {level} trim{bit} 1k"
    return "\n".join(lines) + "\n"


def first_edge_us(raw):
    record = measure.read_transient(raw)
    time = record["time"]
    return 1e6 * startup.first_full_swing_edge(time, measure.vector(record, "v(out)"),
                                               measure.vector(record, "v(vdd)"))


# one corner's runs

def corner_bench(name):
    settings = spice.corners()[name]
    header = spice.header(settings["process"], drift.TRIM_TEMP, drift.TRIM_VDD,
                          settings["res"], settings["cap"])
    return deck.Bench(header, NETLIST.resolve(), BUILD / name, drift.TRIM_TEMP, drift.TRIM_VDD)


def search(name):
    try:
        bench = corner_bench(name)
        chosen, runs = drift.trimmed(bench)
        return name, bench, chosen, runs, None
    except Exception as error:
        traceback.print_exc()
        return name, None, None, None, model_records.reason(error)


def point(job):
    name, bench, chosen, temp, kind = job
    code, vdd = chosen.code, spice.corners()[name]["vdd"]
    try:
        if kind == "osc":
            expected = chosen.frequency * (1.5 if temp > drift.HOT_TEMP else 0.9)
            run = bench.simulate(code, temp, vdd, expected)
            return job, run, None
        folder = bench.folder / f"startup_{temp:g}C_{vdd:g}V"
        spice.run(startup_deck(bench.header_file(temp, vdd), bench.netlist, code), folder, "startup",
                  timeout=STARTUP_TIMEOUT)
        edge = first_edge_us(folder / "startup.raw")
        print(f"{name} startup at {temp:g} C, {vdd:g} V: {edge:.1f} us", file=sys.stderr)
        return job, {"edge_us": edge}, None
    except Exception as error:
        traceback.print_exc()
        return job, None, model_records.reason(error)


# the record

def table(title, unit, values, style):
    lines = [f"{title} ({unit})", "corner   " + "".join(f"{temp:>9g} C" for temp in TEMPS)]
    for name in CORNERS:
        cells = []
        for temp in TEMPS:
            value = values.get((name, temp))
            cells.append(f"{style.format(value):>11}" if value is not None else f"{'failed':>11}")
        lines.append(f"{name:8} " + "".join(cells))
    return lines


def record():
    source = model_records.netlist_source(NETLIST)
    with ThreadPoolExecutor(WORKERS) as pool:
        searches = list(pool.map(search, CORNERS))

        jobs, results = [], {}
        for name, bench, chosen, runs, failure in searches:
            if chosen is None:
                continue
            vdd = spice.corners()[name]["vdd"]
            for temp in TEMPS:
                if (temp, vdd) == (drift.TRIM_TEMP, drift.TRIM_VDD):
                    results[name, temp, "osc"] = runs[chosen.code]
                else:
                    jobs.append((name, bench, chosen, temp, "osc"))
                jobs.append((name, bench, chosen, temp, "startup"))
        outcomes = list(pool.map(point, jobs))

    failures = []
    for name, bench, chosen, runs, failure in searches:
        if failure:
            failures.append(f"{name} trim search: {failure}")
    for (name, bench, chosen, temp, kind), run, failure in outcomes:
        if failure:
            failures.append(f"{name} {kind} at {temp:g} C: {failure}")
        else:
            results[name, temp, kind] = run

    codes = {name: chosen.code for name, bench, chosen, runs, failure in searches if chosen}
    edges, currents, errors = {}, {}, {}
    for (name, temp, kind), run in results.items():
        if kind == "startup":
            edges[name, temp] = run["edge_us"]
        else:
            currents[name, temp] = run["iavg_na"]
            errors[name, temp] = (run["freq_hz"] / deck.TARGET_HZ - 1) * 100

    lines = [f"# Generated by padtick/range_record.py (make range) from ngspice runs of the whole "
             f"oscillator (the deck of the trim and drift benches) and of benches/startup.sp at the "
             f"trimmed code on the {source}, cells and layout at commit {model_records.commit()}.",
             "# Every corner at its own supply and passives. The code is chosen at 27 C, 1.2 V by the "
             "trim search from the model's code, and held at every temperature.",
             "",
             "Trimmed code at 27 C, 1.2 V",
             "corner   process  vdd_v  code  error_pct"]
    for name in CORNERS:
        settings = spice.corners()[name]
        chosen = next(chosen for other, bench, chosen, runs, failure in searches if other == name)
        if chosen is None:
            lines.append(f"{name:8} {settings['process']:7}  {settings['vdd']:5.2f}  failed")
            continue
        lines.append(f"{name:8} {settings['process']:7}  {settings['vdd']:5.2f}  {chosen.code:4d}  "
                     f"{trim.error_pct(chosen.frequency):9.3f}")
    lines += [""] + table("First full-swing edge after the 100 us supply ramp", "us", edges, "{:.0f}")
    lines += [""] + table("Supply current enabled, 30 fF on OUT", "nA", currents, "{:.1f}")
    lines += [""] + table("Frequency error against 32.768 kHz", "%", errors, "{:+.2f}")
    if failures:
        lines += ["", "Failed runs"] + failures
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD} with codes {codes}")
    if failures:
        print(f"{len(failures)} runs failed:\n" + "\n".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(record())
