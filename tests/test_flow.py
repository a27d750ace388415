import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from flow import ReportError  # noqa: E402

FINISHED = "[INFO DRT-0198] Complete detail routing.\n"


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def run_folders(tmp_path):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "flow_drc_five.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_unrouted.rpt", reports / "6_unrouted.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    return reports, logs


def with_paths(delay, values):
    lines = [line for line in case("flow_sta.log").splitlines()
             if not line.startswith((f"path {delay} ", f"worst {delay} "))]
    lines += [f"path {delay} {value} end{index}/D" for index, value in enumerate(values)]
    lines.append(f"worst {delay} {min(float(value) for value in values):.4f}")
    return "\n".join(lines) + "\n"


# violations

def test_drc_report_from_the_router():
    assert flow.count_drc(case("flow_drc_five.rpt"), FINISHED) == 5


def test_empty_drc_report_is_zero_only_after_routing():
    assert flow.count_drc("", FINISHED) == 0
    with pytest.raises(ReportError):
        flow.count_drc("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_drc_report_with_unknown_line():
    with pytest.raises(ReportError):
        flow.count_drc(case("flow_drc_five.rpt") + "5 violations\n", FINISHED)


def test_antenna_count_is_the_last_check():
    assert flow.count_antenna(case("flow_route.log")) == 2


def test_antenna_check_missing():
    with pytest.raises(ReportError):
        flow.count_antenna(FINISHED)


def test_unrouted_nets():
    assert flow.count_unrouted(case("flow_unrouted.rpt")) == 2


def test_unrouted_total_disagrees_with_list():
    with pytest.raises(ReportError):
        flow.count_unrouted(case("flow_unrouted.rpt").replace("nets 2", "nets 1"))


def test_violations_add_up(run_folders):
    assert flow.count_violations(*run_folders) == 5 + 2 + 2


@pytest.mark.parametrize("missing", ["reports/5_route_drc.rpt", "reports/6_unrouted.rpt",
                                     "logs/5_2_route.log"])
def test_missing_report(run_folders, missing):
    (run_folders[0].parent / missing).unlink()
    with pytest.raises(ReportError):
        flow.count_violations(*run_folders)


@pytest.mark.parametrize("garbled", [("Found 2 net", "Found two net"),
                                     ("unrouted nets 2", "unrouted nets 2.0")])
def test_garbled_count(run_folders, garbled):
    old, new = garbled
    for path in (run_folders[0] / "6_unrouted.rpt", run_folders[1] / "5_2_route.log"):
        path.write_text(path.read_text().replace(old, new))
    with pytest.raises(ReportError):
        flow.count_violations(*run_folders)


# slacks

def test_known_slacks():
    assert flow.read_timing(case("flow_sta.log")) == (3.25, 0.05, 3)


@pytest.mark.parametrize("delay", ["max", "min"])
@pytest.mark.parametrize("values", [["2.5000", "-0.3000"], ["-0.3000", "2.5000"]])
def test_worst_path_either_order(delay, values):
    setup, hold, _ = flow.read_timing(with_paths(delay, values))
    assert (setup if delay == "max" else hold) == -0.3
    assert (hold if delay == "max" else setup) == (0.05 if delay == "max" else 3.25)


def test_worst_line_not_among_paths():
    with pytest.raises(ReportError):
        flow.read_timing(case("flow_sta.log").replace("worst min 0.0500", "worst min 0.1000"))


@pytest.mark.parametrize("value", ["0.O500", "", "1000000000000000019884624838656.0000", "nan"])
def test_garbled_or_untimed_slack(value):
    with pytest.raises(ReportError):
        flow.read_timing(case("flow_sta.log").replace("path min 0.0500", f"path min {value}"))


def test_no_hold_paths():
    text = "".join(line for line in case("flow_sta.log").splitlines(keepends=True)
                   if not line.startswith("path min"))
    with pytest.raises(ReportError):
        flow.read_timing(text)


def test_driver_without_parasitics():
    text = case("flow_sta.log").replace(" clkload1/Y", " _071_/X")
    with pytest.raises(ReportError):
        flow.read_timing(text)


def test_annotation_report_missing():
    text = case("flow_sta.log").replace("unannotated drivers", "drivers")
    with pytest.raises(ReportError):
        flow.read_timing(text)


# slew, capacitance and fanout violations

@pytest.mark.parametrize("check, count, total", [("max_slew", 7, 8), ("max_capacitance", 4, 6),
                                                 ("max_fanout", 5, 8)])
def test_each_drv_count_adds(check, count, total):
    text = case("flow_sta.log")
    text = "\n".join(f"drv {check} {count}" if line.startswith(f"drv {check} ") else line
                      for line in text.splitlines()) + "\n"
    assert flow.read_timing(text)[2] == total


@pytest.mark.parametrize("check", flow.DRV_CHECKS)
def test_drv_count_missing(check):
    text = "".join(line for line in case("flow_sta.log").splitlines(keepends=True)
                   if not line.startswith(f"drv {check} "))
    with pytest.raises(ReportError):
        flow.read_timing(text)


@pytest.mark.parametrize("line", ["drv max_slew 2\n", "drv max_transition 0\n", "drv max_fanout\n"])
def test_drv_count_repeated_unknown_or_cut(line):
    with pytest.raises(ReportError):
        flow.read_timing(case("flow_sta.log") + line)


@pytest.mark.parametrize("value", ["two", "1.0", "-1"])
def test_drv_count_garbled(value):
    text = case("flow_sta.log").replace("drv max_capacitance 1", f"drv max_capacitance {value}")
    with pytest.raises(ReportError):
        flow.read_timing(text)
