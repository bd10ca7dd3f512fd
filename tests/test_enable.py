import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from padtick import enable, measure, spice, startup

CASES_FOLDER = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES_FOLDER))
import make_enable_cases as cases  # noqa: E402

ROOT = CASES_FOLDER.parent.parent
CASES = Path(tempfile.mkdtemp(prefix="padtick-enable-cases-"))
subprocess.run([sys.executable, CASES_FOLDER / "make_enable_cases.py", CASES], check=True)

STAGE = cases.PERIOD / 14


# enable

def test_enable_figures():
    figures = enable.enable_figures(cases.enable_record())
    assert figures["edge_us"] == pytest.approx(150.0, abs=0.01)
    assert figures["pulse_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(1e6 * cases.SETTLE, abs=0.01)
    delay = cases.READY - cases.IOSC_TAU * np.log(10)
    assert figures["ready_stages"] == pytest.approx(delay / STAGE, abs=0.01)
    # OUT reaches 10% 40% of its 50 ns edge after its mid-rail crossing
    assert figures["stop_periods"] == pytest.approx((cases.OUT_DELAY + 0.4 * cases.EDGE) / cases.PERIOD, rel=1e-3)
    assert figures["stop_edges"] == 0


@pytest.mark.parametrize("short, share", [
    ([(6, "high", 9e-6)], 30.0),
    ([(8, "low", 8.4e-6)], 28.0),
    ([(3, "high", 9e-6), (10, "low", 8.4e-6)], 28.0),
    ([(3, "low", 8.4e-6), (10, "high", 9e-6)], 28.0),
    ([(3, "high", 8.4e-6), (10, "low", 9e-6)], 28.0),
])
def test_enable_shortest_pulse(short, share):
    figures = enable.enable_figures(cases.enable_record(short=short))
    assert figures["pulse_pct"] == pytest.approx(share, abs=0.01)


def test_pulse_after_twenty_cycles_is_not_judged():
    figures = enable.enable_figures(cases.enable_record(short=[(21, "high", 3e-6)]))
    assert figures["pulse_pct"] == pytest.approx(50.0, abs=0.01)


def test_edge_after_en_falls_is_counted():
    figures = enable.enable_figures(cases.enable_record(added=True))
    assert figures["stop_edges"] == 1
    assert figures["stop_periods"] == pytest.approx((cases.OUT_DELAY + 0.4 * cases.EDGE) / cases.PERIOD, rel=1e-3)


def test_enable_without_fall_fails():
    record = cases.enable_record()
    record["v(en)"] = np.maximum.accumulate(record["v(en)"])
    with pytest.raises(measure.MeasureError, match="0 falling edges of v\\(en\\)"):
        enable.enable_figures(record)


def test_enable_record_ending_at_the_fall_fails():
    record = cases.enable_record()
    keep = record["time"] < record["time"][-1] - 40e-6
    with pytest.raises(measure.MeasureError, match="less than a period"):
        enable.enable_figures({name: values[keep] for name, values in record.items()})


def test_too_few_cycles_before_the_fall_fail():
    record = cases.enable_record()
    late = record["time"] > cases.EN_RISE + 500e-6
    record["v(en)"] = np.where(late, 0.0, record["v(en)"])
    with pytest.raises(measure.MeasureError, match="needed for 20 cycles"):
        enable.enable_figures(record)


def test_ready_before_iosc_is_negative():
    time = np.linspace(0, 200e-6, 2001)
    iosc = np.clip((time - 10e-6) / 100e-6, 0, 1) * 0.2
    rdy = np.where(time > 80e-6, 1.2, 0.0)
    # IOSC reaches 0.18 V at 100 us, RDY rises at 80 us
    delay = startup.ready_delay(time, iosc, rdy, 5e-6, 0.2, 1.2)
    assert delay == pytest.approx(-20e-6, abs=0.2e-6)


# restart

@pytest.mark.parametrize("width", [1e-6, 30e-6, 1e-3])
def test_restart_edge(width):
    figures = enable.restart_figures(cases.restart_record(width))
    assert figures["edge_us"] == pytest.approx(1e6 * cases.RESTART_EDGE, abs=0.01)


def test_restart_without_return_fails():
    record = cases.restart_record(30e-6)
    record["v(en)"] = np.minimum.accumulate(record["v(en)"])
    with pytest.raises(measure.MeasureError, match="0 rising edges of v\\(en\\)"):
        enable.restart_figures(record)


def silent_after(record, back, span):
    """The record with OUT low from the return on, run on to span after it."""
    time = record["time"]
    extra = np.linspace(time[-1], back + span, 200)[1:]
    silent = {"time": np.concatenate([time, extra])}
    for name, values in record.items():
        if name != "time":
            silent[name] = np.concatenate([values, np.full_like(extra, values[-1])])
    silent["v(out)"] = np.where(silent["time"] > back, 0.0, silent["v(out)"])
    return silent


def test_restart_without_edge_gives_the_span():
    back = cases.EN_FALL + 30e-6
    record = silent_after(cases.restart_record(30e-6), back, 1.3e-3)
    figures = enable.restart_figures(record)
    assert figures["edge_us"] == pytest.approx(1300, abs=0.01)


def test_restart_without_edge_in_a_short_record_fails():
    back = cases.EN_FALL + 30e-6
    record = silent_after(cases.restart_record(30e-6), back, 1.0e-3)
    with pytest.raises(measure.MeasureError, match="short of 1200 us"):
        enable.restart_figures(record)


# dip

def test_dip_with_ready_held_through_a_stopped_loop():
    figures = enable.dip_figures(cases.dip_record(0.2, cases.DIP_BACK + 1e-6))
    assert figures["edge_us"] == pytest.approx(1e6 * cases.DIP_EDGE, abs=0.01)
    # IOSC is 150 mV down 425 us in, and RDY falls at 2056 us
    assert figures["stopped_ready_us"] == pytest.approx(2056 - 425, abs=0.5)
    assert figures["drop_mv"] == pytest.approx(200, abs=0.01)


def test_dip_with_ready_low_before_the_loop_stops():
    figures = enable.dip_figures(cases.dip_record(0.2, 300e-6))
    assert figures["stopped_ready_us"] == 0
    assert figures["edge_us"] == pytest.approx(1e6 * cases.DIP_EDGE, abs=0.01)


def test_dip_with_running_loop():
    figures = enable.dip_figures(cases.dip_record(0.09, cases.DIP_BACK + 1e-6))
    assert figures["stopped_ready_us"] == 0
    assert figures["drop_mv"] == pytest.approx(90, abs=0.01)


def test_no_dip_fails():
    record = cases.dip_record(0.09, cases.DIP_BACK + 1e-6)
    record["v(vdd)"] = np.full_like(record["time"], cases.VDD)
    with pytest.raises(measure.MeasureError, match="does not dip"):
        enable.dip_figures(record)


def test_dip_from_an_unsettled_rail_fails():
    record = cases.dip_record(0.09, cases.DIP_BACK + 1e-6)
    record["v(vdd)"] = np.where(record["time"] < 30e-6, 1.0, record["v(vdd)"])
    with pytest.raises(measure.MeasureError, match="settled rail"):
        enable.dip_figures(record)


def test_dip_without_edge_after_return_fails():
    record = cases.dip_record(0.09, cases.DIP_BACK + 1e-6)
    record["v(out)"] = np.where(record["time"] > cases.DIP_BACK, 0.0, record["v(out)"])
    with pytest.raises(measure.MeasureError, match="no full-swing output edge"):
        enable.dip_figures(record)


def test_dip_without_edge_gives_the_span():
    record = silent_after(cases.dip_record(0.09, cases.DIP_BACK + 1e-6), cases.DIP_BACK, 1.2e-3)
    assert enable.dip_figures(record)["edge_us"] == pytest.approx(1200, abs=0.01)


# dip with the cycles after the return judged

# IOSC comes back within 20 mV at 90% of its 100 us ramp after the rail is back
IOSC_BACK = cases.DIP_BACK + 100e-6 * (1 - 0.02 / 0.2)


def test_dip_cycles_after_the_return():
    figures = enable.dip_figures(cases.dip_record(0.2, 300e-6, after=24), cycles=20)
    assert figures["edge_us"] == pytest.approx(1e6 * cases.DIP_EDGE, abs=0.01)
    assert figures["pulse_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["bottom_v"] == pytest.approx(0.5, abs=1e-9)
    # RDY rises 150 us after the rail's return
    ready = cases.DIP_BACK + 150e-6 - IOSC_BACK
    assert figures["ready_stages"] == pytest.approx(ready / STAGE, abs=0.01)


def test_dip_ready_with_the_rail_before_iosc_is_negative():
    # RDY stays high through a dip to 0.3 V and comes back with the rail, 0.6 V on its 10 us edge
    record = cases.dip_record(0.2, cases.DIP_BACK + 1e-6, after=24)
    rail = record["v(vdd)"]
    deeper = cases.VDD - (cases.VDD - rail) * 0.9 / 0.7
    record["v(xdut.rdy)"] = record["v(xdut.rdy)"] / rail * deeper
    record["v(vdd)"] = deeper
    figures = enable.dip_figures(record, cycles=20)
    assert figures["bottom_v"] == pytest.approx(0.3, abs=1e-9)
    ready = 2.05e-3 + 10e-6 * 0.3 / 0.9 - IOSC_BACK
    assert ready < 0
    assert figures["ready_stages"] == pytest.approx(ready / STAGE, abs=0.01)


@pytest.mark.parametrize("short, share", [
    ([(4, "high", 9e-6)], 30.0),
    ([(12, "low", 8.4e-6)], 28.0),
    ([(3, "high", 9e-6), (10, "low", 8.4e-6)], 28.0),
    ([(3, "low", 8.4e-6), (10, "high", 9e-6)], 28.0),
])
def test_dip_shortest_pulse(short, share):
    figures = enable.dip_figures(cases.dip_record(0.2, 300e-6, after=24, short=short), cycles=20)
    assert figures["pulse_pct"] == pytest.approx(share, abs=0.01)


def test_dip_pulse_after_the_judged_cycles_is_not_judged():
    record = cases.dip_record(0.2, 300e-6, after=24, short=[(20, "high", 3e-6)])
    assert enable.dip_figures(record, cycles=20)["pulse_pct"] == pytest.approx(50.0, abs=0.01)


def test_dip_without_the_cycles_fails():
    with pytest.raises(measure.MeasureError, match="needed for 20 cycles"):
        enable.dip_figures(cases.dip_record(0.2, 300e-6, after=12), cycles=20)


def test_dip_without_cycles_has_no_pulse_figure():
    figures = enable.dip_figures(cases.dip_record(0.2, 300e-6, after=24))
    assert list(figures) == ["edge_us", "stopped_ready_us", "drop_mv", "bottom_v"]


def test_dip_bottom_follows_the_rail():
    record = cases.dip_record(0.2, 300e-6)
    record["v(vdd)"] = np.where(record["v(vdd)"] < 0.6, 0.3, record["v(vdd)"])
    assert enable.dip_figures(record)["bottom_v"] == pytest.approx(0.3, abs=1e-9)


# standby

def test_standby_current():
    figures = enable.standby_figures(cases.standby_record())
    assert figures["current_na"] == pytest.approx(cases.STANDBY_NA, rel=1e-6)


def test_standby_current_still_settling_fails():
    with pytest.raises(measure.MeasureError, match="not settled"):
        enable.standby_figures(cases.standby_record(tau=5e-3))


def test_short_standby_record_fails():
    with pytest.raises(measure.MeasureError, match="two windows"):
        enable.standby_figures(cases.standby_record(stop=1.5e-3))


def test_small_current_is_held_to_the_floor():
    time = np.linspace(0, 3e-3, 3001)
    # 0.30 nA rising to 0.33 nA: 10% but only 0.03 nA
    current = -1e-9 * (0.30 + 0.01 * time / 1e-3)
    assert enable.standby_current(time, current) == pytest.approx(-0.325e-9, rel=1e-6)


# command line

def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "padtick.enable", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("bench, names", [
    ("enable", ["edge_us", "pulse_pct", "settle_us", "ready_stages", "stop_periods", "stop_edges"]),
    ("restart", ["edge_us"]),
    ("dip", ["edge_us", "stopped_ready_us", "drop_mv", "bottom_v"]),
    ("standby", ["current_na"]),
])
def test_command_prints_figures(bench, names):
    done = run_command(bench, CASES / f"{bench}.raw")
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == names
    values = spice.values(done.stdout)
    assert all(np.isfinite(list(values.values())))


def test_dip_command_judges_the_cycles_given():
    done = run_command("dip", CASES / "dip_cycles.raw", "--cycles", 20)
    assert done.returncode == 0, done.stderr
    values = spice.values(done.stdout)
    assert list(values) == ["edge_us", "stopped_ready_us", "drop_mv", "bottom_v", "pulse_pct", "ready_stages"]
    assert values["pulse_pct"] == pytest.approx(50.0, abs=0.01)


def test_dip_command_takes_the_cycles_from_signoff():
    environment = dict(os.environ, SIGNOFF_CYCLES="20")
    done = subprocess.run([sys.executable, "-m", "padtick.enable", "dip", CASES / "dip.raw"],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    # the record holds one cycle after the return, so the pulses can't be judged
    assert done.returncode != 0
    assert done.stdout == ""
    assert "needed" in done.stderr


def test_cycles_are_for_the_dip_only():
    done = run_command("restart", CASES / "restart.raw", "--cycles", 20)
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_reads_the_known_answer():
    values = spice.values(run_command("enable", CASES / "enable.raw").stdout)
    assert values["edge_us"] == pytest.approx(150.0, abs=0.01)
    values = spice.values(run_command("standby", CASES / "standby.raw").stdout)
    assert values["current_na"] == pytest.approx(cases.STANDBY_NA, rel=1e-5)


@pytest.mark.parametrize("bench", ["enable", "restart", "dip", "standby"])
@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_command_fails_on_a_broken_file(bench, damage):
    done = run_command(bench, CASES / f"{bench}_{damage}.raw")
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("error: ")


def test_command_fails_on_a_missing_file():
    done = run_command("enable", CASES / "absent.raw")
    assert done.returncode != 0
    assert "no such raw file" in done.stderr


def test_command_fails_on_the_wrong_record():
    done = run_command("enable", CASES / "standby.raw")
    assert done.returncode != 0
    assert "no vector v(out)" in done.stderr


# the decks as command benches

class FakeBench:
    temp, vdd, netlist, top = 27.0, 1.2, Path("/runs/cells.spice"), ".subckt padtick\n.ends padtick\n"

    def __init__(self, folder):
        self.folder = folder

    def header_file(self, temp, vdd):
        return self.folder / "header.spice"


def test_command_deck_puts_signoff_cells_in_place():
    text = enable.command_deck("restart", Path("/runs/header.spice"), Path("/runs/cells.spice"),
                               ".subckt padtick\n.ends padtick\n", "40n", {"width": "1m"})
    assert enable.CELLS not in text
    assert ".include /runs/header.spice\n.include /runs/cells.spice\n\n.subckt padtick" in text
    assert "\ntran 40n " in text and "\ntran 50n " not in text
    assert text.endswith(".param width=1m\n.end\n")
    # the deck's own default comes first, so the parameter set after it wins
    assert text.index(".param width=30u") < text.index(".param width=1m")


def failing_run(failures):
    """A stand-in for spice.run that fails with the given messages in turn, then writes a record."""
    calls = []

    def run(text, folder, name, timeout):
        calls.append(re.search(r"^tran (\S+)", text, re.M)[1])
        if len(calls) <= len(failures):
            raise spice.SimulationError(failures[len(calls) - 1])
        (folder / "restart.raw").write_bytes(cases.binary(cases.restart_record(30e-6), "stand-in"))
    return run, calls


def test_stopped_run_is_taken_again_at_a_finer_ceiling(tmp_path):
    run, calls = failing_run(["ngspice failed: Timestep too small"])
    record = enable.simulate("restart", FakeBench(tmp_path), {"width": "30u"}, run=run)
    assert calls == ["50n", "40n"]
    assert enable.restart_figures(record)["edge_us"] == pytest.approx(1e6 * cases.RESTART_EDGE, abs=0.01)


def test_other_failure_is_not_run_again(tmp_path):
    run, calls = failing_run(["ngspice failed: source stepping failed"])
    with pytest.raises(spice.SimulationError, match="source stepping"):
        enable.simulate("restart", FakeBench(tmp_path), {"width": "30u"}, run=run)
    assert calls == ["50n"]


def test_every_ceiling_stopped_fails(tmp_path):
    run, calls = failing_run(["ngspice failed: Timestep too small"] * 3)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        enable.simulate("restart", FakeBench(tmp_path), {"width": "30u"}, run=run)
    assert calls == ["50n", "40n", "25n"]


def test_command_bench_needs_signoff():
    done = subprocess.run([sys.executable, "-m", "padtick.enable", "restart"], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not set" in done.stderr


# the datasheet's waveform

def test_enable_plot_writes_a_picture(tmp_path):
    from padtick import enable_plot
    png = tmp_path / "enable.png"
    assert enable_plot.main([str(CASES / "enable.raw"), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_enable_plot_fails_without_rdy(tmp_path):
    from padtick import enable_plot
    assert enable_plot.main([str(CASES / "standby.raw"), str(tmp_path / "standby.png")]) == 1


# the dip's cycle count as signoff hands it over

@pytest.mark.parametrize("text, count", [("20", 20), ("20.0", 20), ("0", 0)])
def test_cycle_count_as_handed_over(text, count):
    assert enable.whole(text) == count


@pytest.mark.parametrize("text", ["20.5", "-1", "twenty", ""])
def test_cycle_count_that_is_no_count_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        enable.whole(text)
