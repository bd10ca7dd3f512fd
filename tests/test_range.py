import pytest

from padtick import deck, drift, range_record, spice, trim

TARGET = 32768.0


# the search from the model's code

def proportional(at_mid):
    return lambda code: at_mid * (28 + code) / 44


def test_header_process():
    assert drift.header_process(spice.header("sf")) == "sf"
    assert drift.header_process(spice.header("ss", seed=3)) == "ss"
    with pytest.raises(trim.GridError):
        drift.header_process(".temp 27\n")
    with pytest.raises(trim.GridError):
        drift.header_process(spice.header("ss") + spice.header("ff"))


@pytest.mark.parametrize("process, start, at_mid", [("ff", 11, 37040.0), ("ss", 22, 29109.0)])
def test_search_starts_at_the_model_code(tmp_path, monkeypatch, process, start, at_mid):
    asked = []

    def simulate(bench, code, temp, vdd, expected_hz):
        asked.append((code, temp, vdd))
        return {"freq_hz": proportional(at_mid)(code), "iavg_na": 300.0}

    monkeypatch.setattr(deck.Bench, "simulate", simulate)
    bench = deck.Bench(spice.header(process, 70, 1.26), tmp_path / "cells.spice", tmp_path, 70.0, 1.26)
    chosen, runs = drift.trimmed(bench)
    best = min(trim.CODES, key=lambda code: abs(proportional(at_mid)(code) - TARGET))
    assert chosen.code == best
    assert {temp for _, temp, _ in asked} == {27.0} and {vdd for _, _, vdd in asked} == {1.2}
    assert 0 not in runs and 31 not in runs
    assert {code for code, _, _ in asked[:3]} == {start - 1, start, start + 1}
    assert len(asked) <= 4


# figures past the range

def range_runs(base=TARGET):
    frequencies = {point: base for point in drift.range_points()}
    currents = {point: 300.0 for point in drift.range_points()}
    return frequencies, currents


@pytest.mark.parametrize("worst, other", [((-40.0, 1.14), (85.0, 1.26)), ((85.0, 1.26), (-40.0, 1.14))])
def test_range_worst_in_either_place(worst, other):
    frequencies, currents = range_runs()
    frequencies[worst] = TARGET * 0.93
    frequencies[other] = TARGET * 1.04
    frequencies[125.0, 1.2] = TARGET * 1.5
    currents[85.0, 1.26] = 512.0
    currents[85.0, 1.14] = 900.0
    result = drift.range_figures(11, frequencies, currents)
    assert result["range_err_pct"] == pytest.approx(7.0)
    assert result["err_125_pct"] == pytest.approx(50.0)
    assert result["current_hot_na"] == 512.0
    assert result["code"] == 11
    cold, hot = (7.0, 4.0) if worst[0] < 0 else (4.0, 7.0)
    assert result["cold_err_pct"] == pytest.approx(cold)
    assert result["hot_err_pct"] == pytest.approx(hot)


def test_range_error_is_absolute():
    frequencies, currents = range_runs()
    frequencies[0.0, 1.2] = TARGET * 1.06
    frequencies[70.0, 1.2] = TARGET * 0.97
    assert drift.range_figures(15, frequencies, currents)["range_err_pct"] == pytest.approx(6.0)


@pytest.mark.parametrize("point", [(-40.0, 1.26), (85.0, 1.14), (125.0, 1.2)])
def test_range_point_missing_fails(point):
    frequencies, currents = range_runs()
    del frequencies[point]
    with pytest.raises(drift.PointError):
        drift.range_figures(15, frequencies, currents)


def test_range_hot_current_missing_fails():
    frequencies, currents = range_runs()
    del currents[85.0, 1.26]
    with pytest.raises(drift.PointError):
        drift.range_figures(15, frequencies, currents)


# the bench around fake runs

