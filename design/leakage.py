"""Leakage on the start-up, ready, loop and trim nodes when hot, and IOSC's rise split by entry."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from padtick import spice

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stack import core_netlist, nodeset, settle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/core2/leakage"
VDD = 1.26
PROCESSES = {"ff": dict(process="ff", res="bcs", cap="bcs"), "tt": dict(process="tt")}
TABLE_TEMPS = (85, 125)
SPLIT_TEMPS = (27, 85, 125)
START_NODES = ("x", "xb", "d", "db")
LOOP_NODES = ("ng", "pb", "s", "sm", "gb", "ga", "it", "iosc")
TERMINALS = ("d", "g", "s", "b")
NAMES = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}

# IOSC below this is a loop that has not started, never a point of the table
LIVE_IOSC = 10e-9

# entries under this at ff, 125 C get no run of their own in the split
SPLIT_FLOOR = 10e-12

# PSP's operating-point variables, n-type signs (a PMOS reads them negated)
OPVARS = ("ids", "idb", "isb", "igs", "igd", "igb", "igidl", "igisl", "ide", "ige", "ise", "ibe")

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_([np])mos)\b(.*)$", re.I)
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class PointFailed(RuntimeError):
    pass


# netlist

def unfold(text):
    return re.sub(r"\n\+", " ", text)


def devices(netlist):
    """Every kit MOS of the netlist, with its instance path and its nets as ngspice names them.

    A subcircuit's port nets take the bench's net of its instance. The ring's diode sits on
    the bench side of the 0 V IOSC sense, so its net is read as IOSC."""
    text = unfold(netlist)
    cells = {}
    for found in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
        cells[found[1].lower()] = found[2].lower().split()
    instances = {}
    for line in text.splitlines():
        tokens = line.lower().split()
        if len(tokens) > 2 and tokens[0].startswith("x") and tokens[-1] in cells:
            instances[tokens[-1]] = (tokens[0], dict(zip(cells[tokens[-1]], tokens[1:-1])))
    aliases = {"diode": "iosc"}
    if not re.search(r"^vsense\s+iosc\s+diode\s+0\s*$", text, re.M | re.I):
        raise ValueError("the bench has no 0 V sense from iosc to the ring's diode")

    found, cell = [], None
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            cell = words[1]
            continue
        if words[:1] == [".ends"]:
            cell = None
            continue
        match = DEVICE.match(line.lower())
        if not match:
            continue
        name = match[1]
        nets = dict(zip(TERMINALS, match.group(2, 3, 4, 5)))
        if cell:
            if cell not in instances:
                continue
            path, ports = instances[cell]
            nets = {key: ports.get(net, f"{path}.{net}") for key, net in nets.items()}
            path = f"{path}.{name}"
        else:
            path = name
        nets = {key: aliases.get(net, net) for key, net in nets.items()}
        size = dict(re.findall(r"\b([wl])=([0-9.]+)u", match[8]))
        found.append(dict(path=path, name=name, cell=cell, nets=nets, kind=match[7],
                          model=match[6], params=match[8].strip(),
                          ratio=float(size["w"]) / float(size["l"])))
    return found


def node_names(found):
    """The ngspice name of every named node, from the nets that carry devices."""
    nets = {net for device in found for net in device["nets"].values()}
    names = {}
    for node in START_NODES + LOOP_NODES:
        matches = sorted(net for net in nets if net == node or net.endswith(f".{node}"))
        if len(matches) != 1:
            raise ValueError(f"node {node}: found {matches or 'no net'} in the netlist")
        names[node] = matches[0]
    return names


def operator(device):
    return f"@n.{device['path']}.n{device['model']}"


# currents

def terminal_current(device, values, terminal, reverse=False):
    """Current from the node into one terminal, split into channel, junction, GIDL and gate parts.

    PSP gives n-type signs, so a PMOS's values are negated, and it swaps drain and source
    internally when the device runs reversed. The junction part includes impact ionisation."""
    sign = 1 if device["kind"] == "n" else -1
    v = {key: sign * values[key] for key in OPVARS}
    if reverse and terminal in "ds":
        terminal = "s" if terminal == "d" else "d"
    if terminal == "d":
        parts = dict(channel=v["ids"], junction=v["idb"] - v["igidl"], gidl=v["igidl"], gate=-v["igd"])
        total = v["ide"]
    elif terminal == "s":
        parts = dict(channel=-v["ids"], junction=v["isb"] - v["igisl"], gidl=v["igisl"], gate=-v["igs"])
        total = v["ise"]
    elif terminal == "g":
        parts = dict(channel=0.0, junction=0.0, gidl=0.0, gate=v["ige"])
        total = v["ige"]
    else:
        parts = dict(channel=0.0, junction=-v["idb"] - v["isb"] + v["igidl"] + v["igisl"],
                     gidl=-v["igidl"] - v["igisl"], gate=-v["igb"])
        total = v["ibe"]
    if abs(sum(parts.values()) - total) > 1e-3 * abs(total) + 1e-18:
        raise ValueError(f"{device['path']} {terminal}: parts {parts} do not add up to {total}")
    return total, parts


def reversed_device(device, voltages):
    """True where the device runs with its drain and source swapped (n-type sense)."""
    sign = 1 if device["kind"] == "n" else -1
    return sign * (voltages[device["nets"]["d"]] - voltages[device["nets"]["s"]]) < 0


def state(device, voltages):
    """'on' or 'off' by design intent. A diode, or a device gated from a bias net, is on. A
    device gated from a logic net or a rail is a switch, on or off by its gate's logic level."""
    nets = device["nets"]
    bias = {voltages["names"][node] for node in ("pb", "ng", "gb", "ga", "iosc")}
    if nets["g"] == nets["d"] or nets["g"] in bias:
        return "on"
    gate = voltages[nets["g"]]
    high = gate > VDD / 2
    return "on" if high == (device["kind"] == "n") else "off"


