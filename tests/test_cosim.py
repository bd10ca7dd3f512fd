import argparse
from pathlib import Path

import pytest

from padtick import cosim, trim

CASES = Path(__file__).resolve().parent / "cases"
LOG = CASES / "cosim_search.log"


def search_lines(*lines, window=8):
    return "\n".join(["Note: Starting dynamic gmin stepping", f"search start 61035.156 ns window {window}",
                      *lines, "search_end = 1.9e-03"]) + "\n"


# the search's lines in an ngspice log

def test_log_gives_windows_done_and_code():
    search = cosim.parse_log(LOG.read_text(), 8)
    assert search.window == 8
    assert [(line.code, line.count) for line in search.windows] == [
        (16, 250), (8, 306), (12, 275), (14, 262), (15, 256), (15, 255)]
    assert search.start == pytest.approx(61035.156e-9)
    assert search.windows[0].time == pytest.approx(344753.265e-9)
    assert search.done == pytest.approx(search.windows[-1].time)
    assert search.code == 15


def test_window_count_gives_frequency():
    search = cosim.parse_log(search_lines(), 8)
    assert search.frequency(256) == pytest.approx(32768.0)
    assert search.frequency(250) == pytest.approx(8 * 1048576 / 250)


def test_run_without_done():
    search = cosim.parse_log(search_lines("search window 331401.825 ns code 16 count 250"), 8)
    assert len(search.windows) == 1
    assert search.done is None and search.code is None


def test_window_taken_from_start_line():
    assert cosim.parse_log(search_lines()).window == 8


@pytest.mark.parametrize("line", [
    "search window 331401.825 ns code 16",
    "search window 331401.825 ns code 16 count 250 extra",
    "search window 331401.825 ns code sixteen count 250",
    "search windw 331401.825 ns code 16 count 250",
    "search done 331401.825 ns",
])
def test_garbled_line_raises(line):
    with pytest.raises(cosim.CosimError, match="garbled"):
        cosim.parse_log(search_lines(line), 8)


def test_out_of_range_lines_raise():
    with pytest.raises(cosim.CosimError, match="out of range"):
        cosim.parse_log(search_lines("search window 331401.825 ns code 32 count 250"), 8)
    with pytest.raises(cosim.CosimError, match="out of range"):
        cosim.parse_log(search_lines("search window 331401.825 ns code 16 count 0"), 8)
    with pytest.raises(cosim.CosimError, match="time order"):
        cosim.parse_log(search_lines("search window 331401.825 ns code 16 count 250",
                                     "search window 331401.825 ns code 8 count 307"), 8)


def test_lines_out_of_sequence_raise():
    with pytest.raises(cosim.CosimError, match="done before"):
        cosim.parse_log(search_lines("search done 331401.825 ns code 16"), 8)
    with pytest.raises(cosim.CosimError, match="after done"):
        cosim.parse_log(search_lines("search window 331401.825 ns code 16 count 250",
                                     "search done 331401.825 ns code 16",
                                     "search window 631401.825 ns code 16 count 250"), 8)
    with pytest.raises(cosim.CosimError, match="started twice"):
        cosim.parse_log(search_lines("search start 61035.156 ns window 8"), 8)


def test_other_window_or_no_start_raises():
    with pytest.raises(cosim.CosimError, match="window of 8, not 64"):
        cosim.parse_log(search_lines(), 64)
    with pytest.raises(cosim.CosimError, match="no search start"):
        cosim.parse_log("search_end = 1.9e-03\n", 8)
    with pytest.raises(cosim.CosimError, match="before the start"):
        cosim.parse_log("search window 331401.825 ns code 16 count 250\n", 8)


# figures

def test_result_of_a_finished_search():
    search = cosim.parse_log(LOG.read_text(), 8)
    frequencies = {14: 32023.5, 15: 32796.9, 16: 33524.8}
    found = cosim.result(search, frequencies)
    assert found["done"] == 1 and found["code"] == 15 and found["windows"] == 6
    assert found["err_pct"] == pytest.approx(trim.error_pct(32796.9))
    assert found["lower_err_pct"] == pytest.approx(trim.error_pct(32023.5))
    assert found["upper_err_pct"] == pytest.approx(trim.error_pct(33524.8))
    # the held code is the best one, so the gain is negative
    assert found["gain_pp"] == pytest.approx(trim.error_pct(32796.9) - trim.error_pct(32023.5))
    assert found["gain_pp"] < 0
    assert found["resolution_pct"] == pytest.approx(0.78125)


