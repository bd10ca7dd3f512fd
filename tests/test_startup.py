import numpy as np
import pytest

from padtick import measure, startup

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