def entries(found, values, voltages):
    """Every device terminal on a named node, grouped over arrays (name_1, name_2, ...) that
    share node, terminal and state.

    Gate tunnelling between two terminals on the same node stays inside the node, so a gate
    entry counts only the part that comes from terminals elsewhere, and an on entry counts its
    overlap current only when its gate is elsewhere."""
    names = voltages["names"]
    groups = {}
    for device in found:
        condition = state(device, voltages)
        reverse = reversed_device(device, voltages)
        currents = {terminal: terminal_current(device, values[device["path"]], terminal, reverse)
                    for terminal in TERMINALS}
        for terminal, net in device["nets"].items():
            node = next((key for key, value in names.items() if value == net), None)
            if node is None:
                continue
            total, parts = currents[terminal]
            shared = [other for other in TERMINALS if other != terminal and device["nets"][other] == net]
            if terminal == "g":
                kind = "gate"
                leak = total + sum(currents[other][1]["gate"] for other in shared)
            elif terminal == "b":
                kind = "bulk"
                leak = total
            else:
                kind = condition
                if kind == "on":
                    leak = parts["junction"] + parts["gidl"] + (0.0 if "g" in shared else parts["gate"])
                else:
                    leak = total
            base = re.sub(r"_\d+$", "", device["path"])
            key = (node, base, terminal, kind)
            group = groups.setdefault(key, dict(node=node, base=base, terminal=terminal, kind=kind,
                                                members=[], total=0.0, leak=0.0,
                                                channel=0.0, junction=0.0, gidl=0.0, gate=0.0))
            group["members"].append(device)
            group["total"] += total
            group["leak"] += leak
            for part, value in parts.items():
                group[part] += value
    return list(groups.values())


def unit_current(found, values, names):
    """PB diode current per unit W/L, and the W/L of one PB diode."""
    diodes = [device for device in found
              if device["kind"] == "p" and device["nets"]["d"] == device["nets"]["g"] == names["pb"]
              and device["nets"]["s"] == "vdd"]
    if not diodes:
        raise ValueError("no PB diode in the netlist")
    current = sum(abs(values[device["path"]]["ids"]) for device in diodes)
    return current / sum(device["ratio"] for device in diodes), diodes[0]["ratio"]


