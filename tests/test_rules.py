import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
GDS = ROOT / "build" / "gds"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load(SCRIPT)
generator = load(ROOT / "tests" / "cases" / "make_rule_cases.py")

LINE = re.compile(r"(\S+) (\S+) at \((-?\d+\.\d+), (-?\d+\.\d+)\) um: (.*)")
SPACING = re.compile(r"space (\d+\.\d+) um over a run of (\d+\.\d+) um")
DISTANCE = re.compile(r"(\d+\.\d+) um from the nearest substrate tie")
SUMMARY = re.compile(r"violations: LU\.b (\d+), wide-metal spacing (\d+)")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule-cases")
    generator.main(folder)
    return folder


def measure(capsys, path, *options):
    code = rules.main([str(path), *options])
    out, err = capsys.readouterr()
    lines = out.splitlines()
    found = [LINE.fullmatch(line) for line in lines[1:-1]]
    assert all(found), out
    summary = SUMMARY.fullmatch(lines[-1]) if lines else None
    counts = tuple(map(int, summary.groups())) if summary else None
    return code, [match.groups() for match in found], counts, err


def rule_names(metal):
    if metal.name == "TopMetal2":
        return "TM2.bR", None
    prefix = "M" + metal.name[-1]
    return f"{prefix}.e", f"{prefix}.f"


# wide-line spacing on every metal, from the generator's geometry

def spacing_cases():
    failing, passing = [], []
    for metal in generator.METALS:
        near, big = rule_names(metal)
        name = metal.name
        failing += [
            (f"{name}_wide_close", near, metal.wide, metal.close, 1.5 * metal.run, metal.margin),
            (f"{name}_run_over", near, metal.wide, metal.close, metal.run + 0.1, metal.margin),
        ]
        passing += [f"{name}_{kind}" for kind in
                    ("wide_at_space", "wide_far", "narrow_under", "narrow_at", "run_under")]
        if name == "Metal1":
            failing.append((f"{name}_between_widths", near, 0.35, metal.close, 1.5, metal.margin))
        elif big:
            failing.append((f"{name}_between_spaces", near, metal.wide, 0.23, 1.5, metal.margin))
        if big:
            failing += [
                (f"{name}_big_close", big, generator.BIG_WIDTH, generator.BIG_CLOSE,
                 generator.BIG_RUN, 2.0),
                (f"{name}_big_run_over", big, generator.BIG_WIDTH, generator.BIG_CLOSE, 10.1, 2.0),
            ]
            passing += [f"{name}_{kind}" for kind in ("big_far", "big_narrow", "big_run_under")]
    return failing, passing


FAILING, PASSING = spacing_cases()


@pytest.mark.parametrize("name, rule, width, space, run, margin", FAILING,
                         ids=[case[0] for case in FAILING])
def test_spacing_fault(cases, capsys, name, rule, width, space, run, margin):
    code, found, counts, _ = measure(capsys, cases / f"{name}.gds")
    assert code == 1
    assert counts == (0, 1)
    [(found_rule, layer, x, y, text)] = found
    assert (found_rule, layer) == (rule, name.split("_")[0])
    figures = SPACING.match(text).groups()
    assert float(figures[0]) == pytest.approx(space, abs=0.0005)
    assert float(figures[1]) == pytest.approx(run, abs=0.0005)
    assert float(x) == pytest.approx(margin + run / 2, abs=0.001)
    assert float(y) == pytest.approx(width + space / 2, abs=0.001)


@pytest.mark.parametrize("name", PASSING)
def test_spacing_clean(cases, capsys, name):
    code, found, counts, _ = measure(capsys, cases / f"{name}.gds")
    assert (code, found, counts) == (0, [], (0, 0))


@pytest.mark.parametrize("name, space, run", [
    ("Metal1_two_wide", 0.2, 1.5),
    ("Metal1_notch", 0.2, 2.1),
    ("Metal1_head_long", 0.2, 1.2),
])
def test_metal1_shapes(cases, capsys, name, space, run):
    code, found, counts, _ = measure(capsys, cases / f"{name}.gds")
    assert (code, counts) == (1, (0, 1))
    [(rule, layer, _, _, text)] = found
    assert (rule, layer) == ("M1.e", "Metal1")
    figures = SPACING.match(text).groups()
    assert float(figures[0]) == pytest.approx(space, abs=0.0005)
    assert float(figures[1]) == pytest.approx(run, abs=0.0005)


