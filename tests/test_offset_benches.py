import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(tmp_path, bench, standin, parameters):
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    # the stand-ins replace the cells that the bench includes
    body = re.sub(r"(?im)^\.include\s+\S*cells/\S+\s*$", "", body)
    lines = [title, ".param vdd=2.5"] + [f".param {name}={value}" for name, value in parameters.items()]
    if standin:
        lines.append((CASES / standin).read_text())
    deck = tmp_path / bench
    deck.write_text("\n".join(lines + [body]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


@pytest.mark.parametrize("current, expected", [("7n", 7.0), ("-3n", -3.0)])
def test_idle_current_keeps_its_sign_and_scale(tmp_path, current, expected):
    figures = run_bench(tmp_path, "deriv_idle.sp", "deriv_idle_standin.sp", {"standin_current": current})
    assert figures["idle_net_na"] == pytest.approx(expected, abs=0.01)


def test_idle_current_that_drifts_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "deriv_idle.sp", "deriv_idle_drifting.sp", {})
    assert "idle_net_na" not in figures


def test_idle_bench_without_the_cell_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "deriv_idle.sp", None, {})
    assert "idle_net_na" not in figures


@pytest.mark.parametrize("buffer, amplifier", [(2e-3, -5e-3), (-5e-3, 2e-3)])
def test_offsets_are_told_apart_and_summed(tmp_path, buffer, amplifier):
    figures = run_bench(tmp_path, "offset.sp", "offset_standin.sp", {
        "standin_buffer_offset": buffer, "standin_amplifier_offset": amplifier, "standin_polarity": 1})
    assert figures["vos_refbuf_mv"] == pytest.approx(buffer * 1e3, abs=0.02)
    assert figures["vos_ea_mv"] == pytest.approx(amplifier * 1e3, abs=0.02)
    assert figures["vos_pair_mv"] == pytest.approx((buffer + amplifier) * 1e3, abs=0.02)


def test_offset_servo_that_runs_away_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "offset.sp", "offset_standin.sp", {
        "standin_buffer_offset": 0, "standin_amplifier_offset": 1e-3, "standin_polarity": -1})
    assert not {"vos_refbuf_mv", "vos_ea_mv", "vos_pair_mv"} & set(figures)


def test_offset_bench_without_the_cells_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "offset.sp", None, {})
    assert not {"vos_refbuf_mv", "vos_ea_mv", "vos_pair_mv"} & set(figures)
