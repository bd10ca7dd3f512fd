import math
import tomllib

import numpy as np
import pytest

from padtick import deck, model, spice

TARGET = 32768.0


def proportional(at_mid):
    return [at_mid * (28 + code) / 44 for code in range(32)]


# F_ring in log I

def test_power_law_is_exact_between_and_beyond_the_runs():
    currents = [40e-9, 60e-9, 90e-9]
    frequencies = [20e3 * (current / 40e-9) ** 0.9 for current in currents]
    for current in (40e-9, 52e-9, 75e-9, 100e-9):
        expected = 20e3 * (current / 40e-9) ** 0.9
        assert model.ring_frequency(current, currents, frequencies) == pytest.approx(expected, rel=1e-9)
    assert model.ring_slope(52e-9, currents, frequencies) == pytest.approx(0.9, rel=1e-9)


def test_interpolation_is_in_log_current_not_linear():
    # a law with curvature in log-log is met exactly, while a straight line in I misses it
    currents = [20e-9, 60e-9, 180e-9]
    law = lambda current: 30e3 * math.exp(0.9 * math.log(current / 60e-9) + 0.05 * math.log(current / 60e-9) ** 2)
    frequencies = [law(current) for current in currents]
    middle = math.sqrt(20e-9 * 60e-9)
    assert model.ring_frequency(middle, currents, frequencies) == pytest.approx(law(middle), rel=1e-9)
    linear = np.interp(middle, currents, frequencies)
    assert abs(linear / law(middle) - 1) > 0.003