@pytest.fixture
def environment(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(spice.header("ff", 70, 1.26))
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in {"HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice",
                        "DIR": tmp_path / "run", "TEMP": 70, "VDD": 1.26, "CORNER": "ff_hot",
                        "PROCESS": "ff"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path


def fake_simulate(failing=None):
    def simulate(bench, code, temp, vdd, expected_hz):
        if (temp, vdd) == failing:
            raise spice.SimulationError("ngspice failed in osc.sp: source stepping failed")
        frequency = 37040.0 * (28 + code) / 44 * (1 + 0.001 * (temp - 27)) * (1 + 0.1 * (vdd - 1.2))
        return {"freq_hz": frequency, "iavg_na": 400.0 + temp}
    return simulate


def test_range_bench_prints_its_figures(environment, monkeypatch, capsys):
    monkeypatch.setattr(deck.Bench, "simulate", fake_simulate())
    assert drift.main(["--range"]) == 0
    printed = spice.values(capsys.readouterr().out)
    frequency = lambda temp, vdd: 37040.0 * 39 / 44 * (1 + 0.001 * (temp - 27)) * (1 + 0.1 * (vdd - 1.2))
    assert printed["code"] == 11
    assert printed["current_hot_na"] == pytest.approx(485.0)
    assert printed["err_125_pct"] == pytest.approx(abs(frequency(125, 1.2) / TARGET - 1) * 100, rel=1e-6)
    cold, hot = (abs(frequency(*point) / TARGET - 1) * 100 for point in ((-40, 1.14), (85, 1.26)))
    assert cold > hot
    assert printed["range_err_pct"] == pytest.approx(cold, rel=1e-6)
    assert printed["hot_err_pct"] == pytest.approx(hot, rel=1e-6)


@pytest.mark.parametrize("failing", [(85.0, 1.26), (125.0, 1.2), (27.0, 1.2)])
def test_range_bench_fails_on_a_failed_run(environment, monkeypatch, capsys, failing):
    monkeypatch.setattr(deck.Bench, "simulate", fake_simulate(failing))
    assert drift.main(["--range"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "source stepping failed" in captured.err


@pytest.mark.parametrize("option", [[], ["--range"]])
def test_bench_fails_on_a_garbled_grid(environment, monkeypatch, capsys, option):
    garbled = environment / "grid.txt"
    garbled.write_text(trim.GRID.read_text().replace("best_code", "best"))
    monkeypatch.setattr(trim, "GRID", garbled)
    monkeypatch.setattr(deck.Bench, "simulate", fake_simulate())
    assert drift.main(option) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "Points" in captured.err


def test_bench_fails_without_the_grid(environment, monkeypatch, capsys):
    monkeypatch.setattr(trim, "GRID", environment / "none.txt")
    monkeypatch.setattr(deck.Bench, "simulate", fake_simulate())
    assert drift.main(["--range"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "none.txt" in captured.err


# the record's startup deck

def test_startup_deck_at_a_code():
    text = range_record.startup_deck("/tmp/header.spice", "/tmp/cells.spice", 11)
    lines = text.splitlines()
    assert lines[0].startswith("* ") and lines[0].endswith("trim code 11")
    for line in ["rtrim4 0 trim4 1k", "rtrim3 vdd trim3 1k", "rtrim2 0 trim2 1k",
                 "rtrim1 vdd trim1 1k", "rtrim0 vdd trim0 1k", ".include /tmp/header.spice",
                 ".include /tmp/cells.spice"]:
        assert line in lines
    assert any(line.startswith("write startup.raw v(out) v(vdd)") for line in lines)
    assert "../cells/padtick.spice" not in text
    assert any(line.lower().startswith(".subckt padtick ") for line in lines)


def test_startup_deck_refuses_an_unknown_bench(tmp_path):
    source = tmp_path / "startup.sp"
    source.write_text("* startup\n.include ../cells/padtick.spice\nrtrim4 vdd trim4 1k\n.end\n")
    with pytest.raises(ValueError):
        range_record.startup_deck("/tmp/header.spice", "/tmp/cells.spice", 11, source)
