import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from padtick import measure, spice, startup

CASES_FOLDER = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES_FOLDER))
import make_enable_cases as cases  # noqa: E402

ROOT = CASES_FOLDER.parent.parent
CASES = Path(tempfile.mkdtemp(prefix="padtick-startup-cases-"))
subprocess.run([sys.executable, CASES_FOLDER / "make_enable_cases.py", CASES], check=True)

VDD = 1.2


def ramp_and_square(first_edge, period, start_high, stop=1.2e-3, step=0.1e-6):
    """Supply ramping in 100 us; the output follows the supply in its start state, then toggles
    every half period from first_edge on, with 1 us linear edges."""
    time = np.arange(0, stop, step)
    supply = VDD * np.clip(time / 100e-6, 0, 1)
    level = np.full_like(time, 1.0 if start_high else 0.0)
    for index, edge in enumerate(np.arange(first_edge, stop, period / 2)):
        target = (index % 2 == 0) != start_high
        ramp = np.clip((time - edge + 0.5e-6) / 1e-6, 0, 1)
        level = np.where(time >= edge - 0.5e-6, level + (float(target) - level) * ramp, level)
    return time, level * supply, supply


@pytest.mark.parametrize("start_high", [True, False])
def test_first_edge_after_ramp(start_high):
    time, out, supply = ramp_and_square(400e-6, 30e-6, start_high)
    edge = startup.first_full_swing_edge(time, out, supply)
    assert edge == pytest.approx(400e-6, abs=0.2e-6)


def test_output_following_the_supply_is_no_edge():
    time, out, supply = ramp_and_square(2e-3, 30e-6, True)
    with pytest.raises(measure.MeasureError):
        startup.first_full_swing_edge(time, out, supply)


def test_half_swing_is_no_edge():
    time, out, supply = ramp_and_square(300e-6, 30e-6, False)
    with pytest.raises(measure.MeasureError):
        startup.first_full_swing_edge(time, 0.3 * VDD + 0.5 * out, supply)


def test_bias_settling_time():
    time = np.arange(0, 1.2e-3, 0.5e-6)
    node = 0.4 * (1 - np.exp(-time / 50e-6))
    settled = startup.bias_settled(time, node)
    # 4 mV band on 0.4 V: 0.4 exp(-t/50u) = 4 mV at 230 us
    assert settled == pytest.approx(50e-6 * np.log(100), rel=0.02)


