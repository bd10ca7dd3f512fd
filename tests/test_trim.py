import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from padtick import deck, drift, spice, trim

TARGET = 32768.0


class Curve:
    """A synthetic frequency against code that records every code asked for."""

    def __init__(self, function):
        self.function = function
        self.asked = []

    def __call__(self, code):
        assert 0 <= code <= 31
        self.asked.append(code)
        return self.function(code)


def linear(at_zero, at_top):
    return lambda code: at_zero + (at_top - at_zero) * code / 31


def proportional(at_mid):
    return lambda code: at_mid * (28 + code) / 44


def brute_force(function):
    return min(range(32), key=lambda code: (abs(function(code) - TARGET), code))


def check(result, curve):
    assert len(curve.asked) == len(set(curve.asked))
    assert result.code == brute_force(curve.function)
    assert result.frequency == curve.function(result.code)
    assert result.error_pct == pytest.approx(abs(result.frequency / TARGET - 1) * 100)
    for neighbour in (result.code - 1, result.code + 1):
        assert neighbour not in range(32) or neighbour in result.tried


# search on synthetic curves

def test_target_inside_span():
    curve = Curve(proportional(33750.0))
    result = trim.search(curve)
    check(result, curve)
    assert result.code == 15
    assert result.error_pct == pytest.approx(abs(33750 * 43 / 44 / TARGET - 1) * 100)
    assert result.span_pct == pytest.approx(min(33750 * 59 / 44 / TARGET - 1, 1 - 33750 * 28 / 44 / TARGET) * 100)
    assert len(curve.asked) == 5


def test_target_above_span():
    curve = Curve(proportional(22000.0))
    result = trim.search(curve)
    check(result, curve)
    assert result.code == 31
    assert result.span_pct == pytest.approx((22000 * 59 / 44 / TARGET - 1) * 100)
    assert result.span_pct < 0


def test_target_below_span():
    curve = Curve(proportional(52000.0))
    result = trim.search(curve)
    check(result, curve)
    assert result.code == 0
    assert result.span_pct == pytest.approx((1 - 52000 * 28 / 44 / TARGET) * 100)
    assert result.span_pct < 0


@pytest.mark.parametrize("bow", [12.0, -12.0])
def test_walk_when_prediction_is_off(bow):
    # a bowed curve with the ends of the straight one, so the line through codes 0 and 31
    # predicts a code two or three away from the best
    straight = linear(22000.0, 46000.0)
    curve = Curve(lambda code: straight(code) + bow * code * (31 - code))
    result = trim.search(curve)
    check(result, curve)
    predicted = round((TARGET - 22000.0) / (46000.0 - 22000.0) * 31)
    assert abs(result.code - predicted) >= 2


@pytest.mark.parametrize("lower, upper, best", [
    (0.999, 1.002, -1),
    (0.998, 1.001, +1),
])
def test_unequal_neighbours(lower, upper, best):
    # both neighbours of the predicted code lie closer than the code itself, in either order
    straight = proportional(33750.0)
    predicted = 15
    table = {code: straight(code) for code in range(32)}
    table[predicted - 1] = TARGET * lower
    table[predicted + 1] = TARGET * upper
    curve = Curve(table.__getitem__)
    result = trim.search(curve)
    check(result, curve)
    assert result.code == predicted + best


def test_falling_curve():
    curve = Curve(linear(46000.0, 22000.0))
    result = trim.search(curve)
    check(result, curve)


def test_parallel_mapper():
    curve = Curve(proportional(33750.0))
    with ThreadPoolExecutor(max_workers=2) as pool:
        result = trim.search(curve, mapper=pool.map)
    assert result.code == 15


# a mismatch sample's search from the model's code

@pytest.mark.parametrize("function", [proportional(33750.0), proportional(29100.0), linear(21000.0, 45000.0)])
@pytest.mark.parametrize("offset", [-2, -1, 0, 1, 2])
def test_sample_search_matches_the_full_search(function, offset):
    full = Curve(function)
    whole = trim.search(full)
    sample = Curve(function)
    result = trim.search(sample, start=whole.code + offset)
    check(result, sample)
    assert result.code == whole.code
    assert result.span_pct is None
    assert 0 not in sample.asked and 31 not in sample.asked
    # the start code's run predicts the code, so three or four runs whatever the offset
    assert len(full.asked) == 5
    assert sample.asked[0] == whole.code + offset
    assert len(sample.asked) <= 4


