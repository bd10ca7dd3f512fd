import shutil

import pytest

from padtick import logic, model

TARGET = 32768.0


def proportional(at_mid):
    return [at_mid * (28 + code) / 44 for code in range(32)]


def table_text(cases):
    lines = ["# case code freq_hz"]
    for name, frequencies in cases.items():
        lines += [f"{name} {code} {frequency:.6f}" for code, frequency in enumerate(frequencies)]
    return "\n".join(lines) + "\n"


def bench_output(results, cases=None, ties=None, failures=None):
    lines = [f"case {name} code {code} expected {expected} error_pct 0.5000 best_pct 0.5000 {verdict}"
             for name, code, expected, verdict in results]
    ties = sum(verdict == "tie" for *_, verdict in results) if ties is None else ties
    failures = sum(verdict == "fail" for *_, verdict in results) if failures is None else failures
    lines += [f"cases = {len(results) if cases is None else cases}", f"ties = {ties}",
              f"failures = {failures}"]
    return "\n".join(lines) + "\n"


# table and inputs

def test_table_gives_known_periods_and_codes(tmp_path):
    # 32768 Hz lies exactly at code 16 of the first case and halfway up the steps of the second
    exact = proportional(32768.0)
    high = proportional(32768.0 * 44 / 40)
    path = tmp_path / "codes.txt"
    path.write_text(table_text({"exact": exact, "high": high}))

    cases = logic.read_table(path)
    assert list(cases) == ["exact", "high"]
    assert cases["exact"][16] == pytest.approx(32768.0, abs=1e-6)

    inputs = logic.write_cases(tmp_path / "cases.txt", cases)
    rows = [line.split() for line in inputs.read_text().splitlines()]
    assert [row[:2] for row in rows] == [["exact", "16"], ["high", "12"]]
    assert len(rows[0]) == 34
    assert float(rows[0][2 + 16]) == pytest.approx(30517.578125, rel=1e-8)
    assert float(rows[1][2 + 0]) == pytest.approx(1e9 / high[0], rel=1e-8)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_code_in_both_orders(tmp_path, reverse):
    # code 5 lies 1% low and code 6 2.6% high, so the lower code is best whichever way the table runs
    frequencies = [TARGET * 0.99 * 1.036 ** (code - 5) for code in range(32)]
    expected = 5
    if reverse:
        frequencies.reverse()
        expected = 31 - 5
    inputs = logic.write_cases(tmp_path / "cases.txt", {"case": frequencies})
    assert inputs.read_text().split()[1] == str(expected)


def test_unequal_neighbours_in_both_orders(tmp_path):
    below = [TARGET * 0.99 * 1.036 ** (code - 5) for code in range(32)]
    above = [TARGET * 0.974 * 1.036 ** (code - 5) for code in range(32)]
    inputs = logic.write_cases(tmp_path / "cases.txt", {"below": below, "above": above})
    assert [line.split()[1] for line in inputs.read_text().splitlines()] == ["5", "6"]


def test_directed_rule_case_separates_frequency_and_period_error():
    frequencies = logic.directed_cases()["directed_frequency_rule"]
    assert model.best_code(frequencies, target_hz=TARGET) == 15
    counts = [2048 * TARGET / frequency for frequency in frequencies]
    by_period = min(range(32), key=lambda code: abs(counts[code] / 2048 - 1))
    assert by_period == 16
    errors = [abs(frequency / TARGET - 1) for frequency in frequencies]
    assert errors[16] - errors[15] > 4 / 2048


@pytest.mark.parametrize("text, message", [
    ("a 0 32768\n", "codes, not 32"),
    ("a 0 32768 1\n", "not 'case code freq_hz'"),
    ("a zero 32768\n", "not 'case code freq_hz'"),
    ("a 32 32768\n", "outside 0 to 31"),
    ("a 0 -1\n", "not positive"),
    ("a 0 nan\n", "not positive"),
    ("a 0 32768\na 0 32768\n", "given twice"),
    ("# nothing\n", "no case"),
])
def test_garbled_table_raises(tmp_path, text, message):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(logic.LogicError, match=message):
        logic.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(logic.LogicError, match="no table"):
        logic.read_table(tmp_path / "absent.txt")


def test_name_the_bench_cannot_read_raises(tmp_path):
    with pytest.raises(logic.LogicError, match="can't be read"):
        logic.write_cases(tmp_path / "cases.txt", {"two words": proportional(32768.0)})


# bench output

def test_bench_output_gives_figures():
    text = bench_output([("a", 16, 16, "pass"), ("b", 15, 16, "tie"), ("c", 3, 16, "fail")])
    assert logic.parse_bench(text, ["a", "b", "c"]) == {"cases": 3, "ties": 1, "failures": 1}


@pytest.mark.parametrize("text", [
    "",
    bench_output([("a", 16, 16, "pass")]).replace("failures = 0\n", ""),
    bench_output([("a", 16, 16, "pass")]).replace("failures = 0", "failures = none"),
    bench_output([("a", 16, 16, "pass")]) + "failures = 0\n",
    bench_output([("a", 16, 16, "pass")]).replace("pass", "maybe"),
    bench_output([("a", 16, 16, "pass")])[:40],
    bench_output([("a", 16, 16, "pass")], cases=2),
    bench_output([("a", 16, 16, "pass")], ties=1),
    bench_output([("a", 3, 16, "fail")], failures=0),
    bench_output([("b", 16, 16, "pass")]),
])
def test_missing_or_garbled_bench_output_raises(text):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text, ["a"])


def test_bench_output_with_a_case_missing_raises():
    text = bench_output([("a", 16, 16, "pass")])
    with pytest.raises(logic.LogicError, match="1 cases, 2 were written"):
        logic.parse_bench(text, ["a", "b"])


def test_reset_output_gives_figures():
    assert logic.parse_reset("unknown x 0\nsamples = 333\nunknown_outputs = 4\n") == {
        "samples": 333, "unknown_outputs": 4}


@pytest.mark.parametrize("text", [
    "",
    "samples = 333\n",
    "samples = 0\nunknown_outputs = 0\n",
    "samples = 333\nunknown_outputs = x\n",
])
def test_missing_or_garbled_reset_output_raises(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


# runs that can't happen

def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicError, match="not found"):
        logic.simulate([logic.DESIGN], tmp_path, "none")


def test_compile_error_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(; endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate([source], tmp_path, "broken")


def test_missing_table_exits_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "TABLE", tmp_path / "absent.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic", "bench"]) == 1
    assert "failures" not in capsys.readouterr().out