def test_order_of_the_runs_does_not_matter():
    currents = [40e-9, 60e-9, 90e-9]
    frequencies = [21e3, 31e3, 45e3]
    forward = model.ring_frequency(70e-9, currents, frequencies)
    backward = model.ring_frequency(70e-9, currents[::-1], frequencies[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


@pytest.mark.parametrize("currents, frequencies", [
    ([40e-9, 60e-9], [21e3, 31e3]),
    ([40e-9, 60e-9, 60e-9], [21e3, 31e3, 31e3]),
    ([40e-9, -60e-9, 90e-9], [21e3, 31e3, 45e3]),
    ([40e-9, 60e-9, 90e-9], [21e3, float("nan"), 45e3]),
    ([40e-9, 60e-9, 90e-9], [21e3, 0.0, 45e3]),
])
def test_garbled_ring_runs_raise(currents, frequencies):
    with pytest.raises(model.ModelError):
        model.ring_frequency(50e-9, currents, frequencies)


def test_oscillator_frequencies_compose_the_terms():
    iosc = np.array([1.4e-9 * (28 + code) for code in range(32)])
    currents = [iosc[0], iosc[16], iosc[31]]
    frequencies = [33.75e3 * current / iosc[16] for current in currents]
    result = model.oscillator_frequencies(iosc, currents, frequencies)
    assert result == pytest.approx(proportional(33.75e3), rel=1e-9)


def test_short_or_dead_currents_raise():
    with pytest.raises(model.ModelError):
        model.oscillator_frequencies(np.full(31, 60e-9), [40e-9, 60e-9, 90e-9], [2e4, 3e4, 4e4])
    currents = np.full(32, 60e-9)
    currents[5] = 0
    with pytest.raises(model.ModelError):
        model.oscillator_frequencies(currents, [40e-9, 60e-9, 90e-9], [2e4, 3e4, 4e4])


# best code

def test_best_code_on_the_proportional_line():
    # 33.75 kHz at code 16: 32768 lies between codes 14 (32.216 kHz) and 15 (32.983 kHz)
    frequencies = proportional(33.75e3)
    assert model.best_code(frequencies) == 15
    assert model.best_code(frequencies, target_hz=33.75e3) == 16


def test_best_code_with_unequal_errors_in_both_orders():
    below_nearer = [30e3] * 32
    below_nearer[3], below_nearer[9] = 32700.0, 32900.0
    assert model.best_code(below_nearer) == 3
    above_nearer = [30e3] * 32
    above_nearer[3], above_nearer[9] = 32900.0, 32800.0
    assert model.best_code(above_nearer) == 9


def test_best_code_is_relative_not_absolute():
    # 0.1% above the target beats 0.11% below it
    frequencies = [1e3] * 32
    frequencies[20] = TARGET * 1.001
    frequencies[21] = TARGET * (1 - 0.0011)
    assert model.best_code(frequencies) == 20


def test_best_code_takes_a_table_by_code():
    table = {code: frequency for code, frequency in enumerate(proportional(33.75e3))}
    assert model.best_code(table) == 15


@pytest.mark.parametrize("frequencies", [
    [],
    [32768.0] * 31,
    [32768.0] * 33,
    [32768.0] * 31 + [float("nan")],
    [32768.0] * 31 + [-1.0],
    {code: 32768.0 for code in range(1, 33)},
    ["fast"] * 32,
])
def test_best_code_refuses_garbled_tables(frequencies):
    with pytest.raises((model.ModelError, ValueError)):
        model.best_code(frequencies)


# largest step

def test_step_of_the_proportional_line_is_one_part_in_28():
    assert model.step_max_pct(proportional(33.75e3)) == pytest.approx(100 / 28, rel=1e-9)


def test_a_step_down_counts_by_its_size():
    # bit 4 drawn with 8 units: code 16 gives 28 + 8 units against 28 + 15 at code 15
    units = [28 + code for code in range(32)]
    for code in range(16, 32):
        units[code] -= 8
    frequencies = [1e3 * unit for unit in units]
    steps = model.steps_pct(frequencies)
    assert steps[15] == pytest.approx((36 / 43 - 1) * 100)
    assert model.step_max_pct(frequencies) == pytest.approx((1 - 36 / 43) * 100)


def test_largest_step_is_picked_from_either_sign():
    up = np.array(proportional(33.75e3))
    up[10:] *= 1.06
    steps = model.steps_pct(up)
    assert steps[9] > 8
    assert model.step_max_pct(up) == pytest.approx(steps[9])
    down = np.array(proportional(33.75e3))
    down[10:] *= 0.9
    steps = model.steps_pct(down)
    assert steps[9] < -6
    assert model.step_max_pct(down) == pytest.approx(-steps[9])


def test_step_needs_every_code():
    with pytest.raises(model.ModelError):
        model.step_max_pct(proportional(33.75e3)[:20])


# mismatch and jitter

def test_sigmas_add_in_quadrature_through_the_slope():
    assert model.sigma_pct(2.0, 0.0, 1.0) == pytest.approx(2.0)
    assert model.sigma_pct(3.0, 4.0, 1.0) == pytest.approx(5.0)
    assert model.sigma_pct(3.0, 4.0, 0.5) == pytest.approx(math.hypot(1.5, 4.0))


def test_jitter_estimate_of_shot_noise():
    # shot noise 2 q I on 60 nA over a 30 us period: sqrt(q / (I T)) = 2.98e-4
    current, period = 60e-9, 30e-6
    density = 2 * 1.602e-19 * current
    estimate = model.jitter_estimate_pct(density, current, 1 / period)
    assert estimate == pytest.approx(100 * math.sqrt(1.602e-19 / (current * period)), rel=1e-9)
    assert estimate == pytest.approx(0.0298, rel=0.01)
    # four times the noise density doubles it, a twice longer period halves its square
    assert model.jitter_estimate_pct(4 * density, current, 1 / period) == pytest.approx(2 * estimate)


# block decks

def test_core_deck_sets_each_code_on_the_pins():
    text = model.core_deck("header.spice", "cells.spice", 1.2)
    assert text.startswith("* ")
    assert text.count("\nop\n") == 32
    block = text.split("echo iosc_18 = ")[0].rsplit("echo iosc_17 = ", 1)[1]
    levels = {line.split()[1]: line.split("=")[1] for line in block.splitlines() if line.startswith("alter")}
    assert levels == {"vt0": "0", "vt1": "1.2", "vt2": "0", "vt3": "0", "vt4": "1.2"}
    assert text.count("sg13_lv_nmos w=2u l=10u") == 9


def test_ring_deck_feeds_the_oscillator_alone():
    text = model.ring_deck("header.spice", "cells.spice", 60e-9, 200e-6, 100e-9)
    assert "iosc vdd iosc 6e-08" in text
    assert "xcore" not in text


# decks on the cells' ports

def ports(path, cell):
    line = next(line for line in (spice.ROOT / path).read_text().splitlines()
                if line.lower().startswith(f".subckt {cell} "))
    return line.split()[2:]


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(f"{name} "))


@pytest.mark.parametrize("build", [
    lambda: model.core_deck("header.spice", "cells.spice", 1.2),
    lambda: model.noise_deck("header.spice", "cells.spice", 1.2),
])
def test_core_decks_enable_the_core(build):
    text = build()
    nodes = instance(text, "xcore")[1:-1]
    assert instance(text, "xcore")[-1] == "ptk_core"
    assert len(nodes) == len(ports("cells/ptk_core.spice", "ptk_core"))
    named = dict(zip(ports("cells/ptk_core.spice", "ptk_core"), nodes))
    assert named["EN"] == "en" and named["RDY"] == "rdy" and named["IOSC"] == "iosc"
    assert "ren vdd en 1k" in text.splitlines()
    assert "crdy rdy 0 10f" in text.splitlines()
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    assert "v(xcore.xbias.x)={vdd}" in nodeset and "v(xcore.xbias.d)={vdd}" in nodeset


def test_ring_deck_holds_ring_and_buffer_enabled():
    text = model.ring_deck("header.spice", "cells.spice", 60e-9, 200e-6, 100e-9)
    assert instance(text, "xdut") == ["xdut", "vdd", "0", "iosc", "rdy", "out", "ptk_osc"]
    named = dict(zip(ports("cells/ptk_osc.spice", "ptk_osc"), instance(text, "xdut")[1:-1]))
    assert named["RDY"] == "rdy" and named["IOSC"] == "iosc"
    assert "rrdy vdd rdy 1k" in text.splitlines()
    assert text.count(".nodeset v(iosc)=0.2 ") == 1


# simulator options

@pytest.mark.parametrize("build", [
    lambda: model.core_deck("header.spice", "cells.spice", 1.2),
    lambda: model.ring_deck("header.spice", "cells.spice", 60e-9, 200e-6, 100e-9),
    lambda: model.noise_deck("header.spice", "cells.spice", 1.2),
    lambda: deck.oscillator("header.spice", "cells.spice", 16, 200e-6),
])
def test_decks_run_under_the_signoff_options(build):
    with open(spice.ROOT / "signoff/padtick.toml", "rb") as file:
        options = tomllib.load(file)["spice"]["options"]
    assert f".option {options}" in build().splitlines()


def test_a_configuration_without_options_is_refused(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text('include = "signoff/padtick.limits.toml"\n')
    with pytest.raises(spice.SimulationError, match="no \\[spice\\] options"):
        spice.options(path)