@pytest.mark.parametrize("lower, upper, best", [
    (0.999, 1.002, -1),
    (0.998, 1.001, +1),
])
def test_sample_search_unequal_neighbours(lower, upper, best):
    table = {code: proportional(33750.0)(code) for code in range(32)}
    table[14] = TARGET * lower
    table[16] = TARGET * upper
    curve = Curve(table.__getitem__)
    result = trim.search(curve, start=15)
    check(result, curve)
    assert result.code == 15 + best
    assert curve.asked[:3] == [15, 14, 16]


def test_sample_search_at_the_end_of_the_range():
    curve = Curve(proportional(22000.0))
    result = trim.search(curve, start=31)
    check(result, curve)
    assert result.code == 31
    assert sorted(curve.asked) == [30, 31]


def test_sample_search_refuses_a_start_outside_the_codes():
    with pytest.raises(ValueError, match="outside 0 to 31"):
        trim.search(Curve(proportional(33750.0)), start=32)


# the model's code from its record

@pytest.mark.parametrize("process, code", [("tt", 15), ("ss", 22), ("ff", 11), ("sf", 13), ("fs", 17)])
def test_model_code_from_the_record(process, code):
    assert trim.model_code(process) == code


def test_model_code_at_another_point():
    # tt at 70 C and 1.14 V has code 14 in the record, against 15 at 27 C and 1.2 V
    assert trim.model_code("tt", temp=70, vdd=1.14) == 14


