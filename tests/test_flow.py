import importlib.util
from pathlib import Path

import pytest

FIGURES = Path(__file__).resolve().parent.parent / "flow" / "figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", FIGURES)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

BASE = "ihp-sg13g2/ptk_trim_search/base"

# a run with a few of every kind of violation, in the tools' own formats

TIMING = {
    "slow": "corner slow\nendpoints 156\nregisters 48\nclocked_registers 48\n"
            "setup_slack_ns 761.2500\nhold_slack_ns 0.4700\n",
    "fast": "corner fast\nendpoints 156\nregisters 48\nclocked_registers 48\n"
            "setup_slack_ns 0.3100\nhold_slack_ns 0.9000\n",
}

ROUTE_DRC = """violation type: Short
\tsrcs: net:_084_ net:edges\\[2\\]
\tbbox = (34.4600, 73.7550) - (34.6600, 74.0450) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:net55
\tbbox = (108.3750, 77.0050) - (108.5800, 77.1800) on Layer Metal2
"""

ROUTE_METRICS = """{
  "detailedroute__route__drc_errors__iter:0": 55,
  "detailedroute__route__drc_errors": 2,
  "detailedroute__antenna__violating__nets": 1,
  "detailedroute__antenna__violating__pins": 1
}"""

FINISH_METRICS = """{
  "finish__timing__drv__max_slew": 0,
  "finish__timing__drv__max_cap": 1,
  "finish__timing__drv__max_fanout": 0,
  "finish__design__instance__count__stdcell": 274
}"""

KIT_ITEM = """ <item>
  <tags />
  <category>'{rule}'</category>
  <cell>ptk_trim_search</cell>
  <visited>false</visited>
  <multiplicity>1</multiplicity>
  <values>
   <value>polygon: (0,0;0,1;1,1;1,0)</value>
  </values>
 </item>
"""

KIT_DRC = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <description>Main DRC Run Report at</description>
 <top-cell>ptk_trim_search</top-cell>
 <items>
{items}</items>
</report-database>
"""

KIT_LOGS = {
    "main": "Memory Usage (606872K) : KLayout DRC run for tables 'main' completed in 66.54 seconds\n",
    "sg13g2_maximal": "Memory Usage (663024K) : KLayout DRC run for maximum ruleSet completed in 191.59 seconds\n",
}

FILES = {
    "sta_slow.txt": TIMING["slow"],
    "sta_fast.txt": TIMING["fast"],
    f"reports/{BASE}/5_route_drc.rpt": ROUTE_DRC,
    f"logs/{BASE}/5_2_route.json": ROUTE_METRICS,
    f"logs/{BASE}/6_report.json": FINISH_METRICS,
    "drc/6_final_ptk_trim_search_full.lyrdb": KIT_DRC.format(
        items="".join(KIT_ITEM.format(rule=rule) for rule in ("M2.b", "M2.b", "V1.a"))),
    "drc/6_final_ptk_trim_search_main.log": KIT_LOGS["main"],
    "drc/6_final_ptk_trim_search_sg13g2_maximal.log": KIT_LOGS["sg13g2_maximal"],
}

# 2 route, 1 + 1 antenna, 1 capacitance and 3 kit markers
VIOLATIONS = 8


def write_run(folder, **changes):
    for name, text in {**FILES, **changes}.items():
        if text is None:
            continue
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_known_run(tmp_path):
    values = figures.figures(write_run(tmp_path))
    assert values == {"slack_slow_ns": 0.47, "slack_fast_ns": 0.31, "violations": VIOLATIONS}


def test_printed_figures(tmp_path, capsys):
    assert figures.main(["figures.py", str(write_run(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 0.4700", "slack_fast_ns = 0.3100", f"violations = {VIOLATIONS}"]


# the worst of setup and hold, in both orders

@pytest.mark.parametrize("setup, hold, worst", [
    ("5.0000", "-0.2000", -0.2),
    ("-0.2000", "5.0000", -0.2),
])
def test_worst_of_setup_and_hold(tmp_path, setup, hold, worst):
    text = TIMING["fast"].replace("0.3100", setup).replace("0.9000", hold)
    assert figures.figures(write_run(tmp_path, **{"sta_fast.txt": text}))["slack_fast_ns"] == worst


def test_clean_route_report(tmp_path):
    run = write_run(tmp_path, **{
        f"reports/{BASE}/5_route_drc.rpt": "",
        f"logs/{BASE}/5_2_route.json": ROUTE_METRICS.replace('_errors": 2', '_errors": 0'),
    })
    assert figures.figures(run)["violations"] == VIOLATIONS - 2


# missing and garbled reports

@pytest.mark.parametrize("name", sorted(FILES))
def test_missing_report(tmp_path, name, capsys):
    run = write_run(tmp_path, **{name: None})
    with pytest.raises(figures.ReportError, match="missing"):
        figures.figures(run)
    assert figures.main(["figures.py", str(run)]) == 1
    assert capsys.readouterr().out == ""


GARBLED = {
    "timing line": ("sta_slow.txt", TIMING["slow"] + "Error: sta.tcl, 25 unknown\n"),
    "timing value": ("sta_slow.txt", TIMING["slow"].replace("0.4700", "nan")),
    "timing word": ("sta_slow.txt", TIMING["slow"].replace("0.4700", "MET")),
    "timing cut short": ("sta_fast.txt", TIMING["fast"].split("setup")[0]),
    "timing twice": ("sta_fast.txt", TIMING["fast"] + "hold_slack_ns 0.9000\n"),
    "no timed path": ("sta_slow.txt", TIMING["slow"].replace("761.2500", "1000000000000000019884624838656.0000")),
    "unclocked registers": ("sta_fast.txt", TIMING["fast"].replace("clocked_registers 48", "clocked_registers 3")),
    "no endpoints": ("sta_fast.txt", TIMING["fast"].replace("endpoints 156", "endpoints 0")),
    "wrong corner": ("sta_fast.txt", TIMING["slow"]),
    "route line": (f"reports/{BASE}/5_route_drc.rpt", ROUTE_DRC + "[ERROR DRT-0001] out of memory\n"),
    "route count": (f"reports/{BASE}/5_route_drc.rpt", ROUTE_DRC.split("violation type: Metal")[0]),
    "route json": (f"logs/{BASE}/5_2_route.json", ROUTE_METRICS[:40]),
    "antenna key": (f"logs/{BASE}/5_2_route.json", ROUTE_METRICS.replace("violating__pins", "pins")),
    "finish key": (f"logs/{BASE}/6_report.json", FINISH_METRICS.replace("max_cap", "cap")),
    "finish value": (f"logs/{BASE}/6_report.json", FINISH_METRICS.replace('max_slew": 0', 'max_slew": "N/A"')),
    "kit xml": ("drc/6_final_ptk_trim_search_full.lyrdb", KIT_DRC[:120]),
    "kit cell": ("drc/6_final_ptk_trim_search_full.lyrdb", KIT_DRC.format(items="").replace(
        "<top-cell>ptk_trim_search", "<top-cell>other")),
    "kit deck": ("drc/6_final_ptk_trim_search_sg13g2_maximal.log", "Starting maximal rule set\n"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_report(tmp_path, case):
    name, text = GARBLED[case]
    with pytest.raises(figures.ReportError):
        figures.figures(write_run(tmp_path, **{name: text}))
