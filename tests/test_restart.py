import pytest

from test_offset_benches import run_bench

KNOWN = {"standin_rise": "12u", "standin_level": 1.2, "standin_bump": 0.05, "standin_hold": 0, "standin_first_bump": 0}


@pytest.mark.parametrize("low_us", [0.5, 2])
@pytest.mark.parametrize("load_case", [0, 1])
def test_known_restart_in_every_case(tmp_path, low_us, load_case):
    figures = run_bench(tmp_path, "restart.sp", "restart_standin.sp", dict(KNOWN, low_us=low_us, load_case=load_case))
    assert figures["t90_us"] == pytest.approx(10.8, abs=0.05)
    assert figures["vpeak_v"] == pytest.approx(1.25, abs=2e-3)
    assert figures["vlow_v"] == pytest.approx(0.0, abs=0.01)


def test_time_scales_with_the_ramp(tmp_path):
    figures = run_bench(tmp_path, "restart.sp", "restart_standin.sp", dict(KNOWN, standin_rise="6u"))
    assert figures["t90_us"] == pytest.approx(5.4, abs=0.05)


def test_peak_is_taken_after_the_restart_only(tmp_path):
    # the first start peaks at 1.5 V, the restart at 1.30 V
    figures = run_bench(tmp_path, "restart.sp", "restart_standin.sp", dict(KNOWN, standin_bump=0.1, standin_first_bump=0.2))
    assert figures["vpeak_v"] == pytest.approx(1.30, abs=2e-3)


def test_output_that_stays_up_while_disabled_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "restart.sp", "restart_standin.sp", dict(KNOWN, standin_hold=1))
    assert not {"t90_us", "vpeak_v"} & set(figures)


def test_output_short_of_its_level_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "restart.sp", "restart_standin.sp", dict(KNOWN, standin_level=1.0))
    assert not {"t90_us", "vpeak_v"} & set(figures)


def test_bench_without_the_cell_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "restart.sp", None, dict(KNOWN))
    assert not {"t90_us", "vpeak_v"} & set(figures)