def unit_feed(found, net, names):
    """W/L of the PB mirror units (gate PB, source VDD) whose drains are on a net."""
    return sum(device["ratio"] for device in found
               if device["kind"] == "p" and device["nets"]["g"] == names["pb"]
               and device["nets"]["s"] == "vdd" and device["nets"]["d"] == net)


def drives(found, values, voltages, groups, capability):
    """Current that drives each named node.

    A loop node is driven by the channel current that flows into it through its on devices.
    A start-up or ready node is driven by the PB mirror units that feed it, straight or through
    one on device, at their unit current. A node with no such units (an inverter's output) is
    driven by its on devices' current with the node at mid-rail (the capability run)."""
    names = voltages["names"]
    unit, single = unit_current(found, values, names)
    result = {}
    for node, net in names.items():
        on = [group for group in groups if group["node"] == node and group["kind"] == "on"
              and group["terminal"] in "ds"]
        if node in LOOP_NODES:
            result[node] = (sum(max(0.0, -group["channel"]) for group in on), "on channels")
            continue
        ratio = unit_feed(found, net, names)
        for group in on:
            for device in group["members"]:
                other = device["nets"]["s" if group["terminal"] == "d" else "d"]
                if other != "vdd" and device["nets"]["g"] != names["pb"]:
                    ratio += unit_feed(found, other, names)
        if ratio:
            result[node] = (ratio * unit, f"{ratio / single:.3g} PB units")
        else:
            result[node] = (capability.get(node, 0.0), "on devices at mid-rail")
    return result


# runs

def header(process, temp):
    return spice.header(temp=temp, vdd=VDD, **PROCESSES[process])


def fetch_lines(found):
    lines = []
    for device in found:
        lines.append("print " + " ".join(f"{operator(device)}[{key}]" for key in OPVARS))
    return "\n".join(lines) + "\n"


def parse(log, found):
    printed = {name.lower(): float(value) for name, value in PRINTED.findall(log)}
    values = {}
    for device in found:
        path = operator(device).lower()
        try:
            values[device["path"]] = {key: printed[f"{path}[{key}]"] for key in OPVARS}
        except KeyError as missing:
            raise PointFailed(f"no operating-point value {missing} in the log") from None
    return printed, values


def seeds(process, temp, folder, cells):
    """Node voltages after a start on a supply ramp, to seed the operating point."""
    return settle(PROCESSES[process]["process"], cells, name=str(folder / "settle"), temp=temp, vdd=VDD)


def operating_point(process, temp, netlist, starts, folder, name, fetch):
    """One operating point with the loop alive, tried from each set of nodesets in turn. If
    ngspice finds none, the end of a 300 us transient from the first set stands in for it."""
    found = devices(netlist)
    names = node_names(found)
    nets = sorted({net for device in found for net in device["nets"].values()} - {"0"})
    reads = fetch_lines(found) if fetch else ""
    log = None
    for attempt, start in enumerate(starts):
        deck = f"leakage {process} {temp} C\n{header(process, temp)}"
        deck += f".option method=gear reltol=1e-4\n{netlist}{start}.control\nop\nprint all\n{reads}.endc\n.end\n"
        try:
            log = spice.run(deck, folder, f"{name}{attempt or ''}")
            method = "op"
            break
        except spice.SimulationError:
            continue
    if log is None:
        method = "300 us transient"
        initial = starts[0].replace(".nodeset", ".ic")
        deck = f"leakage {process} {temp} C, transient\n{header(process, temp)}"
        deck += f".option method=gear reltol=1e-4\n{netlist}{initial}.control\ntran 1u 300u 0 0.5u uic\n"
        deck += "".join(f"meas tran n{k} find v({net}) at=300u\n" for k, net in enumerate(nets))
        deck += "meas tran iosc_end find i(vsense) at=300u\nmeas tran supply_end find i(vdd) at=300u\n"
        deck += reads + ".endc\n.end\n"
        log = spice.run(deck, folder, name + "_tran")
        extra = {key.lower(): float(value) for key, value in PRINTED.findall(log)}
        for k, net in enumerate(nets):
            if f"n{k}" not in extra:
                raise PointFailed(f"{folder}: no end value of {net}")
        log += "\n" + "\n".join(f"{net} = {extra[f'n{k}']}" for k, net in enumerate(nets))
        log += f"\nvsense#branch = {extra['iosc_end']}\nvdd#branch = {extra['supply_end']}\n"
    if fetch:
        printed, values = parse(log, found)
    else:
        printed, values = {name.lower(): float(value) for name, value in PRINTED.findall(log)}, {}
    if "vsense#branch" not in printed:
        raise PointFailed(f"{folder}: no IOSC in the log")
    iosc = printed["vsense#branch"]
    if not iosc > LIVE_IOSC:
        raise PointFailed(f"{folder}: IOSC {iosc * 1e9:.3g} nA, the loop is not alive")
    voltages = {net: printed[net] for net in nets if net in printed}
    voltages.update({"vdd": VDD, "0": 0.0, "names": names})
    missing = [net for net in nets if net not in voltages]
    if missing:
        raise PointFailed(f"{folder}: no voltage of {missing[:4]}")
    return dict(iosc=iosc, supply=-printed["vdd#branch"], voltages=voltages, values=values,
                devices=found, method=method)


