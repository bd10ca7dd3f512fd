#!/usr/bin/env python3
"""Supply slope of the oscillator at 27 C by process: the ring's own, IOSC's, and IOSC's parts."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from padtick import spice  # noqa: E402
import delay  # noqa: E402
from stack import core_netlist as stack_netlist, nodeset, settle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/core2/supply"
SUMMARY = ROOT / "design/supply_summary.txt"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = (1.14, 1.2, 1.26)
NOMINAL = 1.2
RELEASE_1 = "28a99ab"
WORKERS = 5
LABELS = {"release_1": f"Release 1: cells/ptk_bias.spice and cells/ptk_trim.spice at commit {RELEASE_1}",
          "now": "Release 2: cells/ptk_bias.spice as committed with this summary"}
LEGEND = """\
At 27 C, code 16, IOSC into the ring's reference diode. Columns of the slope table:
ring       the ring with its buffer at a fixed IOSC (the table's iosc_nA), %/V
gain       d ln f / d ln IOSC of the ring with its buffer at 1.2 V
iosc       IOSC's whole supply slope, %/V
rail, pair, mirror, trim
           the slope that goes when that part is held at its 1.2 V state by a bench source,
           with the derived segment's drive held too (no feedback through GB)
rest       what is left with every part held
derived    the whole slope less the slope with the derived drive held
feedback   the whole slope over the slope with the derived drive held
predicted  gain x iosc + ring, the oscillator's slope
"""

# Each part is held at its 1.2 V state by a bench source while the supply moves. Analysis only:
# the ideal sources below never enter a cell.
PARTS = {
    "rail": "the rail segment's drive (its gate held at a fixed VSG)",
    "pair": "the pair (MP2's drain held at a fixed VDS)",
    "mirror": "the NMOS mirror's output (MN1's drain held at a fixed VDS)",
    "trim": "the trim units' output (their drains held at a fixed VDS)",
    "derived": "the derived segment's drive (its gate held at a fixed VSG)",
}


def core_netlist(bias, frozen=(), drives=None):
    """The core at code 16 into the ring's reference diode, with the named parts held."""
    text = bias
    extra = []
    if "rail" in frozen:
        text = re.sub(r"^(xmsa\S* \S+) GA ", r"\1 GA_held ", text, flags=re.M)
        extra.append(f"vhold_rail VDD GA_held dc {drives['rail']:.6f}")
    if "derived" in frozen:
        text = re.sub(r"^(xmsb\S* \S+) GB ", r"\1 GB_held ", text, flags=re.M)
        extra.append(f"vhold_derived VDD GB_held dc {drives['derived']:.6f}")
    if "pair" in frozen:
        text = re.sub(r"^(xmp2_\d+) NG ", r"\1 ND2 ", text, flags=re.M)
        extra += ["ehold_pair ND2 ND2_offset VDD VSS 1", f"vhold_pair ND2_offset NG dc {-NOMINAL}"]
    if "mirror" in frozen:
        text = re.sub(r"^(xmn1\S*) PB ", r"\1 ND1 ", text, flags=re.M)
        extra += ["ehold_mirror PB ND1_offset VDD VSS 1", f"vhold_mirror ND1_offset ND1 dc {-NOMINAL}"]
    text = text.replace(".ends ptk_bias", "\n".join(extra) + "\n.ends ptk_bias")
    if "trim" in frozen:
        text = held_trim(text)
    return stack_netlist(text)


def held_trim(text):
    """The trim cell's unit drains held at a fixed VDS. The hold sits on the node that the units
    share (IT, or IOSC in release 1), so that the enable switch and the clamp behind it still see
    IOSC's own voltage."""
    if not re.search(r"^\.subckt\s+ptk_trim\b", text, re.M | re.I):
        text += (ROOT / "cells/ptk_trim.spice").read_text()
    drain = "IT" if re.search(r"^xout IOSC \S+ IT ", text, re.M) else "IOSC"
    text, count = re.subn(rf"^(xmb_\d+|xsw\d+ \S+ \S+) {drain} ", rf"\1 {drain}_held ", text, flags=re.M)
    if not count:
        raise ValueError(f"no trim unit drains on {drain}")
    hold = (f"ehold_trim {drain}_held trim_offset VDD VSS 1\n"
            f"vhold_trim trim_offset {drain} dc {-NOMINAL}\n.ends ptk_trim")
    return text.replace(".ends ptk_trim", hold)


OP_FIGURES = {
    "vsg_rail": "v(vdd) - v(xbias.ga)",
    "vsg_derived": "v(vdd) - v(xbias.gb)",
    "drop_rail": "v(vdd) - v(xbias.sm)",
    "drop_derived": "v(xbias.sm) - v(xbias.s)",
    "vth_rail": "abs(@n.xbias.xmsa1.nsg13_lv_pmos[vth])",
    "vth_derived": "abs(@n.xbias.xmsb1.nsg13_lv_pmos[vth])",
    "iosc": "vsense#branch",
}


def operating_point(bias, process, name):
    """Stack voltages, the rail segment's drive and threshold, and IOSC at 27 C, 1.2 V."""
    voltages = settle(process, bias, f"{name}_settle")
    deck = f"supply op {process}\n" + spice.header(process=process) + ".option method=gear reltol=1e-4\n"
    deck += core_netlist(bias) + nodeset(voltages) + ".control\nop\n"
    deck += "".join(f"let {key} = {expression}\necho {key} = $&{key}\n" for key, expression in OP_FIGURES.items())
    deck += ".endc\n.end\n"
    found = spice.values(spice.run(deck, RUNS / name, "op"))
    return found, voltages


def supply_slope(bias, process, name, voltages, frozen=(), drives=None):
    """IOSC's slope from 1.14 to 1.26 V at 27 C, in %/V of its 1.2 V value."""
    deck = f"supply slope {process}\n" + spice.header(process=process) + ".option method=gear reltol=1e-4\n"
    deck += core_netlist(bias, frozen, drives) + nodeset(voltages) + ".control\n"
    for vdd in SUPPLIES:
        deck += f"alter vdd dc={vdd}\nop\nlet current = vsense#branch\necho iosc_{round(vdd * 100)} = $&current\n"
    deck += ".endc\n.end\n"
    tag = "_".join(sorted(frozen)) or "none"
    found = spice.values(spice.run(deck, RUNS / name, f"slope_{tag}"))
    low, mid, high = (found[f"iosc_{round(vdd * 100)}"] for vdd in SUPPLIES)
    return 100 * (high - low) / mid / (SUPPLIES[-1] - SUPPLIES[0])


def core_split(bias, process, name):
    """IOSC's supply slope, whole and by part, at one process."""
    point, voltages = operating_point(bias, process, name)
    drives = {"rail": point["vsg_rail"], "derived": point["vsg_derived"]}
    whole = supply_slope(bias, process, name, voltages)
    held = supply_slope(bias, process, name, voltages, ("derived",), drives)
    parts = {part: held - supply_slope(bias, process, name, voltages, ("derived", part), drives)
             for part in ("rail", "pair", "mirror", "trim")}
    every = supply_slope(bias, process, name, voltages, tuple(PARTS), drives)
    return dict(point=point, whole=whole, held=held, parts=parts, rest=every,
                derived=whole - held)


def ring_slopes(process, current, name):
    """Ring with buffer at a fixed IOSC: supply slope at 27 C and d ln f / d ln I at 1.2 V."""
    runs = {vdd: delay.ring_point(current, process, 27, vdd, name=f"{name}_{process}_{vdd}")["f"]
            for vdd in SUPPLIES}
    step = 1.05
    up = delay.ring_point(current * step, process, 27, NOMINAL, name=f"{name}_{process}_up")["f"]
    down = delay.ring_point(current / step, process, 27, NOMINAL, name=f"{name}_{process}_down")["f"]
    slope = 100 * (runs[SUPPLIES[-1]] - runs[SUPPLIES[0]]) / runs[NOMINAL] / (SUPPLIES[-1] - SUPPLIES[0])
    gain = math.log(up / down) / math.log(step ** 2)
    return dict(slope=slope, gain=gain, f=runs[NOMINAL])


def release_1_cells():
    """Release 1's bias with its own trim mirror, which has no enable ports."""
    texts = []
    for cell in ("ptk_bias", "ptk_trim"):
        done = subprocess.run(["git", "show", f"{RELEASE_1}:cells/{cell}.spice"], cwd=ROOT,
                              capture_output=True, text=True, check=True)
        texts.append(done.stdout)
    return "".join(texts)


def analyse(label, bias, pool):
    splits = dict(zip(PROCESSES, pool.map(lambda p: core_split(bias, p, f"{label}_{p}"), PROCESSES)))
    rings = dict(zip(PROCESSES, pool.map(
        lambda p: ring_slopes(p, splits[p]["point"]["iosc"], label), PROCESSES)))
    return splits, rings


def table(label, splits, rings):
    lines = [LABELS.get(label, label),
             "process  iosc_nA  vsg_rail  vth_rail  vov_rail  rail_share  vsg_derived  vth_derived",
             ]
    for process in PROCESSES:
        p = splits[process]["point"]
        share = p["drop_rail"] / (p["drop_rail"] + p["drop_derived"])
        lines.append(f"{process:>7}  {p['iosc'] * 1e9:7.2f}  {p['vsg_rail']:8.3f}  {p['vth_rail']:8.3f}  "
                     f"{p['vsg_rail'] - p['vth_rail']:8.3f}  {share:10.3f}  {p['vsg_derived']:11.3f}  "
                     f"{p['vth_derived']:11.3f}")
    lines += ["", "Supply slope at 27 C from 1.14 to 1.26 V, %/V",
              "process  ring  gain  iosc   rail  pair  mirror  trim  rest  derived  feedback  predicted"]
    for process in PROCESSES:
        s, r = splits[process], rings[process]
        feedback = s["whole"] / s["held"]
        predicted = r["gain"] * s["whole"] + r["slope"]
        parts = s["parts"]
        lines.append(f"{process:>7}  {r['slope']:+5.1f}  {r['gain']:4.2f}  {s['whole']:+5.1f}  "
                     f"{parts['rail']:+5.1f}  {parts['pair']:+4.1f}  {parts['mirror']:+6.1f}  {parts['trim']:+4.1f}  "
                     f"{s['rest']:+4.1f}  {s['derived']:+7.1f}  {feedback:8.2f}  {predicted:+9.1f}")
    return lines


def best_rail_scale(splits, rings):
    """Direction (b) as one factor k on the rail part at every process: the k with the least
    worst-corner oscillator slope, and that slope."""
    def worst(k):
        return max(abs(rings[p]["gain"] * (splits[p]["whole"] - (1 - k) * splits[p]["feedback_rail"])
                       + rings[p]["slope"]) for p in PROCESSES)
    scale = min((step / 100 for step in range(0, 201)), key=worst)
    return scale, worst(scale)


def summary(results):
    """The summary's prose, its numbers taken from this run."""
    old_splits, old_rings = results["release_1"]
    new_splits, new_rings = results["now"]
    for splits in (old_splits, new_splits):
        for process in PROCESSES:
            s = splits[process]
            s["feedback_rail"] = s["parts"]["rail"] * s["whole"] / s["held"]

    def span(values):
        return max(values) - min(values)

    def predicted(splits, rings, process):
        return rings[process]["gain"] * splits[process]["whole"] + rings[process]["slope"]

    def vov(splits, process):
        p = splits[process]["point"]
        return p["vsg_rail"] - p["vth_rail"]

    def share(splits, process):
        p = splits[process]["point"]
        return p["drop_rail"] / (p["drop_rail"] + p["drop_derived"])

    ring = [old_rings[p]["slope"] for p in PROCESSES]
    gains = [old_rings[p]["gain"] for p in PROCESSES]
    feedback = [old_splits[p]["whole"] / old_splits[p]["held"] for p in PROCESSES]
    old = {p: predicted(old_splits, old_rings, p) for p in PROCESSES}
    new = {p: predicted(new_splits, new_rings, p) for p in PROCESSES}
    rail = {p: old_splits[p]["parts"]["rail"] for p in PROCESSES}
    ratio = {p: rail[p] * vov(old_splits, p) / share(old_splits, p) for p in PROCESSES}
    scale, scaled = best_rail_scale(old_splits, old_rings)
    scaled_spread = span([old_rings[p]["gain"] * (old_splits[p]["whole"] - (1 - scale) * old_splits[p]["feedback_rail"])
                          + old_rings[p]["slope"] for p in PROCESSES])
    leverage = [share(old_splits, p) / vov(old_splits, p) for p in PROCESSES]
    held_ring = max(old_splits[p]["whole"] * old_rings[p]["gain"] for p in PROCESSES)
    new_vov = [vov(new_splits, p) for p in PROCESSES]
    old_vov = [vov(old_splits, p) for p in PROCESSES]

    return f"""\
Why ss was 60 %/V and tt was not

The ring with its buffer, fed a fixed IOSC, slows as the supply rises: its own slope is
{min(ring):+.1f} to {max(ring):+.1f} %/V over the five processes, a spread of only {span(ring):.1f} %/V. Its
frequency follows IOSC with a gain of {min(gains):.2f} to {max(gains):.2f}, so the oscillator's slope is the
ring's slope plus IOSC's, and the spread over process comes from IOSC.

In release 1 IOSC's rail part was {rail['tt']:+.1f} %/V at tt, {rail['ss']:+.1f} at ss and {rail['ff']:+.1f} at ff. The
rail segment is a triode resistor whose conductance goes as its overdrive VSG - |VTp|, and
its gate GA sat one NMOS diode above VSS, so VSG = VDD - VGSn and the overdrive
VDD - VGSn - |VTp| carried both thresholds: {old_vov[0]:.3f} V at tt, {old_vov[1]:.3f} V at ss and {old_vov[2]:.3f} V
at ff. The rail part goes as the segment's share of the stack drop over its overdrive:
share/Vov spans {min(leverage):.2f} to {max(leverage):.2f} /V over process, a factor of {max(leverage) / min(leverage):.2f},
while the rail part over share/Vov stays within {min(ratio.values()):.1f} to {max(ratio.values()):.1f} %, so ss with both
thresholds high took the largest. The loop's feedback multiplies each part by
{min(feedback):.2f} to {max(feedback):.2f}. IOSC's whole slope was {old_splits['tt']['whole']:+.1f} %/V at tt and
{old_splits['ss']['whole']:+.1f} at ss; with the ring's own slope that predicts {old['tt']:+.1f} %/V at tt and
{old['ss']:+.1f} %/V at ss for the oscillator at 27 C and 1.2 V (the sign-off runs on commits
c2b16b0 and c929718 measured 60.4 %/V at ss_cold).

The choice

(c) A ring whose stage rail is held by the bias removes the ring's own slope, but that slope
is what cancels most of IOSC's: with it gone the oscillator's slope would be IOSC's, up to
{held_ring:+.1f} %/V, unless IOSC were made flat as well. A held rail would also take a
follower's drop out of 1.14 V from a stage that needs VGSn + VSGp; this summary does not size
that headroom.

(b) A larger overdrive at a smaller rail share scales the rail part by about the same factor at
every process, since both thresholds stay in the drive. The best single factor on release 1's
rail parts, {scale:.2f}, leaves {scaled:.1f} %/V at the worst process and a spread of {scaled_spread:.1f} %/V
over process: it trades the ss end against the ff end. A larger overdrive also raises the
stack's gate current, which its criterion (under 0.5% of the branch at ff_hot) bounds.

(a) A drive whose overdrive tracks |VTp| only. GA now comes from four equal PMOS diodes in
their own wells between VDD and VSS, so VSG = 3/4 VDD and the overdrive 3/4 VDD - |VTp|
carries one threshold: {new_vov[0]:.3f} V at tt, {new_vov[1]:.3f} V at ss and {new_vov[2]:.3f} V at ff, a spread of
{span(new_vov):.3f} V against {span(old_vov):.3f} V before. VSG also moves by only 3/4 of the supply. The
rail part is now {new_splits['tt']['parts']['rail']:+.1f} %/V at tt, {new_splits['ss']['parts']['rail']:+.1f} at ss and
{new_splits['ff']['parts']['rail']:+.1f} at ff, and the rail segment was shortened to hold IOSC at code 16.
The predicted oscillator slope spreads {span(list(new.values())):.1f} %/V over process against
{span(list(old.values())):.1f} %/V in release 1, and its worst is {max(abs(v) for v in new.values()):.1f} %/V.

Predicted oscillator slope, gain x IOSC + ring, %/V
process  release_1    now
""" + "\n".join(f"{p:>7}  {old[p]:+9.1f}  {new[p]:+5.1f}" for p in PROCESSES) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bias", help="a bias cell to analyse instead of cells/ptk_bias.spice")
    parser.add_argument("--no-release-1", action="store_true", help="skip the release-1 bias")
    args = parser.parse_args()
    RUNS.mkdir(parents=True, exist_ok=True)
    bias = Path(args.bias).read_text() if args.bias else (ROOT / "cells/ptk_bias.spice").read_text()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = {}
        if not args.no_release_1:
            results["release_1"] = analyse("release_1", release_1_cells(), pool)
        label = args.bias or "now"
        results[label] = analyse(Path(label).stem, bias, pool)
    text = "".join("\n".join(table(label, splits, rings)) + "\n\n" for label, (splits, rings) in results.items())
    if not args.bias and not args.no_release_1:
        text += summary(results)
        SUMMARY.write_text("# generated by design/supply.py\n\n" + LEGEND + "\n" + text)
    print(text)
    return results


if __name__ == "__main__":
    main()
