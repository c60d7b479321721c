import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_check.py"
LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_cases as cases  # noqa: E402


def load_script():
    spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check(tmp_path, drawing, *options):
    path = drawing.write(tmp_path / "case.gds")
    return run(path, *options)


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=120)


def count(result, rule):
    found = re.findall(rf"^{re.escape(rule)}: (\d+) violations?\b", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    return int(found[0])


def rule_counts(result):
    """Violations of each wide_space rule (M1.e, M2.f, TM2.bR and so on) that has any."""
    found = re.findall(r"^wide_space: (\S+) \S+, \d+ shapes?, .*: (\d+) violations?$", result.stdout, re.MULTILINE)
    assert len(found) == 11, result.stdout
    return {rule: int(number) for rule, number in found if int(number)}


def farthest(result):
    return float(re.search(r"farthest N\+ corner ([\d.]+) um", result.stdout).group(1))


def findings(result, rule):
    return re.findall(rf"^wide_space: {re.escape(rule)} space ([\d.]+) um over a ([\d.]+) um run at \(([^)]*)\)",
                      result.stdout, re.MULTILINE)


def clean(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("rule_check: LU.b and wide_space hold")


def failed(result):
    assert result.returncode == 1, result.stdout + result.stderr
    assert "rule_check: FAIL" in result.stdout.splitlines()[-1]


# layer table

def test_layers_match_pdk_table():
    table = LAYER_TABLE.read_text()
    pairs = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", table))
    script = load_script()

    def source(layer):
        return f"{layer[0]}/{layer[1]}"

    assert pairs["Activ.drawing"] == source(script.ACTIV)
    assert pairs["pSD.drawing"] == source(script.PSD)
    assert pairs["nSD.block"] == source(script.NSD_BLOCK)
    assert pairs["NWell.drawing"] == source(script.NWELL)
    assert pairs["PWell.block"] == source(script.PWELL_BLOCK)
    assert pairs["DigiSub.drawing"] == source(script.DIGISUB)
    assert pairs["IND.drawing"] == source(script.IND)
    for rule, name, layer, *_ in script.WIDE_SPACE_RULES:
        assert pairs[f"{name}.drawing"] == source(layer), rule
        assert cases.METAL[name] == layer, rule


# LU.b

@pytest.mark.parametrize("distance", [19.0, 20.0])
def test_latchup_within_reach(tmp_path, distance):
    result = check(tmp_path, cases.latchup(distance))
    clean(result)
    assert count(result, "LU.b") == 0
    assert farthest(result) == pytest.approx(distance, abs=0.005)


@pytest.mark.parametrize("distance", [21.0, 25.0])
def test_latchup_beyond_reach(tmp_path, distance):
    result = check(tmp_path, cases.latchup(distance))
    failed(result)
    assert count(result, "LU.b") == 1
    assert count(result, "wide_space") == 0
    assert farthest(result) == pytest.approx(distance, abs=0.005)
    box = f"({distance - 1:.3f}, -0.500; {distance:.3f}, 0.500)"
    assert f"LU.b: N+ area at {box} um, farthest corner {distance:.2f} um from a tie" in result.stdout


@pytest.mark.parametrize("near_left", [True, False])
def test_latchup_nearest_tie_either_side(tmp_path, near_left):
    result = check(tmp_path, cases.two_ties(19.0, 30.0, near_left))
    clean(result)
    assert farthest(result) == pytest.approx(19.0, abs=0.005)

    result = check(tmp_path, cases.two_ties(25.0, 40.0, near_left))
    failed(result)
    assert count(result, "LU.b") == 1
    assert farthest(result) == pytest.approx(25.0, abs=0.005)


@pytest.mark.parametrize("offset, expected", [(13.0, 0), (18.0, 1)])
def test_latchup_diagonal_reach(tmp_path, offset, expected):
    result = check(tmp_path, cases.diagonal(offset))
    assert count(result, "LU.b") == expected
    assert farthest(result) == pytest.approx(offset * 2 ** 0.5, abs=0.01)


@pytest.mark.parametrize("left, right", [(25.0, 30.0), (30.0, 25.0)])
def test_latchup_worst_first_either_side(tmp_path, left, right):
    result = check(tmp_path, cases.two_offenders(left, right))
    failed(result)
    assert count(result, "LU.b") == 2
    corners = re.findall(r"^LU.b: N\+ area at .* farthest corner ([\d.]+) um", result.stdout, re.MULTILINE)
    assert corners == ["30.00", "25.00"]


def test_latchup_every_part_of_an_area(tmp_path):
    result = check(tmp_path, cases.long_strip())
    failed(result)
    assert count(result, "LU.b") == 1


@pytest.mark.parametrize("cover, expected", [(None, 1), ("NWell", 0), ("PWell.block", 0)])
def test_latchup_only_nplus_in_pwell(tmp_path, cover, expected):
    result = check(tmp_path, cases.far_nplus(cover))
    assert count(result, "LU.b") == expected
    assert result.returncode == (1 if expected else 0)


def test_latchup_pplus_in_nwell_is_no_tie(tmp_path):
    result = check(tmp_path, cases.tie_in_nwell())
    failed(result)
    assert count(result, "LU.b") == 1
    assert "farthest corner with no tie drawn" in result.stdout


def test_latchup_gate_is_part_of_the_area(tmp_path):
    result = check(tmp_path, cases.gated_nplus(25.0))
    failed(result)
    assert count(result, "LU.b") == 1
    assert "LU.b: 1 N+ area outside NWell" in result.stdout


def test_latchup_without_tie(tmp_path):
    result = check(tmp_path, cases.no_tie())
    failed(result)
    assert count(result, "LU.b") == 1


# wide-metal spacing

def test_wide_space_clean(tmp_path):
    drawing = cases.metal_lines("Metal1", [0.5, 0.3], [0.22], 2.0)
    drawing.lines("Metal2", [0.5, 0.3], [0.24], 2.0, left=10.0)
    drawing.lines("Metal3", [12.0, 0.5], [0.6], 20.0, left=20.0)
    drawing.lines("TopMetal2", [6.0, 2.0], [5.0], 60.0, left=40.0)
    result = check(tmp_path, drawing)
    clean(result)
    assert count(result, "wide_space") == 0


def test_wide_space_known_violation(tmp_path):
    result = check(tmp_path, cases.metal_lines("Metal1", [0.5, 0.3], [0.2], 2.0))
    failed(result)
    assert count(result, "wide_space") == 1
    assert rule_counts(result) == {"M1.e": 1}
    assert findings(result, "M1.e") == [("0.200", "2.000", "0.500, 0.000; 0.700, 2.000")]


def test_wide_space_two_wide_lines_count_once(tmp_path):
    result = check(tmp_path, cases.metal_lines("Metal1", [0.5, 0.5], [0.2], 2.0))
    assert rule_counts(result) == {"M1.e": 1}


@pytest.mark.parametrize("offset, expected", [(1.0, 0), (0.8, 1)])
def test_wide_space_run_threshold(tmp_path, offset, expected):
    result = check(tmp_path, cases.metal_lines("Metal1", [0.5, 0.3], [0.2], 2.0, offsets=[0.0, offset]))
    assert count(result, "wide_space") == expected
    if expected:
        assert findings(result, "M1.e")[0][:2] == ("0.200", "1.200")


@pytest.mark.parametrize("length, expected", [(1.0, 0), (1.005, 1)])
def test_wide_space_run_of_exactly_one_um(tmp_path, length, expected):
    result = check(tmp_path, cases.metal_lines("Metal1", [0.5, 0.3], [0.2], length))
    assert count(result, "wide_space") == expected


@pytest.mark.parametrize("layer, width, gap, expected", [
    ("Metal1", 0.30, 0.20, 0),
    ("Metal1", 0.31, 0.20, 1),
    ("Metal2", 0.39, 0.22, 0),
    ("Metal2", 0.40, 0.22, 1),
])
def test_wide_space_width_threshold(tmp_path, layer, width, gap, expected):
    result = check(tmp_path, cases.metal_lines(layer, [width, 0.3], [gap], 2.0))
    assert count(result, "wide_space") == expected


@pytest.mark.parametrize("layer, rule, expected", [
    ("Metal1", "M1.e", 0),
    ("Metal2", "M2.e", 1),
    ("Metal3", "M3.e", 1),
    ("Metal4", "M4.e", 1),
    ("Metal5", "M5.e", 1),
])
def test_wide_space_limit_of_each_layer(tmp_path, layer, rule, expected):
    result = check(tmp_path, cases.metal_lines(layer, [0.4, 0.3], [0.22], 2.0))
    assert rule_counts(result) == ({rule: 1} if expected else {})


@pytest.mark.parametrize("width, gap, length, expected", [
    (12.0, 0.5, 20.0, {"M1.f": 1}),
    (12.0, 0.2, 20.0, {"M1.e": 1, "M1.f": 1}),
    (12.0, 0.6, 20.0, {}),
    (10.0, 0.5, 20.0, {}),
    (12.0, 0.5, 10.0, {}),
])
def test_wide_space_ten_um_rule(tmp_path, width, gap, length, expected):
    result = check(tmp_path, cases.metal_lines("Metal1", [width, 0.5], [gap], length))
    assert rule_counts(result) == expected


@pytest.mark.parametrize("width, length, inductor, expected", [
    (6.0, 60.0, False, {"TM2.bR": 1}),
    (5.0, 60.0, False, {}),
    (6.0, 50.0, False, {}),
    (6.0, 60.0, True, {}),
])
def test_wide_space_top_metal(tmp_path, width, length, inductor, expected):
    result = check(tmp_path, cases.metal_lines("TopMetal2", [width, 2.0], [4.0], length, inductor=inductor))
    assert rule_counts(result) == expected
    if expected:
        assert findings(result, "TM2.bR")[0][:2] == ("4.000", f"{length:.3f}")


@pytest.mark.parametrize("gaps, box", [
    ([0.20, 0.21], "0.200, 0.000; 0.400, 2.000"),
    ([0.21, 0.20], "0.910, 0.000; 1.110, 2.000"),
])
def test_wide_space_worst_first_either_order(tmp_path, gaps, box):
    result = check(tmp_path, cases.metal_lines("Metal1", [0.2, 0.5, 0.2], gaps, 2.0))
    assert rule_counts(result) == {"M1.e": 2}
    assert findings(result, "M1.e")[0] == ("0.200", "2.000", box)
    assert findings(result, "M1.e")[1][0] == "0.210"


@pytest.mark.parametrize("gaps, box", [
    ([0.20, 0.30], "0.200, 0.000; 0.400, 2.000"),
    ([0.30, 0.20], "1.000, 0.000; 1.200, 2.000"),
])
def test_wide_space_near_side_only(tmp_path, gaps, box):
    result = check(tmp_path, cases.metal_lines("Metal1", [0.2, 0.5, 0.2], gaps, 2.0))
    assert findings(result, "M1.e") == [("0.200", "2.000", box)]


def test_wide_space_through_hierarchy(tmp_path):
    result = check(tmp_path, cases.repeated_pair([(0.0, 0.0), (10.0, 20.0)]))
    assert rule_counts(result) == {"M1.e": 2}
    assert sorted(found[2] for found in findings(result, "M1.e")) == [
        "0.500, 0.000; 0.700, 2.000",
        "10.500, 20.000; 10.700, 22.000",
    ]


# top cell

def test_named_top_cell(tmp_path):
    path = cases.two_tops().write(tmp_path / "case.gds")
    clean(run(path, "--cell", "tdc_core"))
    result = run(path, "--cell", "other")
    failed(result)
    assert count(result, "LU.b") == 1
    assert count(result, "wide_space") == 1


# inputs that must fail

def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr


def test_not_a_gds(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a stream file\n")
    result = run(path)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr


def test_truncated_gds(tmp_path):
    path = cases.metal_lines("Metal1", [0.5, 0.3], [0.22], 2.0).write(tmp_path / "whole.gds")
    cut = tmp_path / "case.gds"
    cut.write_bytes(path.read_bytes()[:200])
    result = run(cut)
    assert result.returncode == 2
    assert "unreadable GDS" in result.stderr


def test_no_such_top_cell(tmp_path):
    path = cases.metal_lines("Metal1", [0.5, 0.3], [0.22], 2.0).write(tmp_path / "case.gds")
    result = run(path, "--cell", "absent_core")
    assert result.returncode == 2
    assert "no cell named absent_core" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    result = check(tmp_path, cases.two_tops())
    assert result.returncode == 2
    assert "2 top cells (other, tdc_core), name one with --cell" in result.stderr


def test_empty_top_cell(tmp_path):
    result = check(tmp_path, cases.empty_top())
    assert result.returncode == 2
    assert "top cell tdc_core is empty" in result.stderr


def test_no_nplus_cannot_be_judged(tmp_path):
    result = check(tmp_path, cases.metal_only())
    failed(result)
    assert "LU.b: no N+ area" in result.stdout
    assert result.stdout.splitlines()[-1] == "rule_check: FAIL, LU.b not judged"


def test_no_metal_cannot_be_judged(tmp_path):
    result = check(tmp_path, cases.device_only())
    failed(result)
    assert result.stdout.splitlines()[-1] == "rule_check: FAIL, wide_space not judged"