@pytest.mark.parametrize("name", ["Metal1_head_short", "TopMetal1_wide_close"])
def test_shapes_clean(cases, capsys, name):
    code, found, counts, _ = measure(capsys, cases / f"{name}.gds")
    assert (code, found, counts) == (0, [], (0, 0))


# LU.b

# the farthest points form an edge from y = 0 to 1, but for the diagonal case a corner
@pytest.mark.parametrize("name, x, y", [
    ("tie_21", 0.0, None),
    ("tie_diagonal_21", 0.0, 0.0),
    ("tie_strip_21", 20.5, None),
    ("tie_pmos_near", 0.0, None),
])
def test_tie_too_far(cases, capsys, name, x, y):
    code, found, counts, _ = measure(capsys, cases / f"{name}.gds")
    assert (code, counts) == (1, (1, 0))
    [(rule, layer, found_x, found_y, text)] = found
    assert (rule, layer) == ("LU.b", "Activ")
    assert float(DISTANCE.match(text).group(1)) == pytest.approx(21.0, abs=0.002)
    assert float(found_x) == pytest.approx(x, abs=0.002)
    if y is None:
        assert 0.0 <= float(found_y) <= 1.0
    else:
        assert float(found_y) == pytest.approx(y, abs=0.002)


@pytest.mark.parametrize("name", ["tie_19", "tie_diagonal_19", "tie_strip_19", "tie_nwell_exempt",
                                  "tie_nsd_block", "tie_pwell_block"])
def test_tie_near_enough(cases, capsys, name):
    code, found, counts, _ = measure(capsys, cases / f"{name}.gds")
    assert (code, found, counts) == (0, [], (0, 0))


def test_no_tie(cases, capsys):
    code, found, counts, _ = measure(capsys, cases / "tie_none.gds")
    assert (code, counts) == (1, (1, 0))
    assert found == [("LU.b", "Activ", "0.500", "0.500", "no substrate tie in the layout")]


# inputs that can't be measured

@pytest.mark.parametrize("name, words", [
    ("missing.gds", "can't open GDS"),
    ("text.gds", "no GDS header"),
    ("truncated.gds", "unreadable GDS"),
    ("two_tops.gds", "2 top cells"),
])
def test_bad_input_fails(cases, capsys, name, words):
    code, found, counts, err = measure(capsys, cases / name)
    assert code == 2
    assert (found, counts) == ([], None)
    assert err.startswith("error: ") and words in err


def test_top_cell_by_name(cases, capsys):
    assert measure(capsys, cases / "two_tops.gds", "first")[0] == 0
    code, _, counts, err = measure(capsys, cases / "two_tops.gds", "third")
    assert (code, counts) == (2, None)
    assert "no cell third" in err


def test_missing_layer_map_fails(cases, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(rules, "LAYER_MAP", tmp_path / "nokit" / "nokit.lyp")
    code, _, counts, err = measure(capsys, cases / "tie_19.gds")
    assert (code, counts) == (2, None)
    assert "layer map" in err


@pytest.mark.parametrize("name, code", [("Metal2_wide_close.gds", 1), ("tie_19.gds", 0),
                                        ("missing.gds", 2)])
def test_command(cases, name, code):
    done = subprocess.run([sys.executable, SCRIPT, cases / name], capture_output=True, text=True)
    assert done.returncode == code


# the drawn leaves and the macro

@pytest.mark.parametrize("cell", ["ptk_core", "ptk_osc", "padtick"])
def test_drawn_cell_meets_both_rules(cell):
    path = GDS / f"{cell}.gds"
    assert path.is_file(), f"no {path.relative_to(ROOT)}, run make gds"
    done = subprocess.run([sys.executable, SCRIPT, path, cell], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "violations: LU.b 0, wide-metal spacing 0"