def test_result_at_the_end_of_the_codes():
    search = cosim.parse_log(search_lines("search window 331401.825 ns code 31 count 300",
                                          "search done 331401.825 ns code 31"), 8)
    found = cosim.result(search, {30: 30000.0, 31: 31000.0})
    assert "upper_err_pct" not in found
    assert found["gain_pp"] == pytest.approx(trim.error_pct(31000.0) - trim.error_pct(30000.0))
    with pytest.raises(cosim.CosimError, match="no transient"):
        cosim.result(search, {31: 31000.0})


def test_result_without_done_has_no_code():
    search = cosim.parse_log(search_lines("search window 331401.825 ns code 16 count 2000", window=64), 64)
    found = cosim.result(search, {})
    assert found["done"] == 0 and found["windows"] == 1
    assert "code" not in found and "err_pct" not in found
    assert found["resolution_pct"] == pytest.approx(2 / 2048 * 100)


# deck and run length

def test_deck_runs_the_logic_in_d_cosim():
    text = cosim.cosim_deck("header.spice", "cells.spice", "/run/trim_cosim.vvp", 8, 3.6e-3, 1.2,
                            top=".subckt padtick VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT\n.ends\n")
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[-1] == ".end"
    assert 'd_cosim simulation="ivlng" sim_args=["/run/trim_cosim.vvp"]' in text
    assert "set num_threads=1" in lines
    assert ".option method=gear reltol=1e-4" in lines
    assert "asearch [counted] [code4 code3 code2 code1 code0 done] search" in lines
    assert "acount [out] [counted] counter" in lines
    for bit in range(5):
        assert f"rtrim{bit} drive{bit} trim{bit} 1k" in lines
    assert "xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out padtick" in lines
    assert "cload out 0 30f" in lines
    assert "rsup vsrc vdd 10" in lines
    assert "stop when v(done_level) > 0.6" in lines
    assert "tran 1e-07 0.0036" in lines


def test_stop_time_holds_the_search_at_the_slowest_code():
    for window in (8, 64):
        cycles = cosim.SEARCH_WINDOWS * (window + cosim.SETTLE_CYCLES)
        assert cosim.stop_time(window) > cycles / trim.expected_frequency(0, {})
    # a search on target takes 1.9 ms at 8 cycles and 12.1 ms at 64
    assert 3e-3 < cosim.stop_time(8) < 5e-3
    assert 20e-3 < cosim.stop_time(64) < 30e-3


def test_logic_compiles_with_its_window(tmp_path):
    image = cosim.compile_logic(tmp_path, 8)
    assert image.is_file()


def test_window_argument():
    assert cosim.cycles("64.0") == 64 and cosim.cycles("8") == 8
    for text in ("12", "2", "8.5", "eight"):
        with pytest.raises(argparse.ArgumentTypeError):
            cosim.cycles(text)


# the record of a finished run

FIGURES = """code 15 at 27 C, 1.2 V: 32796.9 Hz
done = 1
windows = 6
window_cycles = 8
resolution_pct = 0.78125
code = 15
done_ms = 1.9545555
f_hz = 32796.908
err_pct = 0.08822043
lower_f_hz = 32023.528
lower_err_pct = 2.2719482
upper_f_hz = 33524.786
upper_err_pct = 2.3095268
gain_pp = -2.1837278
"""


def run_folder(tmp_path, figures=FIGURES):
    (tmp_path / "cosim.log").write_text(LOG.read_text())
    (tmp_path / "command.log").write_text(figures)
    (tmp_path / "cells.spice").write_text("* ptk_core, extracted by Magic\n* ptk_osc, extracted by Magic\n")
    return tmp_path


def test_record_of_a_run(tmp_path):
    search, values = cosim.read_run(run_folder(tmp_path))
    text = cosim.record_text(search, values, cosim.netlist_source(tmp_path / "cells.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by padtick/cosim.py (make trim-cosim) from signoff sim")
    assert "extracted ptk_core with extracted ptk_osc" in lines[0]
    assert "  1.6503    15    256  32768.0" in lines
    assert "done = 1 at 1.9546 ms, code 15 held" in lines
    assert "  14  32023.5   2.2719" in lines and "  16  33524.8   2.3095" in lines


def test_record_refuses_figures_of_another_run(tmp_path):
    with pytest.raises(cosim.CosimError, match="not those of its log"):
        cosim.read_run(run_folder(tmp_path, FIGURES.replace("windows = 6", "windows = 5")))
    with pytest.raises(cosim.CosimError, match="printed no gain_pp"):
        cosim.read_run(run_folder(tmp_path, FIGURES.replace("gain_pp = -2.1837278\n", "")))
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(cosim.CosimError, match="no cells.spice"):
        cosim.read_run(tmp_path)
