import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from logic import LogError, parse_log  # noqa: E402

CASES = ROOT / "tests/cases"


def read_case(name):
    return (CASES / name).read_text()


def test_known_counts():
    assert parse_log(read_case("logic_known.log")) == {"failures": 2, "unknown_outputs": 1}


def test_counts_in_the_other_order():
    assert parse_log(read_case("logic_swapped.log")) == {"failures": 1, "unknown_outputs": 3}


def test_missing_summary_fails():
    with pytest.raises(LogError, match="no 'failures' line"):
        parse_log(read_case("logic_no_summary.log"))


def test_garbled_number_fails():
    with pytest.raises(LogError, match="garbled"):
        parse_log(read_case("logic_garbled.log"))


def test_unfinished_bench_fails():
    with pytest.raises(LogError, match="did not reach"):
        parse_log(read_case("logic_unfinished.log"))


def test_count_that_disagrees_with_its_items_fails():
    text = read_case("logic_known.log").replace("failures = 2", "failures = 0")
    with pytest.raises(LogError, match="failures = 0 but 2"):
        parse_log(text)


def test_real_bench_passes(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches/logic.py")], env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"
    assert (tmp_path / "logic.log").is_file()
