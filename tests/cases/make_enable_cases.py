"""Synthetic records of the startup and enable-mode benches with known answers: python3 tests/cases/make_enable_cases.py FOLDER"""

import sys
from pathlib import Path

import numpy as np

from make_cases import header

VDD = 1.2
EDGE = 50e-9
PERIOD = 30e-6

# enable: EN's mid-rail crossing, the first rising edge after it, and the cycles from there
EN_RISE = 60.05e-6
FIRST_EDGE = 150e-6
PERIODS = [36e-6, 33e-6, 31e-6, 30.2e-6] + [PERIOD] * 20
SETTLE = FIRST_EDGE + 36e-6 + 33e-6 + 31e-6
READY = 148e-6
IOSC_LIVE = 0.2
IOSC_TAU = 40e-6
OUT_DELAY = 0.3e-6

# restart: EN falls here and OUT's first rising edge comes this long after EN returns
EN_FALL = 40.05e-6
RESTART_EDGE = 120e-6

# dip: the rail's corners, its mid-level return, and OUT's first rising edge after that
DIP = [(0, VDD), (40e-6, VDD), (50e-6, 0.5), (2.05e-3, 0.5), (2.06e-3, VDD)]
DIP_BACK = 2.055e-3
DIP_EDGE = 160e-6

# standby
STANDBY_NA = 2.5

# startup: first rising edge after the ramp starts, IOSC's time constant and RDY's rise
STARTUP_EDGE = 250e-6
BIAS_TAU = 50e-6
STARTUP_READY = 200e-6


def grid(stop, step=0.2e-6, extra=()):
    return np.union1d(np.arange(0, stop, step), [t for t in extra if 0 <= t <= stop])


def ramp(corners, time):
    return np.interp(time, [t for t, _ in corners], [v for _, v in corners])


def pulse_train(time, rising, falling, high=VDD):
    """OUT low at first, with linear edges of EDGE centred on the given mid-level times."""
    corners = [(0.0, 0.0)]
    for moment, rise in sorted([(t, True) for t in rising] + [(t, False) for t in falling]):
        corners += [(moment - EDGE / 2, 0.0 if rise else high), (moment + EDGE / 2, high if rise else 0.0)]
    return ramp(corners, time)


def cycles(first, periods, highs=None):
    """Rising and falling edges from a first rising edge, half a period high unless given."""
    rising = first + np.concatenate(([0.0], np.cumsum(periods)))
    if highs is None:
        highs = [period / 2 for period in periods]
    falling = rising[:-1] + np.array(highs)
    return rising, falling


def enable_record(short=(), added=False):
    """short: (cycle, 'high' or 'low', width) pulses. EN falls a quarter period after the last
    rising edge, and OUT falls OUT_DELAY after EN. added puts a spurious pulse after the fall."""
    highs = [period / 2 for period in PERIODS]
    for cycle, kind, width in short:
        highs[cycle] = width if kind == "high" else PERIODS[cycle] - width
    rising, falling = cycles(EN_RISE + FIRST_EDGE, PERIODS, highs)
    fall = rising[-1] + PERIOD / 4
    falling = np.append(falling, fall + OUT_DELAY)
    rising = list(rising)
    falling = list(falling)
    if added:
        rising.append(fall + 10e-6)
        falling.append(fall + 12e-6)
    stop = fall + 1.5 * PERIOD
    en = [(0, 0), (EN_RISE - EDGE, 0), (EN_RISE + EDGE, VDD), (fall - EDGE, VDD), (fall + EDGE, 0)]
    rdy = [(0, 0), (EN_RISE + READY - EDGE / 2, 0), (EN_RISE + READY + EDGE / 2, VDD),
           (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0)]
    time = grid(stop, extra=[t + s * EDGE / 2 for t in rising + falling for s in (-1, 1)]
                + [t for t, _ in en + rdy])
    out = pulse_train(time, rising, falling)
    supply = ramp([(0, 0), (10e-6, VDD)], time)
    iosc = np.where(time > EN_RISE, IOSC_LIVE * (1 - np.exp(-(time - EN_RISE) / IOSC_TAU)), 0.0)
    return {"time": time, "v(out)": out, "v(vdd)": supply, "v(en)": ramp(en, time), "v(xdut.rdy)": ramp(rdy, time),
            "v(xdut.iosc)": iosc}


def restart_record(width):
    back = EN_FALL + width
    running, falling = cycles(10e-6, [PERIOD] * 6)
    rising = [t for t in running if t < EN_FALL]
    falling = [t for t in falling if t < EN_FALL]
    if len(falling) < len(rising):
        falling.append(EN_FALL + OUT_DELAY)
    again, later = cycles(back + RESTART_EDGE, [PERIOD] * 2)
    rising += list(again)
    falling += list(later)
    stop = again[-1] + 5e-6
    en = [(0, VDD), (EN_FALL - EDGE, VDD), (EN_FALL + EDGE, 0), (back - EDGE, 0), (back + EDGE, VDD)]
    time = grid(stop, extra=[t + s * EDGE / 2 for t in rising + falling for s in (-1, 1)] + [t for t, _ in en])
    out = pulse_train(time, rising, falling)
    en = ramp(en, time)
    return {"time": time, "v(out)": out, "v(vdd)": np.full_like(time, VDD), "v(en)": en}


