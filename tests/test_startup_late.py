import pytest

from test_offset_benches import run_bench

KNOWN = {"standin_rise": "12u", "standin_level": 1.2, "standin_bump": 0.05}


@pytest.mark.parametrize("case", [0, 1, 2])
def test_known_start_up_in_every_case(tmp_path, case):
    figures = run_bench(tmp_path, "startup_late.sp", "startup_standin.sp", dict(KNOWN, enable_case=case))
    assert figures["t90_us"] == pytest.approx(10.8, abs=0.05)
    assert figures["vpeak_v"] == pytest.approx(1.25, abs=2e-3)


def test_time_scales_with_the_ramp(tmp_path):
    figures = run_bench(tmp_path, "startup_late.sp", "startup_standin.sp", dict(KNOWN, standin_rise="6u"))
    assert figures["t90_us"] == pytest.approx(5.4, abs=0.05)


def test_output_short_of_its_level_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "startup_late.sp", "startup_standin.sp", dict(KNOWN, standin_level=1.0))
    assert not {"t90_us", "vpeak_v"} & set(figures)


def test_bench_without_the_cell_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "startup_late.sp", None, dict(KNOWN))
    assert not {"t90_us", "vpeak_v"} & set(figures)