def damaged_grid(tmp_path, change):
    path = tmp_path / "model_grid.txt"
    path.write_text(change(trim.GRID.read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Points", "Spots"), "no Points table"),
    (lambda text: text.replace("best_code", "bestcode", 1), "no Points table"),
    (lambda text: text.replace("tt           27   1.20  ok ", "tt           27   1.2x  ok "), "no number"),
    (lambda text: text.replace("tt           27   1.20  ok ", "tt           27   1.21  ok "), "0 Points rows"),
    (lambda text: text.replace("tt           27   1.20  ok ", "tt           27   1.20  failed "), "'failed'"),
    (lambda text: text.replace("64.406  33528.9         15", "64.406  33528.9         x5"), "no trim code"),
    (lambda text: text.replace("64.406  33528.9         15", "64.406  33528.9         40"), "no trim code"),
    (lambda text: text.replace("64.406  33528.9         15", "64.406  33528.9"), "fields"),
    (lambda text: text[:text.index("tt           27   1.20")], "0 Points rows"),
])
def test_damaged_record_fails(tmp_path, change, message):
    path = damaged_grid(tmp_path, change)
    with pytest.raises(trim.GridError, match=message):
        trim.model_code("tt", path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(trim.GridError, match="can't be read"):
        trim.model_code("tt", tmp_path / "absent.txt")


class SearchBench:
    """A stand-in for deck.Bench whose runs follow a synthetic curve."""
    temp, vdd = 27.0, 1.2

    def __init__(self, function):
        self.function = function
        self.codes = []

    def simulate(self, code, temp, vdd, expected_hz):
        self.codes.append(code)
        return {"freq_hz": self.function(code), "iavg_na": 280.0 + code}


def test_nominal_run_searches_from_the_ends():
    bench = SearchBench(proportional(33750.0))
    figures = trim.figures(bench, {"SIGNOFF_SEED": "", "SIGNOFF_PROCESS": "tt"})
    assert list(figures) == ["code", "f_hz", "err_pct", "span_pct", "iavg_na"]
    assert bench.codes[:2] == [0, 31]
    assert figures["code"] == 15 and figures["iavg_na"] == 295.0


def test_sample_run_searches_from_the_models_code():
    # the curve's best code is 16, one above the model's 15 at tt
    bench = SearchBench(proportional(33000.0))
    figures = trim.figures(bench, {"SIGNOFF_SEED": "7", "SIGNOFF_PROCESS": "tt"})
    assert list(figures) == ["code", "f_hz", "err_pct", "iavg_na"]
    # the model's code first, then the predicted 16 and its neighbours
    assert bench.codes == [15, 16, 17]
    assert figures["code"] == brute_force(proportional(33000.0)) == 16


@pytest.mark.parametrize("environment", [{"SIGNOFF_SEED": "3"}, {"SIGNOFF_SEED": "3", "SIGNOFF_PROCESS": "xx"}])
def test_sample_run_without_the_models_code_fails(environment):
    bench = SearchBench(proportional(33750.0))
    with pytest.raises(trim.GridError):
        trim.figures(bench, environment)
    assert bench.codes == []


def test_sample_run_with_a_missing_record_fails(monkeypatch, tmp_path, capsys):
    bench = SearchBench(proportional(33750.0))
    monkeypatch.setattr(trim, "GRID", tmp_path / "absent.txt")
    monkeypatch.setattr(deck.Bench, "from_environment", classmethod(lambda cls: bench))
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert deck.command(trim.figures) == 1
    output = capsys.readouterr()
    assert output.out == "" and "can't be read" in output.err
    assert bench.codes == []


# drift figures

def drift_points(base=TARGET):
    return {(temp, vdd): base for temp in drift.TEMPS for vdd in drift.SUPPLIES}


@pytest.mark.parametrize("worst", [(0.0, 1.14), (70.0, 1.26)])
def test_drift_worst_in_either_place(worst):
    points = drift_points()
    points[15.0, 1.2] = TARGET * 1.03
    points[worst] = TARGET * 0.92
    result = drift.figures(points)
    assert result["err_pct"] == pytest.approx(8.0)
    assert result["temp_err_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("worst", [0.0, 70.0])
def test_drift_temperature_at_nominal_supply_only(worst):
    points = drift_points()
    points[45.0, 1.14] = TARGET * 1.09
    points[worst, 1.2] = TARGET * 1.04
    points[15.0, 1.2] = TARGET * 0.98
    result = drift.figures(points)
    assert result["err_pct"] == pytest.approx(9.0)
    assert result["temp_err_pct"] == pytest.approx(4.0)


@pytest.mark.parametrize("low, high", [(0.97, 1.02), (1.02, 0.97)])
def test_supply_sensitivity_either_sign(low, high):
    points = drift_points()
    points[27.0, 1.14] = TARGET * low
    points[27.0, 1.26] = TARGET * high
    result = drift.figures(points)
    assert result["ksup_pct_per_v"] == pytest.approx(0.05 / 0.12 * 100)


# deck text

def test_deck_text():
    text = deck.oscillator("/tmp/header.spice", "/tmp/cells.spice", 22, deck.stop_time(32768.0),
                           top=".subckt padtick VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT\n.ends\n")
    assert text.startswith("* ")
    assert text.rstrip().endswith(".end")
    for line in ["rtrim4 vdd trim4 1k", "rtrim3 0 trim3 1k", "rtrim2 vdd trim2 1k",
                 "rtrim1 vdd trim1 1k", "rtrim0 0 trim0 1k", "cload out 0 30f",
                 "vsup vsrc 0 dc {vdd}", "rsup vsrc vdd 10", ".ic v(xdut.xosc.osc)=0 v(xdut.xosc.n1)={vdd} v(xdut.xosc.n2)=0 v(xdut.xosc.n3)={vdd}",
                 "ren vdd en 1k", "xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick",
                 "+ v(xdut.xcore.xbias.x)={vdd} v(xdut.xcore.xbias.d)={vdd}",
                 ".option method=gear reltol=1e-4", "set num_threads=1",
                 "save v(out) v(vdd) i(vsup)", "write osc.raw v(out) v(vdd) i(vsup)"]:
        assert line in text.splitlines()
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert stop == pytest.approx(5.5 / 32768, rel=1e-3)


def test_deck_follows_the_top_cells_ports():
    text = deck.oscillator("/tmp/header.spice", "/tmp/cells.spice", 16, deck.stop_time(32768.0))
    ports = next(line.split()[2:] for line in deck.top_cell().splitlines()
                 if line.lower().startswith(".subckt padtick "))
    nodes = next(line.split()[1:-1] for line in text.splitlines() if line.startswith("xdut "))
    assert len(nodes) == len(ports)
    assert dict(zip(ports, nodes)) == {"VDD": "vdd", "VSS": "0", "EN": "en", "TRIM4": "trim4",
                                       "TRIM3": "trim3", "TRIM2": "trim2", "TRIM1": "trim1",
                                       "TRIM0": "trim0", "OUT": "out"}


def test_header_conditions():
    header = spice.header(seed=5)
    changed = deck.with_conditions(header, 70, 1.26)
    assert changed.count(".temp") == 1 and ".temp 70" in changed
    assert ".param vdd=1.26" in changed and "vdd=1.2\n" not in changed
    assert ".option seed=5" in changed
    models = [line for line in header.splitlines() if line.startswith(".lib")]
    assert models == [line for line in changed.splitlines() if line.startswith(".lib")]


def test_top_cell_has_no_includes(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* top\n.include leaf.spice\n.INC other.spice\n.subckt padtick A\n.ends\n")
    assert deck.top_cell(top) == "* top\n.subckt padtick A\n.ends\n"


# one die for every run of a sample

def test_same_seed_same_frequency():
    folder = spice.ROOT / "build/meas/pytest/seed"
    netlist = deck.leaf_netlist(folder / "cells.spice")
    header = spice.header(seed=5)
    benches = [deck.Bench(header, netlist, folder / name, 27.0, 1.2) for name in ("first", "second")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda bench: bench.simulate(16, 27.0, 1.2, 30000.0), benches))
    assert runs[0]["freq_hz"] == runs[1]["freq_hz"]
    assert 10000 < runs[0]["freq_hz"] < 100000


# a failed simulation fails the bench

def run_bench(module, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(settings)
    return subprocess.run([sys.executable, "-m", module], cwd=spice.ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("module", ["padtick.trim", "padtick.drift"])
def test_bench_without_signoff_fails(module):
    done = run_bench(module)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("module", ["padtick.trim", "padtick.drift"])
def test_bench_with_missing_cells_fails(module):
    # a netlist without the leaf cells makes ngspice stop at once
    folder = spice.ROOT / "build/meas/pytest/failing" / module
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header())
    (folder / "cells.spice").write_text("* no cells\n")
    done = run_bench(module, SIGNOFF_HEADER=str(folder / "header.spice"),
                     SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder / "run"),
                     SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt",
                     SIGNOFF_PROCESS="tt", SIGNOFF_SEED="")
    assert done.returncode == 1
    assert "ngspice failed" in done.stderr
    assert done.stdout == ""


# a run that stops on a time step too small

def test_time_step_too_small_is_run_again_finer(tmp_path, monkeypatch):
    steps = []

    def run(text, folder, name):
        step = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[1])
        steps.append(step)
        if len(steps) < 3:
            raise spice.SimulationError("ngspice failed in osc.sp: Timestep too small")
        return ""

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(deck.measure, "measure_file", lambda path, **options: {"freq_hz": 32768.0})
    bench = deck.Bench(spice.header(), tmp_path / "cells.spice", tmp_path, 27.0, 1.2)
    assert bench.simulate(16, 27.0, 1.2, 32768.0) == {"freq_hz": 32768.0}
    assert steps == pytest.approx([100e-9, 50e-9, 25e-9])


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    calls = []

    def run(text, folder, name):
        calls.append(name)
        raise spice.SimulationError("ngspice failed in osc.sp: Error")

    monkeypatch.setattr(spice, "run", run)
    bench = deck.Bench(spice.header(), tmp_path / "cells.spice", tmp_path, 27.0, 1.2)
    with pytest.raises(spice.SimulationError):
        bench.simulate(16, 27.0, 1.2, 32768.0)
    assert len(calls) == 1


def test_core_names_follow_the_extracted_core(tmp_path):
    text = ".nodeset v(xdut.xcore.pb)=1 v(xdut.xcore.xbias.x)=1 v(xcore.xbias.d)=1\n"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt ptk_core VDD VSS\nxbias VDD VSS EN PB RDY ENB ptk_bias\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt ptk_core VDD VSS\nX19 xbias_xb xbias_x VDD VDD sg13_lv_pmos w=2u l=0.5u\n.ends\n")
    assert deck.core_names(text, schematic) == text
    assert deck.core_names(text, None) == text
    renamed = deck.core_names(text, extracted)
    assert "v(xdut.xcore.xbias_x)=1" in renamed and "v(xcore.xbias_d)=1" in renamed
    assert "v(xdut.xcore.pb)=1" in renamed and "xbias." not in renamed