def capability_run(process, temp, point, groups, folder):
    """Current of the on devices of each inverter-driven start-up node with that node at VDD / 2
    and every other terminal at its operating level."""
    voltages = point["voltages"]
    lines, reads, owners = [], [], []
    for group in groups:
        if group["node"] not in START_NODES or group["kind"] != "on" or group["terminal"] not in "ds":
            continue
        for device in group["members"]:
            k = len(owners)
            nets = []
            for terminal in TERMINALS:
                level = VDD / 2 if terminal == group["terminal"] else voltages[device["nets"][terminal]]
                lines.append(f"vc{k}{terminal} c{k}{terminal} 0 {level:.6g}")
                nets.append(f"c{k}{terminal}")
            lines.append(f"xc{k} {' '.join(nets)} {device['model']} {device['params']}")
            reads.append(f"let c{k} = abs(i(vc{k}{group['terminal']}))\necho c{k} = $&c{k}\n")
            owners.append(group["node"])
    if not owners:
        return {}
    deck = f"capability {process} {temp} C\n{header(process, temp)}" + "\n".join(lines)
    deck += "\n.control\nop\n" + "".join(reads) + ".endc\n.end\n"
    found = spice.values(spice.run(deck, folder, "capability"))
    result = {}
    for k, node in enumerate(owners):
        if f"c{k}" not in found:
            raise PointFailed(f"{folder}: no capability current c{k}")
        result[node] = result.get(node, 0.0) + found[f"c{k}"]
    return result


def cut(netlist, group, current):
    """The netlist with one leakage entry handed back to its node: a current source feeds the
    node the entry's own current at the base point. A source adds nothing to the matrix, so the
    operating point converges as the base point's does; a probe and a controlled source on the
    terminal made ngspice's Newton steps fail at ff, 125 C."""
    tag = re.sub(r"\W", "_", f"{group['base']}_{group['terminal']}_{group['node']}")
    device = group["members"][0]
    order = 1 + TERMINALS.index(group["terminal"])
    out, cell, placed = [], None, False
    for line in unfold(netlist).splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        match = DEVICE.match(line.lower())
        if match and not placed and (cell, match[1]) == (device["cell"], device["name"]):
            out.append(f"icut_{tag} 0 {line.split()[order]} {current:.6g}")
            placed = True
        if words[:1] == [".ends"]:
            cell = None
        out.append(line)
    if not placed:
        raise ValueError(f"{tag}: no line of {device['path']}")
    return "\n".join(out) + "\n"


# the summary

