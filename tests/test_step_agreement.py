import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/post/step_agreement.py"


def run(tmp_path, coarse, fine):
    paths = []
    for name, text in (("coarse.txt", coarse), ("fine.txt", fine)):
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        paths.append(str(path))
    return subprocess.run([sys.executable, str(SCRIPT), *paths], capture_output=True, text=True)


def figures(under, over):
    return f"dip_rise_mv = 1\nundershoot_mv = {under}\novershoot_mv = {over}\nringing_flag = 0\n"


def test_figures_within_5_mv_agree(tmp_path):
    done = run(tmp_path, figures(215.1, 129.2), figures(216.2, 129.1))
    assert done.returncode == 0
    assert "+1.10 mV" in done.stdout and "-0.10 mV" in done.stdout


@pytest.mark.parametrize("coarse, fine", [(figures(215, 129), figures(221, 129)), (figures(221, 129), figures(215, 129)),
                                          (figures(215, 129), figures(215, 123.5))])
def test_a_difference_over_5_mv_in_either_order_fails(tmp_path, coarse, fine):
    assert run(tmp_path, coarse, fine).returncode == 1


def test_a_missing_figure_or_file_fails(tmp_path):
    assert run(tmp_path, "undershoot_mv = 215\n", figures(215, 129)).returncode != 0
    assert run(tmp_path, None, figures(215, 129)).returncode != 0


def test_a_value_that_is_not_a_number_fails(tmp_path):
    assert run(tmp_path, figures("nan?", 129), figures(215, 129)).returncode != 0
