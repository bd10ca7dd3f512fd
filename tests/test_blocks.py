import numpy as np
import pytest

from padtick import blocks, measure

PERIOD = 30e-6


def record(core, ring, buffer, drop=None):
    """A square OUT at 1.2 V and the core's and oscillator's currents in A, drawn from the supply
    as ngspice gives them (negative). The oscillator's ring draws a steady current and its buffer
    a spike at each rising edge."""
    time = np.arange(0, 8 * PERIOD, 0.05e-6)
    phase = (time % PERIOD) / PERIOD
    out = np.where(phase < 0.5, 1.2, 0.0)
    spike = np.where(phase < 0.1, 10 * buffer, 0.0)
    vectors = {"time": time, "v(out)": out, "v(vdd)": np.full_like(time, 1.2),
               "i(vcore)": np.full_like(time, -core), "i(vosc)": -ring - spike}
    vectors["i(vsup)"] = vectors["i(vcore)"] + vectors["i(vosc)"]
    if drop:
        del vectors[drop]
    return vectors


@pytest.mark.parametrize("core, ring", [(130e-9, 120e-9), (120e-9, 130e-9)])
def test_each_block_keeps_its_own_current(core, ring):
    figures = blocks.split(record(core, ring, 30e-9))
    assert figures["core_na"] == pytest.approx(core * 1e9, rel=1e-3)
    assert figures["osc_na"] == pytest.approx(ring * 1e9 + 30, rel=1e-2)
    assert figures["total_na"] == pytest.approx(core * 1e9 + ring * 1e9 + 30, rel=1e-2)


def test_missing_block_current_fails():
    with pytest.raises(measure.MeasureError):
        blocks.split(record(130e-9, 120e-9, 30e-9, drop="i(vosc)"))


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "current.raw"
    path.write_bytes(b"Title: current\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n")
    assert blocks.main([str(path)]) == 1