def point_lines(process, temp, point, groups, drive):
    voltages, names = point["voltages"], point["voltages"]["names"]
    lines = [f"{process}, {temp} C, {VDD} V, code 16, from the {point['method']}: "
             f"IOSC {point['iosc'] * 1e9:.2f} nA, core supply {(point['supply'] - point['iosc']) * 1e9:.1f} nA",
             "node   V       VDD-V   drive_nA  drive from"]
    for node in START_NODES + LOOP_NODES:
        volt = voltages[names[node]]
        value, origin = drive[node]
        lines.append(f"{node:<6} {volt:6.4f}  {VDD - volt:6.4f}  {value * 1e9:8.3f}  {origin}")
    lines += ["", "node   device             n  terminal  class  into_dev_nA  channel_nA  junction_nA"
              "  gidl_nA   gate_nA    leak_nA   leak/drive"]
    for node in START_NODES + LOOP_NODES:
        rows = [group for group in groups if group["node"] == node]
        rows.sort(key=lambda group: -abs(group["leak"]))
        for group in rows:
            count = len(group["members"])
            name = group["base"] if count == 1 else f"{group['base']}_*"
            ratio = abs(group["leak"]) / drive[node][0] if drive[node][0] else float("inf")
            lines.append(f"{node:<6} {name:<18} {count:2d}  {NAMES[group['terminal']]:<8}  "
                         f"{group['kind']:<5}  {group['total'] * 1e9:11.4g}  {group['channel'] * 1e9:10.3g}"
                         f"  {group['junction'] * 1e9:11.3g}  {group['gidl'] * 1e9:8.3g}  {group['gate'] * 1e9:8.3g}"
                         f"  {group['leak'] * 1e9:9.3g}  {ratio:9.3g}")
    return lines


def split_lines(process, base, cuts, total_cut, chosen, marked):
    lines = [f"{process}: IOSC (nA) at 27, 85, 125 C, 1.26 V, code 16: "
             + ", ".join(f"{base[t]['iosc'] * 1e9:.2f}" for t in SPLIT_TEMPS)]
    rise = {t: base[t]["iosc"] - base[27]["iosc"] for t in SPLIT_TEMPS}
    free = {t: total_cut[t] - total_cut[27] for t in SPLIT_TEMPS}
    lines.append(f"rise from 27 C: {rise[85] * 1e9:+.2f} nA to 85 C, {rise[125] * 1e9:+.2f} nA to 125 C")
    if marked:
        lines.append("(t): at least one of its points is the end of the 300 us transient, as ngspice found no "
                     "operating point")
    lines.append(f"with every entry{' (t)' if None in marked else ''} below handed back: IOSC {', '.join(f'{total_cut[t] * 1e9:.2f}' for t in SPLIT_TEMPS)}"
                 f", rise {free[85] * 1e9:+.2f} and {free[125] * 1e9:+.2f} nA (the loop's own)")
    lines.append("entry (node device terminal class)          IOSC_cut_27  IOSC_cut_85  IOSC_cut_125"
                 "  share_85_nA  share_125_nA  share_125_%")
    shares = []
    for group in chosen:
        key = group_key(group)
        effect = {t: base[t]["iosc"] - cuts[key][t] for t in SPLIT_TEMPS}
        share = {t: effect[t] - effect[27] for t in (85, 125)}
        shares.append((share[125], group, share))
    shares.sort(key=lambda item: -abs(item[0]))
    for _, group, share in shares:
        key = group_key(group)
        label = f"{group['node']} {group['base']}{'_*' if len(group['members']) > 1 else ''} " \
                f"{NAMES[group['terminal']]} {group['kind']}{' (t)' if key in marked else ''}"
        lines.append(f"{label:<44} {cuts[key][27] * 1e9:11.3f}  {cuts[key][85] * 1e9:11.3f}  "
                     f"{cuts[key][125] * 1e9:12.3f}  {share[85] * 1e9:+11.3f}  {share[125] * 1e9:+12.3f}"
                     f"  {share[125] / rise[125] * 100:+10.1f}")
    summed = {t: sum(item[2][t] for item in shares) for t in (85, 125)}
    lines.append(f"sum of the entries: {summed[85] * 1e9:+.3f} nA to 85 C, {summed[125] * 1e9:+.3f} nA to 125 C; "
                 f"remainder {(rise[85] - summed[85]) * 1e9:+.2f} and {(rise[125] - summed[125]) * 1e9:+.2f} nA")
    return lines, shares, rise, free


