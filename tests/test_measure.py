import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from padtick import measure, spice

# The raw inputs are written afresh by their generator in tests/cases/ for every session,
# so no waveform file is kept in the repository.
GENERATOR = Path(__file__).resolve().parent / "cases" / "make_cases.py"
ROOT = GENERATOR.parent.parent.parent
CASES = Path(tempfile.mkdtemp(prefix="padtick-cases-"))
subprocess.run([sys.executable, GENERATOR, CASES], check=True)

# answers of tests/cases/make_cases.py
SWING_PCT = (1.15 - 0.05) / 1.2 * 100
IAVG_NA = 300.0


def figures(name, **options):
    return measure.measure_file(CASES / name, **options)


# known square waves

@pytest.mark.parametrize("name, frequency", [
    ("square_low.raw", 32768.0),
    ("square_high.raw", 40000.0),
    ("square_low_padded.raw", 32768.0),
])
def test_square_wave(name, frequency):
    result = figures(name)
    assert result["freq_hz"] == pytest.approx(frequency, rel=1e-9)
    assert result["duty_pct"] == pytest.approx(30.0, abs=1e-6)
    assert result["swing_pct"] == pytest.approx(SWING_PCT, rel=1e-9)
    assert result["iavg_na"] == pytest.approx(IAVG_NA, abs=0.05)


def test_binary_and_ascii_read_alike():
    low = measure.read_transient(CASES / "square_low.raw")
    high = measure.read_transient(CASES / "square_high.raw")
    assert list(low) == list(high) == ["time", "v(out)", "v(vdd)", "i(vsup)"]
    assert high["time"][0] == pytest.approx(250e-6)
    assert np.all(np.diff(low["time"]) > 0)


def test_window_is_whole_periods():
    # the supply current carries a sine at the wave's frequency, so a window that is off by
    # part of a period moves the average by several nA
    result = figures("square_low.raw", skip=2, cycles=5)
    assert result["iavg_na"] == pytest.approx(IAVG_NA, abs=0.05)


def test_threshold_fraction():
    # the linear edges last 100 ns and cross 0.05 to 1.15 V, so a 25% threshold moves the
    # rising edge earlier and the falling edge later by the same time
    result = figures("square_low.raw", fraction=0.25)
    shift = (0.5 - (0.25 * 1.2 - 0.05) / 1.1) * 100e-9
    assert result["duty_pct"] == pytest.approx(30.0 + 2 * shift * 32768 * 100, abs=1e-6)


def test_crossings_both_orders():
    time = np.arange(9.0)
    starting_low = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0], dtype=float)
    rising, falling = measure.crossings(time, starting_low, 0.5, 0.1)
    assert rising == pytest.approx([1.5, 5.5])
    assert falling == pytest.approx([3.5, 7.5])

    rising, falling = measure.crossings(time, 1 - starting_low, 0.5, 0.1)
    assert rising == pytest.approx([3.5, 7.5])
    assert falling == pytest.approx([1.5, 5.5])


def test_ripple_makes_no_edge():
    time = np.arange(7.0)
    signal = np.array([0, 0.52, 0.48, 0.53, 1, 0.47, 0])
    rising, falling = measure.crossings(time, signal, 0.5, 0.1)
    assert rising == pytest.approx([2.0 + 0.02 / 0.05])
    assert falling == pytest.approx([4.0 + 0.5 / 0.53])


# broken inputs

@pytest.mark.parametrize("name, words", [
    ("truncated.raw", "truncated"),
    ("truncated_ascii.raw", "truncated"),
    ("garbled.raw", "no. points"),
    ("noise.raw", "unreadable"),
    ("missing.raw", "no such raw file"),
])
def test_bad_file_fails(name, words):
    with pytest.raises(measure.RawFileError, match=words):
        figures(name)


def test_too_few_edges_fails():
    with pytest.raises(measure.MeasureError, match="5 rising edges, 8 needed"):
        figures("few_edges.raw")


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError, match="no vector v\\(osc\\)"):
        figures("square_low.raw", signal="v(osc)")


# command line

def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "padtick.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures():
    done = run_command(CASES / "square_high.raw")
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["freq_hz", "duty_pct", "swing_pct", "iavg_na"]
    values = spice.values(done.stdout)
    assert values["freq_hz"] == pytest.approx(40000.0, rel=1e-6)
    assert values["duty_pct"] == pytest.approx(30.0, abs=1e-4)


@pytest.mark.parametrize("name", ["truncated.raw", "garbled.raw", "few_edges.raw", "missing.raw"])
def test_command_fails(name):
    done = run_command(CASES / name)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("error: ")


# ngspice's own output

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_reads_ngspice_output(kind):
    # a 30% pulse into the output node and 1 MOhm on the supply
    deck = f"""* reader check on an ideal pulse
vsup vsrc 0 1.2
rsup vsrc vdd 10
rload vdd 0 1meg
vpulse out 0 pulse(0 1.2 1u 10n 10n 2.99u 10u)
.control
set filetype={kind}
save v(out) v(vdd) i(vsup)
tran 10n 100u
write pulse.raw v(out) v(vdd) i(vsup)
.endc
.end
"""
    folder = ROOT / "build/meas/pytest" / kind
    spice.run(deck, folder, "pulse")
    result = measure.measure_file(folder / "pulse.raw")
    assert result["freq_hz"] == pytest.approx(100e3, rel=1e-6)
    assert result["duty_pct"] == pytest.approx(30.0, abs=0.01)
    assert result["swing_pct"] == pytest.approx(100.0, abs=0.01)
    assert result["iavg_na"] == pytest.approx(1.2 / (1e6 + 10) * 1e9, rel=1e-6)




# a ring still settling

def edges_record(rising, duty=0.5, edge=50e-9, vdd=1.2):
    """OUT high from each rising edge for duty of the cycle that follows it."""
    corners, levels = [], []
    for begin, end in zip(rising[:-1], rising[1:]):
        fall = begin + duty * (end - begin)
        corners += [begin - edge / 2, begin + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.linspace(0, rising[-1] + 5e-6, 20001)
    time = np.union1d(time, corners)
    return {"time": time, "v(out)": np.interp(time, corners, levels), "v(vdd)": np.full_like(time, vdd),
            "i(vsup)": np.full_like(time, -300e-9)}


def test_settling_ring_is_refused():
    # periods of 15, 24 and 29 us, as a ring that started with three edges gives
    rising = np.cumsum([2e-6, 5e-6, 15e-6, 24e-6, 29e-6, 29.3e-6])
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.measure(edges_record(rising), skip=1, cycles=3)


def test_settled_ring_is_read():
    # periods within 0.4% of each other are one steady oscillation
    rising = np.cumsum([2e-6, 30e-6, 30e-6, 30.1e-6, 30e-6, 30e-6])
    result = measure.measure(edges_record(rising), skip=1, cycles=3)
    assert result["freq_hz"] == pytest.approx(3 / 90.1e-6, rel=1e-6)
    assert result["duty_pct"] == pytest.approx(50.0, abs=0.1)
