"""Slack and violation figures from a flow run of the trim-search logic."""

import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "ptk_trim_search"
CORNERS = ("slow", "fast")
TIMING_KEYS = ("corner", "endpoints", "registers", "clocked_registers", "setup_slack_ns", "hold_slack_ns")

# Liberty design rules as the flow reports them after the final step
FINISH_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")
ANTENNA_KEYS = ("detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins")

# the kit's DRC decks, each with the line its log ends on
KIT_DECKS = {
    "main": "KLayout DRC run for tables 'main' completed in",
    "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed in",
}

# OpenSTA reports a corner with no timed path as a slack of 1e30
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def read_timing(path, corner):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in TIMING_KEYS or fields[0] in values:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        values[fields[0]] = fields[1]
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    if values["corner"] != corner:
        raise ReportError(f"{path}: corner {values['corner']}, expected {corner}")

    try:
        counts = {key: int(values[key]) for key in ("endpoints", "registers", "clocked_registers")}
        slacks = {key: float(values[key]) for key in ("setup_slack_ns", "hold_slack_ns")}
    except ValueError as error:
        raise ReportError(f"{path}: {error}") from None
    if counts["endpoints"] == 0 or counts["registers"] == 0:
        raise ReportError(f"{path}: nothing was timed")
    if counts["clocked_registers"] != counts["registers"]:
        raise ReportError(f"{path}: {counts['registers'] - counts['clocked_registers']} registers have no clock")
    for key, slack in slacks.items():
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise ReportError(f"{path}: {key} {slack} is no timed path")
    return slacks


def count_route_drc(path):
    """Violations in the detailed router's report, which is empty when routing is clean."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.startswith(("\tsrcs:", "\tbbox =", "\tcongestion information:")) and count:
            continue
        elif line.strip():
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
    return count


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count {key}")
        values[key] = value
    return values


def count_kit_drc(path):
    """Markers per rule in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    if root.tag != "report-database" or root.findtext("top-cell") != DESIGN:
        raise ReportError(f"{path}: not a DRC database of {DESIGN}")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items")
    rules = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise ReportError(f"{path}: a marker with no rule")
        rules[rule] = rules.get(rule, 0) + 1
    return rules


def check_kit_decks(folder):
    for deck, line in KIT_DECKS.items():
        if line not in read_text(folder / f"6_final_{DESIGN}_{deck}.log"):
            raise ReportError(f"{folder}: the kit's {deck} deck did not finish")


def figures(run):
    run = Path(run)
    reports = run / "reports" / "ihp-sg13g2" / DESIGN / "base"
    logs = run / "logs" / "ihp-sg13g2" / DESIGN / "base"

    slack = {}
    for corner in CORNERS:
        timing = read_timing(run / f"sta_{corner}.txt", corner)
        slack[corner] = min(timing.values())

    route_drc = count_route_drc(reports / "5_route_drc.rpt")
    route_metrics = read_metrics(logs / "5_2_route.json", ("detailedroute__route__drc_errors",) + ANTENNA_KEYS)
    if route_metrics["detailedroute__route__drc_errors"] != route_drc:
        raise ReportError(f"{reports / '5_route_drc.rpt'}: {route_drc} violations, the route log gives "
                          f"{route_metrics['detailedroute__route__drc_errors']}")
    antenna = sum(route_metrics[key] for key in ANTENNA_KEYS)
    design_rules = sum(read_metrics(logs / "6_report.json", FINISH_KEYS).values())
    check_kit_decks(run / "drc")
    kit_rules = count_kit_drc(run / "drc" / f"6_final_{DESIGN}_full.lyrdb")

    for rule, count in sorted(kit_rules.items()):
        print(f"kit DRC {rule}: {count}", file=sys.stderr)
    print(f"route DRC: {route_drc}, antenna: {antenna}, slew, cap and fanout: {design_rules}, "
          f"kit DRC: {sum(kit_rules.values())}", file=sys.stderr)

    return {
        "slack_slow_ns": slack["slow"],
        "slack_fast_ns": slack["fast"],
        "violations": route_drc + antenna + design_rules + sum(kit_rules.values()),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