def group_key(group):
    return (group["node"], group["base"], group["terminal"], group["kind"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder of ptk_bias and ptk_trim")
    parser.add_argument("--summary", type=Path, default=ROOT / "design/leakage_summary.txt")
    arguments = parser.parse_args()
    runs = arguments.runs.resolve()
    runs.mkdir(parents=True, exist_ok=True)
    cells = (arguments.cells / "ptk_bias.spice").read_text() + (arguments.cells / "ptk_trim.spice").read_text()
    netlist = core_netlist(cells)
    points = [(process, temp) for process in PROCESSES for temp in SPLIT_TEMPS]

    def folder(process, temp):
        return runs / f"{process}_{temp}"

    def base_point(item):
        process, temp = item
        start = seeds(process, temp, folder(process, temp), cells)
        return start, operating_point(process, temp, netlist, [nodeset(start)], folder(process, temp), "op", True)

    failures = {}
    with ThreadPoolExecutor(2) as pool:
        results = {}
        for item, future in [(item, pool.submit(base_point, item)) for item in points]:
            try:
                results[item] = future.result()
            except (PointFailed, spice.SimulationError) as error:
                failures[item] = str(error)

        tables = {}
        for item, (start, point) in results.items():
            groups = entries(point["devices"], point["values"], point["voltages"])
            capability = capability_run(*item, point, groups, folder(*item)) if item[1] in TABLE_TEMPS else {}
            tables[item] = (groups, drives(point["devices"], point["values"], point["voltages"], groups, capability))

        lines = ["# generated by design/leakage.py", "",
                 "Core at code 16 with the ring's NMOS diode on IOSC, as in design/stack.py. Currents from",
                 "PSP's operating-point variables (ids, idb, isb, igs, igd, igb and the terminal currents).",
                 "into_dev is the current from the node into the terminal (negative: the device feeds the node).",
                 "Classes: on and off by design intent (a switch by its gate's logic level), gate for a gate",
                 "terminal, bulk for a well or substrate terminal. leak is the whole terminal current of an off,",
                 "gate or bulk entry, and the junction and gate-overlap parts of an on entry. xd11 to xd33 are",
                 "the ring's reference diode on the bench.", ""]
        for process in PROCESSES:
            for temp in TABLE_TEMPS:
                item = (process, temp)
                if item in failures:
                    lines += [f"{process}, {temp} C: FAILED, {failures[item]}", ""]
                    continue
                groups, drive = tables[item]
                lines += point_lines(process, temp, results[item][1], groups, drive) + [""]

        # the split: entries into the loop and trim nodes, chosen at ff, 125 C
        reference = ("ff", 125) if ("ff", 125) in tables else next(iter(tables), None)
        chosen = []
        if reference:
            for group in tables[reference][0]:
                if group["node"] in LOOP_NODES and abs(group["leak"]) >= SPLIT_FLOOR:
                    chosen.append(group)

        def cut_point(job):
            process, temp, group = job
            # from the settled levels, then from the base point's own, which the cut moves little
            levels = results[(process, temp)][1]["voltages"]
            starts = [nodeset(results[(process, temp)][0]),
                      "".join(f".nodeset v({net})={value:.6g}\n" for net, value in levels.items()
                              if net not in ("names", "vdd", "0"))]
            here = {group_key(item): item["leak"] for item in tables[(process, temp)][0]}
            missing = [group_key(item) for item in (chosen if group is None else [group])
                       if group_key(item) not in here]
            if missing:
                raise PointFailed(f"{process}, {temp} C: no entry {missing[0]} at this point")
            if group is None:
                text = netlist
                for item in chosen:
                    text = cut(text, item, here[group_key(item)])
                name = "all"
            else:
                text = cut(netlist, group, here[group_key(group)])
                name = re.sub(r"\W", "_", "_".join(group_key(group)))
            point = operating_point(process, temp, text, starts, folder(process, temp) / "cut" / name, "op", False)
            return point["iosc"], point["method"]

        jobs = [(process, temp, group) for process in PROCESSES for temp in SPLIT_TEMPS
                if (process, temp) in results for group in chosen + [None]]
        outcome, transient = {}, set()
        for job, future in [(job, pool.submit(cut_point, job)) for job in jobs]:
            key = (job[0], job[1], group_key(job[2]) if job[2] else None)
            try:
                outcome[key], method = future.result()
                if method != "op":
                    transient.add(key)
            except (PointFailed, spice.SimulationError) as error:
                failures[(job[0], job[1], job[2] and group_key(job[2]))] = str(error)

    conclusions = []
    lines += ["IOSC's rise from 27 C by leakage entry. Each entry of a loop or trim node (leak 10 pA or more",
              "at ff, 125 C) is handed back to its node in a run of its own: a current source feeds the node",
              "the entry's leak at the base point of the same temperature. share is the entry's effect on",
              "IOSC at the temperature less its effect at 27 C.", ""]
    rises = {}
    for process in PROCESSES:
        if any((process, temp) not in results for temp in SPLIT_TEMPS):
            lines += [f"{process}: FAILED, no base point at every temperature", ""]
            continue
        base = {temp: results[(process, temp)][1] for temp in SPLIT_TEMPS}
        cuts = {group_key(group): {t: outcome.get((process, t, group_key(group))) for t in SPLIT_TEMPS}
                for group in chosen}
        total_cut = {t: outcome.get((process, t, None)) for t in SPLIT_TEMPS}
        broken = [key for key, value in cuts.items() if None in value.values()]
        if broken or None in total_cut.values():
            lines += [f"{process}: FAILED, runs without IOSC for {broken[:3] or 'the run with every entry'}", ""]
            continue
        marked = {key[2] for key in transient if key[0] == process}
        split, shares, rise, free = split_lines(process, base, cuts, total_cut, chosen, marked)
        lines += split + [""]
        rises[process] = (shares, rise, free)

    if ("ff", 125) in tables:
        groups, drive = tables[("ff", 125)]
        large = [group for group in groups if drive[group["node"]][0]
                 and abs(group["leak"]) > 0.1 * drive[group["node"]][0]]
        if large:
            conclusions.append("At ff, 125 C these entries exceed a tenth of their node's drive:")
            for group in sorted(large, key=lambda g: -abs(g["leak"]) / drive[g["node"]][0]):
                conclusions.append(f"  {group['node']}: {group['base']} {NAMES[group['terminal']]} "
                                   f"({group['kind']}), {abs(group['leak']) * 1e9:.3g} nA against "
                                   f"{drive[group['node']][0] * 1e9:.3g} nA")
        else:
            conclusions.append("At ff, 125 C no entry exceeds a tenth of its node's drive.")
    else:
        conclusions.append("ff, 125 C has no operating point, so no entry is judged there.")
    for item, (groups, drive) in tables.items():
        if item[1] not in TABLE_TEMPS:
            continue
        voltages = results[item][1]["voltages"]
        for node in START_NODES:
            level = voltages[voltages["names"][node]]
            if min(level, VDD - level) > 0.1:
                conclusions.append(f"{item[0]}, {item[1]} C: {node} rests at {level:.3f} V, "
                                   f"{VDD - level:.3f} V under the rail.")
        for group in groups:
            if group["node"] in START_NODES and group["kind"] == "off" and abs(group["leak"]) > 10e-9:
                conclusions.append(f"{item[0]}, {item[1]} C: {group['base']} conducts {abs(group['leak']) * 1e9:.3g} nA "
                                   f"while off, on {group['node']}.")
    for process, (shares, rise, free) in rises.items():
        top = shares[:3]
        text = ", ".join(f"{group['node']} {group['base']} {NAMES[group['terminal']]} {share[125] * 1e9:+.2f} nA"
                         for _, group, share in top)
        conclusions.append(f"{process}: IOSC rises {rise[125] * 1e9:+.2f} nA from 27 to 125 C; the loop with "
                           f"every entry handed back rises {free[125] * 1e9:+.2f} nA; largest entries {text}.")
    for key, reason in failures.items():
        conclusions.append(f"failed: {key}: {reason}")
    lines += ["Conclusions"] + conclusions

    text = "\n".join(lines) + "\n"
    arguments.summary.write_text(text)
    print(text)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
