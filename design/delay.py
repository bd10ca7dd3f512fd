#!/usr/bin/env python3
"""Delay tables of the starved ring stage and frequency tables of ptk_osc."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from padtick import spice

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/ring"
TABLE = ROOT / "design/delay_table.txt"
PLOT = ROOT / "doc/ring_delay.png"

# The IOSC node stops the run with 'timestep too small' at a fast buffer edge unless Newton may
# take many iterations there (itl4), and looser tolerances fail the same way.
OPTIONS = ".option method=gear reltol=1e-4 itl4=1000"
# It still happens now and then, at random points of a run and only with the kit's gate current on.
# A rerun with a smaller step ceiling passes, so a run falls back along these.
STEP_CEILINGS = (0.3e-6, 0.2e-6, 0.15e-6)
TEMPS = (0, 27, 70)
SUPPLIES = (1.14, 1.2, 1.26)
CURRENTS = (40e-9, 60e-9, 80e-9)
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
TARGET_HZ = 33.75e3
LOAD = 30e-15
STAGES = 7
RATIO = 2
PARALLEL = 2


def stage_capacitance():
    """MIM of one ring stage, read from the cell."""
    text = (ROOT / "cells/ptk_ring_stage.spice").read_text()
    found = re.search(r"^xc OUT VSS cap_cmim w=([0-9.]+)u l=([0-9.]+)u", text, re.M)
    return 1.5e-15 * float(found[1]) * float(found[2])


def corner(process, temp, vdd, seed=None):
    passive = PASSIVES[process]
    return spice.header(process, temp, vdd, passive, passive, seed=seed)


def cells(*names):
    return "".join(f".include {ROOT}/cells/{name}.spice\n" for name in names)


# edge measures shared by the ring benches
def edge_measures(node, vdd, first, cycles):
    lines = [f"meas tran start when v({node})={vdd / 2} rise={first}",
             f"meas tran stop when v({node})={vdd / 2} rise={first + cycles}"]
    for k in range(cycles):
        lines.append(f"meas tran up{k} when v({node})={vdd / 2} rise={first + k}")
        lines.append(f"meas tran down{k} when v({node})={vdd / 2} fall=1 td=$&up{k}")
    return lines


def edge_figures(found, cycles):
    period = (found["stop"] - found["start"]) / cycles
    high = np.mean([found[f"down{k}"] - found[f"up{k}"] for k in range(cycles)])
    return 1 / period, 100 * high / period


def simulate(deck, name, keys):
    """Run a deck and return its measures, or None when a measure is missing."""
    for step in (None, *STEP_CEILINGS):
        if step:
            deck = re.sub(r"^(tran \S+ \S+ 0) \S+$", rf"\1 {step}", deck, flags=re.M)
        try:
            found = spice.values(spice.run(deck, BUILD / name, name))
            break
        except spice.SimulationError as error:
            if "Timestep too small" in str(error) and step != STEP_CEILINGS[-1]:
                continue
            # a record too short for its measures is answered by a longer run, not an error
            if re.search(r"^Error: measure", (BUILD / name / f"{name}.log").read_text(), re.M):
                return None
            raise
    found["step"] = step or 0
    return found if all(key in found for key in keys) else None


# ptk_osc, IOSC from an ideal bench source
REFERENCE = ["xpd0a"]
BUFFER = ["xbuf.xps", "xbuf.xpr", "xbuf.xpg", "xbuf.xpo"]


def probe(device):
    return f"@n.xosc.{device}.nsg13_lv_pmos[ids]"


def ring_deck(current, process, temp, vdd, seed, stop, passive=None):
    cycles = 6
    passive = passive or PASSIVES[process]
    lines = [f"ring and buffer {current * 1e9:.0f} nA {process} {temp} C {vdd} V",
             spice.header(process, temp, vdd, passive, passive, seed=seed) + OPTIONS,
             cells("ptk_osc"),
             f"vosc vddo 0 pwl(0 0 10u {vdd})",
             f"vref vddi 0 pwl(0 0 10u {vdd})",
             f"iosc vddi iosc {current}",
             "* RDY high from the reference supply, so its gate current is not in the oscillator's",
             "rrdy vddi rdy 1k",
             "xosc vddo 0 iosc rdy out ptk_osc",
             f"cload out 0 {LOAD}",
             ".control",
             f"save v(out) i(vosc) {' '.join(probe(name) for name in REFERENCE + BUFFER)}",
             f"tran 0.2u {stop} 0 1u",
             *edge_measures("out", vdd, 3, cycles),
             "* the buffer's share from its PMOS sources, as ring and buffer share one supply",
             f"let buffer = {' + '.join(f'abs({probe(name)})' for name in BUFFER)}",
             "meas tran iosc avg i(vosc) from=$&start to=$&stop",
             "meas tran ibuf avg buffer from=$&start to=$&stop",
             f"meas tran ireference avg {probe(REFERENCE[0])} from=$&start to=$&stop",
             "meas tran vmax max v(out) from=$&start to=$&stop",
             "meas tran vmin min v(out) from=$&start to=$&stop",
             "let buf_na = 1e9 * ibuf",
             "let ring_na = -1e9 * iosc - buf_na",
             "let reference_na = 3e9 * abs(ireference)",
             "let high = vmax",
             "let low = vmin",
             "print ring_na buf_na reference_na high low",
             ".endc", ".end", ""]
    return "\n".join(lines), cycles


def ring_point(current=60e-9, process="tt", temp=27, vdd=1.2, seed=None, name=None, passive=None):
    """Frequency, duty, swing and supply split of ring and buffer at one point."""
    name = name or f"ring_{current * 1e9:.0f}_{process}_{temp}_{vdd}_{seed}_{passive}"
    stop = 10.5 / (TARGET_HZ * current / 60e-9)
    for attempt in range(3):
        deck, cycles = ring_deck(current, process, temp, vdd, seed, stop, passive)
        started = time.time()
        found = simulate(deck, name, ["stop", f"down{cycles - 1}", "ring_na"])
        if found:
            frequency, duty = edge_figures(found, cycles)
            return dict(current=current, process=process, temp=temp, vdd=vdd, seed=seed,
                        passive=passive or PASSIVES[process], step=found["step"],
                        f=frequency, duty=duty, swing=100 * (found["high"] - found["low"]) / vdd,
                        ring=found["ring_na"], buf=found["buf_na"],
                        reference=found["reference_na"], seconds=time.time() - started)
        stop *= 1.6
    raise spice.SimulationError(f"{name}: too few output edges")


# start from a 100 us supply ramp, IOSC rising late and slowly as a starting bias would
def start_deck(process, temp, vdd):
    passive = PASSIVES[process]
    lines = [f"ring start {process} {temp} C {vdd} V",
             spice.header(process, temp, vdd, passive, passive) + OPTIONS,
             cells("ptk_osc"),
             f"vdd vdd 0 pwl(0 0 100u {vdd})",
             "iosc vdd iosc pwl(0 0 150u 0 350u 60n)",
             "* RDY tied to the rail, so the hold is off and the start is the ring's own",
             "rrdy vdd rdy 1k",
             "xosc vdd 0 iosc rdy out ptk_osc",
             f"cload out 0 {LOAD}",
             ".control", "save v(out)", "tran 0.5u 700u 0 1u",
             f"meas tran first when v(out)={0.9 * vdd} rise=1 td=100u",
             f"meas tran third when v(out)={0.9 * vdd} rise=3 td=100u",
             ".endc", ".end", ""]
    return "\n".join(lines)


def start_point(process, temp, vdd):
    found = simulate(start_deck(process, temp, vdd), f"start_{process}_{temp}_{vdd}", ["first", "third"])
    return dict(process=process, temp=temp, vdd=vdd, first=found and found["first"],
                third=found and found["third"])


# one stage between a driving stage and a loading stage
def stage_deck(current, temp, vdd, stage):
    half = 60e-6
    lines = [f"starved stage {current * 1e9:.0f} nA {temp} C {vdd} V",
             corner("tt", temp, vdd) + OPTIONS,
             cells("ptk_ring_stage"),
             f"vdd vdd 0 {vdd}",
             f"in vdd vbn {current}",
             "xnd vbn vbn 0 0 sg13_lv_nmos w=2u l=10u",
             f"ip vbp 0 {current / RATIO}",
             "xpd vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u",
             f"vin a 0 pulse(0 {vdd} 20u 1u 1u {half} {2 * half})",
             f"xdrive vdd 0 a b vbn vbp {stage}",
             f"xstage vdd 0 b c vbn vbp {stage}",
             f"xload vdd 0 c d vbn vbp {stage}",
             ".control",
             "save v(b) v(c)",
             f"tran 0.05u {20e-6 + 2 * half + 30e-6} 0 0.2u",
             f"meas tran inrise when v(b)={vdd / 2} rise=1",
             f"meas tran outfall when v(c)={vdd / 2} fall=1",
             f"meas tran infall when v(b)={vdd / 2} fall=1",
             f"meas tran outrise when v(c)={vdd / 2} rise=1",
             f"meas tran slow1 when v(b)={0.2 * vdd} rise=1",
             f"meas tran slow2 when v(b)={0.8 * vdd} rise=1",
             f"meas tran fast1 when v(b)={0.8 * vdd} fall=1",
             f"meas tran fast2 when v(b)={0.2 * vdd} fall=1",
             ".endc", ".end", ""]
    return "\n".join(lines)


def stage_point(current, temp, vdd):
    name = f"stage_{current * 1e9:.0f}_{temp}_{vdd}"
    keys = ["inrise", "outfall", "infall", "outrise", "slow2", "fast2"]
    found = simulate(stage_deck(current, temp, vdd, "ptk_ring_stage"), name, keys)
    if found is None:
        raise spice.SimulationError(f"{name}: missing edges")
    fall = found["outfall"] - found["inrise"]
    rise = found["outrise"] - found["infall"]
    return dict(current=current, temp=temp, vdd=vdd, fall=fall, rise=rise,
                edge_up=found["slow2"] - found["slow1"], edge_down=found["fast2"] - found["fast1"],
                f=1 / (STAGES * (fall + rise)))


# candidate rings of N stages and starving ratio r, biased from bench diodes
def candidate_deck(stages, ratio, temp, vdd, current=60e-9):
    lines = [f"candidate ring N {stages} ratio {ratio} {temp} C {vdd} V",
             corner("tt", temp, vdd) + OPTIONS,
             cells("ptk_ring_stage"),
             f"vdd vdd 0 pwl(0 0 10u {vdd})",
             f"vref vddi 0 pwl(0 0 10u {vdd})",
             f"in vddi vbn {current}",
             "xnd vbn vbn 0 0 sg13_lv_nmos w=2u l=10u",
             f"ip vbp 0 {current / ratio}",
             "xpd vbp vbp vddi vddi sg13_lv_pmos w=2u l=10u"]
    for k in range(stages):
        lines.append(f"xs{k} vdd 0 r{k} r{(k + 1) % stages} vbn vbp ptk_ring_stage")
    # a symmetric ring can sit at its metastable point in a noiseless run, so load one node
    lines.append("cbuffer r0 0 5f")
    lines += [".control", "save v(r0) i(vdd)", "tran 0.2u 500u 0 1u",
              *edge_measures("r0", vdd, 4, 6),
              "meas tran istage avg i(vdd) from=$&start to=$&stop",
              "let stage_na = -1e9 * istage", "print stage_na", ".endc", ".end", ""]
    return "\n".join(lines)


def candidate(stages, ratio):
    rows = {}
    for temp, vdd in [(27, 1.2), (0, 1.2), (70, 1.2), (27, 1.14), (27, 1.26)]:
        name = f"candidate_{stages}_{ratio}_{temp}_{vdd}"
        found = simulate(candidate_deck(stages, ratio, temp, vdd), name, ["stop", "down5", "stage_na"])
        if found is None:
            raise spice.SimulationError(f"{name}: too few edges in 500 us")
        frequency, duty = edge_figures(found, 6)
        rows[temp, vdd] = (frequency, duty, found["stage_na"])
    nominal = rows[27, 1.2][0]
    return dict(stages=stages, ratio=ratio, f=nominal, duty=rows[27, 1.2][1], stage=rows[27, 1.2][2],
                per_kelvin=100 * (rows[70, 1.2][0] - rows[0, 1.2][0]) / nominal / 70,
                per_volt=100 * (rows[27, 1.26][0] - rows[27, 1.14][0]) / nominal / 0.12)


def parallel(function, jobs):
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def slopes(points, process, current=60e-9):
    grid = {(p["temp"], p["vdd"]): p["f"] for p in points
            if p["process"] == process and p["current"] == current}
    nominal = grid[27, 1.2]
    per_kelvin = {v: 100 * (grid[70, v] - grid[0, v]) / nominal / 70 for v in SUPPLIES}
    per_volt = {t: 100 * (grid[t, 1.26] - grid[t, 1.14]) / nominal / 0.12 for t in TEMPS}
    return per_kelvin, per_volt


def plot(points, processes):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def curve(process, vdd):
        row = sorted((p["temp"], p["f"]) for p in points if p["process"] == process
                     and p["vdd"] == vdd and p["current"] == 60e-9)
        return [r[0] for r in row], [r[1] / 1e3 for r in row]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.6), sharey=True)
    for vdd, colour in zip(SUPPLIES, ("tab:blue", "tab:green", "tab:red")):
        left.plot(*curve("tt", vdd), marker="o", color=colour, label=f"{vdd} V")
    left.set_title("tt")
    for process in processes:
        right.plot(*curve(process, 1.2), marker="o", label=process)
    right.set_title("1.2 V, process corners")
    for axes in (left, right):
        axes.axhline(TARGET_HZ / 1e3, color="grey", lw=0.8)
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    left.set_ylabel("frequency at OUT (kHz)")
    figure.suptitle("ptk_osc at IOSC = 60 nA, 30 fF on OUT", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", action="store_true", help="one ring run at tt and stop")
    parser.add_argument("--processes", default="tt,ss,ff,sf,fs")
    parser.add_argument("--samples", type=int, default=20)
    args = parser.parse_args()

    if args.nominal:
        print(ring_point())
        return
    processes = args.processes.split(",")
    out = ["# Generated by design/delay.py from ngspice runs of cells/ptk_osc.spice and the cells it includes.", ""]

    # candidates: N and starving ratio
    jobs = [(n, r) for n in (5, 7, 9) for r in (1, 2, 3)] + [(7, 2.5), (7, 4)]
    out += ["Candidate rings of ptk_ring_stage at 60 nA, tt, biased by bench diodes, no buffer",
            "(ratio is pull-down over pull-up current, duty at a ring node, N C_mim scaled to 33.75 kHz)",
            "N  ratio  f_kHz   duty_pct  stage_nA  NC_mim_fF  %/K     %/V"]
    for c in parallel(candidate, jobs):
        scaled = c["f"] / TARGET_HZ * c["stages"] * stage_capacitance() * 1e15
        out.append(f"{c['stages']}  {c['ratio']:<5}  {c['f'] / 1e3:6.2f}  {c['duty']:8.2f}  {c['stage']:8.1f}"
                   f"  {scaled:9.0f}  {c['per_kelvin']:+.3f}  {c['per_volt']:+.1f}")
    print("\n".join(out), flush=True)

    # one stage between stages, tt
    jobs = [(i, t, v) for i in CURRENTS for t in TEMPS for v in SUPPLIES]
    out += ["", "One ptk_ring_stage driven by a stage and loaded by a stage, tt (delays at VDD/2, edges 20-80%)",
            "(a negative delay means the output moved before its input reached VDD/2)",
            "I_nA  T_C  VDD   tfall_us  trise_us  edge_up_us  edge_down_us  f_7stage_kHz"]
    for s in parallel(stage_point, jobs):
        out.append(f"{s['current'] * 1e9:4.0f}  {s['temp']:3d}  {s['vdd']:.2f}  {s['fall'] * 1e6:8.3f}  "
                   f"{s['rise'] * 1e6:8.3f}  {s['edge_up'] * 1e6:10.3f}  {s['edge_down'] * 1e6:12.3f}"
                   f"  {s['f'] / 1e3:12.2f}")
    print("\n".join(out[-len(jobs) - 2:]), flush=True)

    # ring with buffer
    jobs = [(i, "tt", t, v) for i in CURRENTS for t in TEMPS for v in SUPPLIES]
    jobs += [(60e-9, p, t, v) for p in processes if p != "tt" for t in TEMPS for v in SUPPLIES]
    points = parallel(ring_point, jobs)
    out += ["", "ptk_osc, IOSC from a bench source, 30 fF on OUT",
            "(ring_nA is the oscillator's VDD current without IOSC and the buffer, buffer_nA the buffer's PMOS sources,",
            "reference_nA the ring's PMOS diode branch, run_s the",
            "wall time of one transient, step_us the step ceiling a run fell back to, 0 when none)",
            "corner  I_nA  T_C  VDD   f_kHz   duty_pct  swing_pct  ring_nA  reference_nA  buffer_nA  run_s  step_us"]
    for p in points:
        out.append(f"{p['process']:6}  {p['current'] * 1e9:4.0f}  {p['temp']:3d}  {p['vdd']:.2f}  "
                   f"{p['f'] / 1e3:6.2f}  {p['duty']:8.2f}  {p['swing']:9.1f}  {p['ring']:7.1f}  "
                   f"{p['reference']:12.1f}  {p['buf']:9.1f}  {p['seconds']:5.1f}  {p['step'] * 1e6:7.2f}")
    out += ["", "Slopes at 60 nA (frequency, per nominal at 27 C and 1.2 V)",
            "corner  %/K_1.14V  %/K_1.2V  %/K_1.26V  %/V_0C  %/V_27C  %/V_70C"]
    for process in processes:
        per_kelvin, per_volt = slopes(points, process)
        out.append(f"{process:6}  " + "  ".join(f"{per_kelvin[v]:+8.4f}" for v in SUPPLIES) + "  "
                   + "  ".join(f"{per_volt[t]:+7.1f}" for t in TEMPS))
    print("\n".join(out[-len(points) - len(processes) - 5:]), flush=True)
    plot(points, processes)

    # trim range and crossings
    jobs = [(i, p, t, v) for i in (30e-9, 100e-9) for p, t, v in
            [("tt", 27, 1.2), ("ss", 0, 1.14), ("ff", 70, 1.26), ("ff", 70, 1.14), ("ss", 0, 1.26)]]
    jobs += [(60e-9, "ss", 0, 1.14, None, None, "bcs"), (60e-9, "ff", 70, 1.26, None, None, "wcs")]
    ends = parallel(ring_point, jobs)
    out += ["", "Ends of the trim range and crossings, 30 fF on OUT",
            "process  passives  I_nA  T_C  VDD   f_kHz   duty_pct  swing_pct  ring_nA  buffer_nA"]
    for p in ends:
        out.append(f"{p['process']:7}  {p['passive']:8}  {p['current'] * 1e9:4.0f}  {p['temp']:3d}  {p['vdd']:.2f}  "
                   f"{p['f'] / 1e3:6.2f}  {p['duty']:8.2f}  {p['swing']:9.1f}  {p['ring']:7.1f}  {p['buf']:9.1f}")
    print("\n".join(out[-len(ends) - 2:]), flush=True)

    # start-up
    jobs = [("tt", 27, 1.2), ("ss", 0, 1.14), ("ff", 70, 1.26), ("ss", 70, 1.14), ("ff", 0, 1.26)]
    starts = parallel(start_point, jobs)
    out += ["", "Start from a 100 us supply ramp, IOSC rising 0 to 60 nA from 150 to 350 us, no initial condition",
            "process  T_C  VDD   first_full_swing_edge_us  third_edge_us"]
    for p in starts:
        first = f"{p['first'] * 1e6:24.1f}" if p["first"] else f"{'none':>24}"
        third = f"{p['third'] * 1e6:13.1f}" if p["third"] else f"{'none':>13}"
        out.append(f"{p['process']:7}  {p['temp']:3d}  {p['vdd']:.2f}  {first}  {third}")
    print("\n".join(out[-len(starts) - 2:]), flush=True)

    # mismatch at a fixed current
    if args.samples:
        seeds = [(60e-9, "tt", 27, 1.2, seed) for seed in range(1, args.samples + 1)]
        samples = parallel(ring_point, seeds)
        frequencies = np.array([s["f"] for s in samples])
        duties = np.array([s["duty"] for s in samples])
        out += ["", f"Mismatch at 60 nA, tt, seeds 1 to {args.samples}",
                f"f mean {frequencies.mean() / 1e3:.3f} kHz, sigma/mean {100 * frequencies.std(ddof=1) / frequencies.mean():.2f} %",
                f"duty mean {duties.mean():.2f} %, sigma {duties.std(ddof=1):.2f} %, range {duties.min():.2f} to {duties.max():.2f} %"]
        print("\n".join(out[-3:]), flush=True)

    TABLE.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    sys.exit(main())