def test_bias_that_never_settles_fails():
    time = np.arange(0, 1.2e-3, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        startup.bias_settled(time, 0.1 * np.sin(time / 20e-6) + time * 100)


# the first cycles

def test_edge_after_a_given_time():
    time, out, supply = ramp_and_square(200e-6, 30e-6, False)
    # edges every 15 us from 200 us; an edge counts once it leaves its rail after the given time
    assert startup.first_full_swing_edge(time, out, supply, after=231e-6) == pytest.approx(245e-6, abs=0.2e-6)
    assert startup.first_full_swing_edge(time, out, supply, after=229e-6) == pytest.approx(230e-6, abs=0.2e-6)
    assert startup.first_full_swing_edge(time, out, supply, after=100e-6) == pytest.approx(200e-6, abs=0.2e-6)


def test_settled_period():
    rising = np.cumsum([0, 40e-6, 31e-6, 30e-6, 30.1e-6, 29.95e-6])
    assert startup.settled_period(rising) == pytest.approx((30e-6 + 30.1e-6 + 29.95e-6) / 3, rel=1e-9)


@pytest.mark.parametrize("tail", [[30e-6, 30e-6, 31e-6], [31e-6, 30e-6, 30e-6]])
def test_unsettled_period_fails(tail):
    rising = np.cumsum([0, 40e-6] + tail)
    with pytest.raises(measure.MeasureError, match="has not settled"):
        startup.settled_period(rising)


@pytest.mark.parametrize("first, second", [(9e-6, 8.4e-6), (8.4e-6, 9e-6)])
def test_shortest_pulse_both_orders(first, second):
    # a short high pulse in cycle 2 and a short low pulse in cycle 12, in both sizes
    periods = [30e-6] * 20
    rising = np.concatenate(([0.0], np.cumsum(periods)))
    highs = np.full(20, 15e-6)
    highs[2] = first
    highs[12] = 30e-6 - second
    falling = rising[:-1] + highs
    assert startup.shortest_pulse(rising, falling, 30e-6) == pytest.approx(0.28, abs=1e-9)


def test_pulses_need_twenty_cycles():
    rising = np.arange(20) * 30e-6
    with pytest.raises(measure.MeasureError, match="20 rising edges, 21 needed"):
        startup.pulses(rising, rising[:-1] + 15e-6)


def test_cycle_with_two_falling_edges_fails():
    rising = np.arange(21) * 30e-6
    falling = np.sort(np.append(rising[:-1] + 15e-6, 61e-6))
    with pytest.raises(measure.MeasureError, match="2 falling edges in the cycle"):
        startup.pulses(rising, falling)


@pytest.mark.parametrize("periods, index", [
    ([36, 33, 31, 30.2, 30, 30, 30], 3),
    ([30, 30.2, 31, 30, 30, 30, 30], 3),
    ([30, 30.1, 29.9, 30, 30, 30, 30], 0),
    ([31, 30, 30, 30, 30, 30, 30], 1),
])
def test_settling(periods, index):
    rising = np.concatenate(([0.0], np.cumsum(periods))) * 1e-6
    assert startup.settling(rising, 30e-6) == pytest.approx(rising[index])


def test_startup_command():
    done = subprocess.run([sys.executable, "-m", "padtick.startup", CASES / "startup.raw"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = spice.values(done.stdout)
    assert list(values) == ["bias_us", "edge_us", "pulse_pct", "settle_us", "ready_stages"]
    # IOSC is 4 mV short of its final level at BIAS_TAU ln(50)
    assert values["bias_us"] == pytest.approx(1e6 * cases.BIAS_TAU * np.log(50), abs=0.5)
    assert values["edge_us"] == pytest.approx(1e6 * cases.STARTUP_EDGE, abs=0.01)
    assert values["pulse_pct"] == pytest.approx(50.0, abs=0.01)
    assert values["settle_us"] == pytest.approx(1e6 * cases.STARTUP_EDGE + 36 + 33 + 31, abs=0.01)
    # IOSC is within 20 mV of its final level at BIAS_TAU ln(10), a stage is 30 us / 14
    ready = cases.STARTUP_READY - cases.BIAS_TAU * np.log(10)
    assert values["ready_stages"] == pytest.approx(ready / (30e-6 / 14), abs=0.01)


def test_startup_command_without_rdy_fails(tmp_path):
    record = cases.startup_record()
    del record["v(xdut.rdy)"]
    path = tmp_path / "startup.raw"
    path.write_bytes(cases.binary(record, "startup without RDY"))
    done = subprocess.run([sys.executable, "-m", "padtick.startup", path], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "v(xdut.rdy)" in done.stderr


@pytest.mark.parametrize("shift", [-1, 1])
def test_ready_delay_either_side(shift):
    time = np.linspace(0, 400e-6, 4001)
    iosc = 0.2 * np.clip(time / 200e-6, 0, 1)
    # IOSC reaches 0.18 V at 180 us
    rdy = np.where(time > 180e-6 + shift * 40e-6, 1.2, 0.0)
    assert startup.ready_delay(time, iosc, rdy, 0.0, 0.2, 1.2) == pytest.approx(shift * 40e-6, abs=0.2e-6)


@pytest.mark.parametrize("name", ["startup_truncated.raw", "startup_garbled.raw", "standby.raw"])
def test_startup_command_fails(name):
    done = subprocess.run([sys.executable, "-m", "padtick.startup", CASES / name],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("error: ")


# a record with no edge at all

def silent_record(stop):
    time = np.linspace(0, stop, 4001)
    supply = cases.ramp([(0, 0), (100e-6, cases.VDD)], time)
    return {"time": time, "v(out)": np.zeros_like(time), "v(vdd)": supply,
            "v(xdut.iosc)": np.zeros_like(time), "v(xdut.rdy)": np.zeros_like(time)}


def run_silent(tmp_path, stop):
    path = tmp_path / "startup.raw"
    path.write_bytes(cases.binary(silent_record(stop), "startup with no edge"))
    return subprocess.run([sys.executable, "-m", "padtick.startup", path], cwd=ROOT, capture_output=True, text=True)


def test_no_edge_over_the_whole_span_gives_that_span(tmp_path):
    done = run_silent(tmp_path, 2.05e-3)
    assert done.returncode == 0, done.stderr
    values = spice.values(done.stdout)
    assert list(values) == ["edge_us"]
    assert values["edge_us"] == pytest.approx(2050, abs=1)
    assert "lower bound" in done.stderr


def test_no_edge_in_a_short_record_fails(tmp_path):
    done = run_silent(tmp_path, 1.5e-3)
    assert done.returncode != 0
    assert done.stdout == ""