def dip_record(drop, ready_falls, after=1, short=()):
    """IOSC falls linearly by drop from 50 to 550 us and is back 100 us after the rail. RDY
    follows the rail and falls at ready_falls; it rises again 150 us after the rail is back.
    OUT runs at the dipped rail and is held low from the rail's return to its first edge, then
    runs for after periods. short: (cycle, 'high' or 'low', width) pulses after the return."""
    highs = [PERIOD / 2] * after
    for cycle, kind, width in short:
        highs[cycle] = width if kind == "high" else PERIOD - width
    again, later = cycles(DIP_BACK + DIP_EDGE, [PERIOD] * after, highs)
    stop = again[-1] + 5e-6
    inside, inside_falls = cycles(10e-6, [60e-6] * 33)
    rising = [t for t in inside if t < 2e-3]
    falling = [t for t in inside_falls if t < 2e-3][:len(rising)]
    held = [(0, 1.0), (ready_falls - EDGE / 2, 1.0), (ready_falls + EDGE / 2, 0.0),
            (DIP_BACK + 150e-6 - EDGE / 2, 0.0), (DIP_BACK + 150e-6 + EDGE / 2, 1.0)]
    time = grid(stop, extra=[t + s * EDGE / 2 for t in rising + falling + list(again) + list(later)
                             for s in (-1, 1)] + [t for t, _ in DIP + held])
    rail = ramp(DIP, time)
    running = pulse_train(time, rising, falling)
    restarted = pulse_train(time, list(again), list(later))
    out = np.where(time < 2e-3, running * rail / VDD, restarted)
    base = 0.25
    iosc = ramp([(0, base), (50e-6, base), (550e-6, base - drop), (DIP_BACK, base - drop),
                 (DIP_BACK + 100e-6, base)], time)
    return {"time": time, "v(out)": out, "v(vdd)": rail, "v(xdut.rdy)": ramp(held, time) * rail, "v(xdut.iosc)": iosc}


def standby_record(tau=100e-6, stop=10e-3):
    time = np.union1d(np.linspace(0, stop, 20001), [stop - 1e-3, stop - 2e-3])
    current = -1e-9 * (STANDBY_NA + 30 * np.exp(-time / tau))
    return {"time": time, "i(vsup)": current, "v(vdd)": ramp([(0, 0), (10e-6, VDD)], time)}


def startup_record(periods=PERIODS[:21]):
    """A 100 us supply ramp, OUT low until STARTUP_EDGE and IOSC rising with BIAS_TAU."""
    rising, falling = cycles(STARTUP_EDGE, periods)
    rising, falling = list(rising), list(falling)
    ready = [(0, 0), (STARTUP_READY - EDGE / 2, 0), (STARTUP_READY + EDGE / 2, VDD)]
    time = grid(rising[-1] + 5e-6, extra=[t + s * EDGE / 2 for t in rising + falling for s in (-1, 1)]
                + [t for t, _ in ready])
    supply = ramp([(0, 0), (100e-6, VDD)], time)
    return {"time": time, "v(out)": pulse_train(time, rising, falling), "v(vdd)": supply,
            "v(xdut.iosc)": IOSC_LIVE * (1 - np.exp(-time / BIAS_TAU)),
            "v(xdut.rdy)": np.minimum(ramp(ready, time), supply)}


def binary(record, title):
    names = list(record)
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in names[1:]]
    table = np.column_stack([record[name] for name in names])
    text = header(title, len(table), names, kinds).replace("make_cases.py", "make_enable_cases.py")
    return (text + "Binary:\n").encode() + table.astype("<f8").tobytes()


def main(folder):
    folder = Path(folder)
    note = "generated by tests/cases/make_enable_cases.py, do not edit"
    records = {
        "enable": enable_record(),
        "restart": restart_record(30e-6),
        "dip": dip_record(0.2, DIP_BACK + 1e-6),
        "dip_cycles": dip_record(0.2, 300e-6, after=24),
        "standby": standby_record(),
        "startup": startup_record(),
    }
    for name, record in records.items():
        whole = binary(record, f"{name}, {note}")
        (folder / f"{name}.raw").write_bytes(whole)
        (folder / f"{name}_truncated.raw").write_bytes(whole[:len(whole) - 800])
        (folder / f"{name}_garbled.raw").write_bytes(whole.replace(b"No. Points: ", b"No. Points: some "))


if __name__ == "__main__":
    main(*sys.argv[1:])
