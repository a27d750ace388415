import importlib.util
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(ROOT, "layout", "rules.py")

spec = importlib.util.spec_from_file_location("make_rule_cases", os.path.join(ROOT, "tests", "cases", "make_rule_cases.py"))
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

LAYERS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def interpreter():
    if os.environ.get("PYTHON_EXE"):
        return os.environ["PYTHON_EXE"]
    python = shutil.which("python3")
    if python and subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0:
        return python
    pytest.fail("layout/rules.py needs the klayout module: set PYTHON_EXE to a Python that has it")


def run(path, top="top"):
    result = subprocess.run([interpreter(), RULES, str(path), top], capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def measure(tmp_path, draw, *args):
    result, figures = run(cases.write(str(tmp_path), "case", draw, *args))
    assert result.returncode in (0, 1), result.stderr
    assert result.returncode == (1 if figures["lu_b_violations"] or figures["wide_metal_violations"] else 0)
    return figures


def wide_counts(figures):
    return {layer: figures[f"{layer}_wide_space_violations"] for layer in LAYERS}


# latch-up

@pytest.mark.parametrize("far, expected", [(19.0, 0), (21.0, 1)])
def test_tie_reach_straight(tmp_path, far, expected):
    assert measure(tmp_path, cases.lu_straight, far)["lu_b_violations"] == expected


# a square reach would pass the far corner at 14.6 * sqrt(2) = 20.6 um
@pytest.mark.parametrize("far, expected", [(13.4, 0), (14.6, 1)])
def test_tie_reach_diagonal(tmp_path, far, expected):
    assert measure(tmp_path, cases.lu_diagonal, far)["lu_b_violations"] == expected


def test_wells_neither_tie_nor_need_a_tie(tmp_path):
    assert measure(tmp_path, cases.lu_wells)["lu_b_violations"] == 1


@pytest.mark.parametrize("reversed_order", [False, True])
def test_two_unequal_latch_up_violations(tmp_path, reversed_order):
    assert measure(tmp_path, cases.lu_two, reversed_order)["lu_b_violations"] == 2


# wide metal, each case alone on its layer

@pytest.mark.parametrize("layer, width, space, run, other_width, expected", [
    ("metal1", 0.31, 0.23, 2.0, 0.16, 0),
    ("metal1", 0.31, 0.21, 2.0, 0.16, 1),
    ("metal1", 0.30, 0.21, 2.0, 0.16, 0),
    ("metal1", 0.31, 0.21, 1.0, 0.16, 0),
    ("metal1", 0.40, 0.23, 2.0, 0.16, 0),
    ("metal1", 10.5, 0.60, 12.0, 10.5, 0),
    ("metal1", 10.5, 0.59, 12.0, 10.5, 1),
    ("metal2", 0.40, 0.24, 2.0, 0.2, 0),
    ("metal2", 0.40, 0.23, 2.0, 0.2, 1),
    ("metal2", 0.39, 0.23, 2.0, 0.2, 0),
    ("metal2", 0.40, 0.23, 1.0, 0.2, 0),
    ("metal2", 10.5, 0.60, 12.0, 10.5, 0),
    ("metal2", 10.5, 0.59, 12.0, 10.5, 1),
    ("metal2", 10.0, 0.59, 12.0, 10.0, 0),
    ("metal2", 10.5, 0.59, 10.0, 10.5, 0),
    ("metal2", 10.5, 0.20, 12.0, 10.5, 1),
    ("metal3", 0.40, 0.24, 2.0, 0.2, 0),
    ("metal3", 0.40, 0.23, 2.0, 0.2, 1),
    ("metal4", 0.40, 0.23, 2.0, 0.2, 1),
    ("metal5", 0.40, 0.23, 2.0, 0.2, 1),
    ("metal5", 10.5, 0.59, 12.0, 10.5, 1),
    ("topmetal2", 5.5, 5.0, 60.0, 2.0, 0),
    ("topmetal2", 5.5, 4.9, 60.0, 2.0, 1),
    ("topmetal2", 5.0, 4.9, 60.0, 2.0, 0),
    ("topmetal2", 5.5, 4.9, 50.0, 2.0, 0),
])
def test_wide_space(tmp_path, layer, width, space, run, other_width, expected):
    figures = measure(tmp_path, cases.wide_pair, layer, width, space, run, other_width)
    assert wide_counts(figures) == {name: (expected if name == layer else 0) for name in LAYERS}
    assert figures["wide_metal_violations"] == expected
    assert figures["lu_b_violations"] == 0
    if expected:
        assert figures[f"{layer}_smallest_wide_space_um"] == pytest.approx(space, abs=1e-3)


@pytest.mark.parametrize("reversed_order", [False, True])
def test_two_unequal_wide_space_violations(tmp_path, reversed_order):
    figures = measure(tmp_path, cases.wide_two, reversed_order)
    assert figures["metal2_wide_space_violations"] == 2
    assert figures["metal2_smallest_wide_space_um"] == pytest.approx(0.20, abs=1e-3)


def test_layers_add_up(tmp_path):
    figures = measure(tmp_path, cases.two_layers)
    assert figures["metal1_wide_space_violations"] == 1
    assert figures["metal4_wide_space_violations"] == 1
    assert figures["wide_metal_violations"] == 2


# inputs that cannot be measured

def refused(result, figures):
    return result.returncode not in (0, 1) and not figures and "rules.py:" in result.stderr


def test_missing_file(tmp_path):
    assert refused(*run(tmp_path / "absent.gds"))


def test_missing_top_cell(tmp_path):
    assert refused(*run(cases.write(str(tmp_path), "case", cases.lu_straight, 19.0), top="nocell"))


def test_text_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("HEADER 600\nthis is no stream file\n")
    assert refused(*run(path))


def test_truncated_file(tmp_path):
    whole = open(cases.write(str(tmp_path), "case", cases.wide_two, False), "rb").read()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert refused(*run(path))


def test_no_activ(tmp_path):
    assert refused(*run(cases.write(str(tmp_path), "case", cases.metal_only)))
