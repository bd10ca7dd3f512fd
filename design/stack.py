"""Triode stack tables, IOSC against temperature, and the corner slopes of the core at code 16."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from padtick import spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/core2/stack"
TEMPS = [0, 15, 27, 45, 70]
SUPPLIES = [1.14, 1.2, 1.26]
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]


# bench nets of the cells' ports, code 16 and enabled
NETS = {"VDD": "vdd", "VSS": "0", "EN": "en", "ENB": "enb", "PB": "pb", "RDY": "rdy",
        "TRIM4": "vdd", "TRIM3": "0", "TRIM2": "0", "TRIM1": "0", "TRIM0": "0", "IOSC": "iosc"}


def ports(cell, text):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {cell} in the cells given")
    return found[1].upper().split()


def core_netlist(bias_text=None):
    """Bias and trim mirror at code 16 into the ring's reference diode. A text that carries its
    own ptk_trim (release 1's cells) is used with that trim cell."""
    bias = bias_text or (ROOT / "cells/ptk_bias.spice").read_text()
    if not re.search(r"^\.subckt\s+ptk_trim\b", bias, re.M | re.I):
        bias += (ROOT / "cells/ptk_trim.spice").read_text()
    lines = [f"{name} {' '.join(NETS[port] for port in ports(cell, bias))} {cell}"
             for name, cell in (("xbias", "ptk_bias"), ("xtrim", "ptk_trim"))]

    # EN from the rail through 1 kOhm and RDY into the ring's gate load, as on the top cell
    if "EN" in ports("ptk_bias", bias):
        lines += ["ren vdd en 1k", "crdy rdy 0 10f"]
    return bias + "\n" + "\n".join(lines) + """
vsense iosc diode 0
xd11 diode diode d1a 0 sg13_lv_nmos w=2u l=10u
xd12 d1a diode d1b 0 sg13_lv_nmos w=2u l=10u
xd13 d1b diode 0 0 sg13_lv_nmos w=2u l=10u
xd21 diode diode d2a 0 sg13_lv_nmos w=2u l=10u
xd22 d2a diode d2b 0 sg13_lv_nmos w=2u l=10u
xd23 d2b diode 0 0 sg13_lv_nmos w=2u l=10u
xd31 diode diode d3a 0 sg13_lv_nmos w=2u l=10u
xd32 d3a diode d3b 0 sg13_lv_nmos w=2u l=10u
xd33 d3b diode 0 0 sg13_lv_nmos w=2u l=10u
vdd vdd 0 {vdd}
"""


def settle(process, bias_text=None, name="settle", temp=27, vdd=1.2):
    """Node voltages after a start from the supply ramp, to seed the operating points.

    SG13G2's MOS models stop now and then with a time step too small near zero supply, and which
    integration method survives changes from run to run, so both are tried.
    """
    netlist = core_netlist(bias_text).replace(
        "vdd vdd 0 {vdd}", "vdd supply 0 pwl(0 0 100u {vdd})\nrsupply supply vdd 10\ncsupply vdd 0 10p")
    folder = RUNS / name
    for options in ("reltol=1e-4", "method=gear reltol=1e-4", "method=gear reltol=1e-3"):
        deck = "core settle\n" + spice.header(process=process, temp=temp, vdd=vdd)
        deck += f".option {options}\n" + netlist
        deck += ".control\nset filetype=ascii\ntran 1u 400u 0 0.5u uic\nwrite settle.raw\n.endc\n.end\n"
        try:
            spice.run(deck, folder, "settle")
            break
        except spice.SimulationError as error:
            failure = error
    else:
        raise failure
    lines = (folder / "settle.raw").read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    values = [float(token) for token in " ".join(lines[lines.index("Values:") + 1:]).split()]
    last = values[-count:]
    return {name[2:-1]: value for name, value in zip(names, last)
            if name.startswith("v(") and "#" not in name}


def nodeset(voltages):
    """Nodesets from a settled run. The start-up hold and the ready delay are set high whatever
    the run reached, so that an operating point lands with the kick off."""
    lines = [f".nodeset v({node})={value:.6g}\n" for node, value in voltages.items()
             if node not in ("vdd", "0", "xbias.x", "xbias.d")]
    lines += [f".nodeset v({node})={{vdd}}\n" for node in ("xbias.x", "xbias.d") if node in voltages]
    return "".join(lines)


def sweep_core(process, bias_text=None, name=None, temps=TEMPS, supplies=SUPPLIES):
    """IOSC at code 16 over temperature at 1.2 V and over supply at 27 C.

    Each sweep starts from the 27 C, 1.2 V point and walks outwards, so every point starts from
    its neighbour.
    """
    voltages = settle(process, bias_text, (name or f"core_{process}") + "_settle")
    deck = "core sweep\n" + spice.header(process=process) + ".option method=gear reltol=1e-4\n"
    deck += core_netlist(bias_text) + nodeset(voltages) + ".control\n"
    for start, stop, step, kind in ((27, max(temps), 1, "t"), (27, min(temps), -1, "t"),
                                    (1.2, max(supplies), 0.005, "v"), (1.2, min(supplies), -0.005, "v")):
        sweep = "temp" if kind == "t" else "vdd"
        deck += f"dc {sweep} {start} {stop} {step}\nlet iosc = vsense#branch\n"
        deck += f"wrdata {kind}{'up' if step > 0 else 'down'}.txt iosc\n"
    deck += ".endc\n.end\n"
    folder = RUNS / (name or f"core_{process}")
    log = spice.run(deck, folder, "sweep")
    if "stepping failed" in log:
        raise spice.SimulationError(f"operating point failed in {folder}")
    table = {}
    for kind, points, fixed in (("t", temps, 1.2), ("v", supplies, 27)):
        data = np.vstack([np.loadtxt(folder / f"{kind}{way}.txt") for way in ("up", "down")])
        for point in points:
            row = data[np.argmin(np.abs(data[:, 0] - point))]
            table[(point, fixed) if kind == "t" else (fixed, point)] = row[1]
    return table


def slopes(table):
    mid = table[(27, 1.2)]
    temp_slope = (table[(70, 1.2)] - table[(0, 1.2)]) / 70 / mid * 100
    supply_slope = (table[(27, 1.26)] - table[(27, 1.14)]) / 0.12 / mid * 100
    return temp_slope, supply_slope


def triode_table(process="tt"):
    """Resistance per square of the stack's PMOS at 30 mV across, against gate drive and temperature."""
    drives = np.round(np.arange(0.5, 1.25, 0.1), 2)
    deck = "triode table\n" + spice.header(process=process)
    deck += "vs s 0 0\nvd d 0 -0.03\nvg g 0 -0.5\nxm d g s s sg13_lv_pmos w=0.3u l=5u\n.control\n"
    for temp in (0, 27, 70):
        deck += f"set temp={temp}\n"
        for drive in drives:
            tag = f"{temp}_{round(drive * 100)}"
            deck += f"alter vg dc={-drive}\nop\nlet r = 0.03 / abs(vd#branch) * 0.3 / 5\nlet ig = abs(vg#branch) / 1.5\n"
            deck += f"echo r_{tag} = $&r\necho ig_{tag} = $&ig\n"
    deck += ".endc\n.end\n"
    found = spice.values(spice.run(deck, RUNS, f"triode_{process}"))
    return drives, found


def derived_gate_variants():
    """The derived segment's gate drive, set by the length of its diode."""
    text = (ROOT / "cells/ptk_bias.spice").read_text()
    return {length: re.sub(r"(xmdb .*sg13_lv_pmos w=[0-9.]+u l=)[0-9.]+u", rf"\g<1>{length}u", text)
            for length in ("150", "230", "350")}


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    lines = ["# generated by design/stack.py", ""]

    drives, found = triode_table()
    lines += ["PMOS triode resistance per square (kOhm) and gate current density (pA/um2), tt, 30 mV",
              "drive_V  " + "  ".join(f"R{t}C    " for t in (0, 27, 70)) + "  Ig27C  Ig70C"]
    for drive in drives:
        row = [found[f"r_{t}_{round(drive * 100)}"] / 1e3 for t in (0, 27, 70)]
        leak = [found[f"ig_{t}_{round(drive * 100)}"] * 1e12 for t in (27, 70)]
        lines.append(f"{drive:6.2f}  " + "  ".join(f"{r:7.2f}" for r in row) + f"  {leak[0]:5.2f}  {leak[1]:5.2f}")

    with ThreadPoolExecutor(2) as pool:
        variants = derived_gate_variants()
        curves = dict(zip(variants, pool.map(
            lambda item: sweep_core("tt", item[1], f"variant_{item[0]}", supplies=[1.2]), variants.items())))
        corners = dict(zip(PROCESSES, pool.map(sweep_core, PROCESSES)))

    lines += ["", "IOSC (nA) at code 16 against temperature, tt, 1.2 V, by length of the derived gate's diode"]
    lines.append("length_um  " + "  ".join(f"{t:5d}C" for t in TEMPS) + "  slope_%/K")
    figure, axis = plt.subplots(figsize=(6, 4))
    for length, table in curves.items():
        values = [table[(t, 1.2)] * 1e9 for t in TEMPS]
        slope = (values[-1] - values[0]) / 70 / values[2] * 100
        lines.append(f"{length:>9}  " + "  ".join(f"{v:6.2f}" for v in values) + f"  {slope:+.3f}")
        label = f"diode {length} um" + (" (drawn)" if length == "230" else "")
        axis.plot(TEMPS, values, marker="o", label=label)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("IOSC at code 16 (nA)")
    axis.set_title("Core output current, tt, 1.2 V")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/bias_temperature.png", dpi=100)

    lines += ["", "IOSC at code 16 by process: temperature slope 0 to 70 C at 1.2 V, supply slope 1.14 to 1.26 V at 27 C",
              "process  iosc_nA  temp_%/K  supply_%/V"]
    for process, table in corners.items():
        temp_slope, supply_slope = slopes(table)
        lines.append(f"{process:>7}  {table[(27, 1.2)] * 1e9:7.2f}  {temp_slope:+8.3f}  {supply_slope:+9.1f}")

    text = "\n".join(lines) + "\n"
    (ROOT / "design/stack_summary.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
