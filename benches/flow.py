#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK_HOME = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "selftest_seq"
VARIANT = "base"
THREADS = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# worst_slack gives 1e30 when nothing is timed
NO_PATH_NS = 1e6

# the tree builder's dummy loads drive no net
DUMMY_LOAD = re.compile(r"clkload\d+/\w+")


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def count_drc(report, route_log):
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise ReportError("detailed routing did not complete")
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"unread line in the DRC report: {line!r}")
    return count


def count_antenna(route_log):
    found = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", route_log, re.M)
    if not found:
        raise ReportError("no antenna check in the routing log")
    return parse_count(found[-1], "antenna violations")


def count_unrouted(report):
    totals = re.findall(r"^unrouted nets (\S+)$", report, re.M)
    if len(totals) != 1:
        raise ReportError("no single total in the unrouted-net report")
    total = parse_count(totals[0], "unrouted nets")
    listed = len(re.findall(r"^unrouted net \S+$", report, re.M))
    if listed != total:
        raise ReportError(f"unrouted-net report lists {listed} nets but totals {total}")
    return total


def parse_count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"unreadable count of {what}: {text!r}")
    return int(text)


def parse_slack(text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"unreadable slack {text!r}") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise ReportError(f"slack {text} means no timed path")
    return value


def check_annotation(log):
    found = re.search(r"^Found (\S+) unannotated drivers\.$", log, re.M)
    if not found:
        raise ReportError("no parasitic annotation report")
    count = parse_count(found.group(1), "unannotated drivers")
    rest = log[found.end():].splitlines()[1:count + 1]
    missing = [line.strip() for line in rest if not DUMMY_LOAD.fullmatch(line.strip())]
    if len(rest) != count or missing:
        raise ReportError(f"drivers without parasitics: {missing or count}")
    partial = re.search(r"^Found (\S+) partially unannotated drivers\.$", log, re.M)
    if not partial or parse_count(partial.group(1), "partial drivers") != 0:
        raise ReportError("drivers with partial parasitics")


def count_violations(reports, logs):
    route_log = read_report(Path(logs) / "5_2_route.log")
    drc = count_drc(read_report(Path(reports) / "5_route_drc.rpt"), route_log)
    unrouted = count_unrouted(read_report(Path(reports) / "6_unrouted.rpt"))
    return drc + count_antenna(route_log) + unrouted


DRV_CHECKS = ("max_slew", "max_capacitance", "max_fanout")


def count_drv(log):
    """Slew, capacitance and fanout violations that one timing session counted."""
    for line in log.splitlines():
        if line.startswith("drv ") and not re.fullmatch(r"drv (\w+) \S+", line):
            raise ReportError(f"unread line in the timing log: {line!r}")
    total = 0
    for check in DRV_CHECKS:
        found = re.findall(rf"^drv {check} (\S+)$", log, re.M)
        if len(found) != 1:
            raise ReportError(f"{len(found)} counts of {check} violations in the timing log, not one")
        total += parse_count(found[0], f"{check} violations")
    listed = re.findall(r"^drv (\w+) ", log, re.M)
    if sorted(listed) != sorted(DRV_CHECKS):
        raise ReportError(f"unknown design-rule counts in the timing log: {listed}")
    return total


def read_timing(log):
    check_annotation(log)
    setup, hold = worst_slacks(log)
    return setup, hold, count_drv(log)


def worst_slacks(log):
    for line in log.splitlines():
        if line.startswith(("path ", "worst ")) and not re.fullmatch(
                r"(path (max|min) \S+ \S+)|(worst (max|min) \S+)", line):
            raise ReportError(f"unread line in the timing log: {line!r}")
    slacks = {}
    for delay in ("max", "min"):
        paths = [parse_slack(value) for value in
                 re.findall(rf"^path {delay} (\S+) \S+$", log, re.M)]
        if not paths:
            raise ReportError(f"no {delay} paths in the timing log")
        totals = re.findall(rf"^worst {delay} (\S+)$", log, re.M)
        if len(totals) != 1:
            raise ReportError(f"no single worst {delay} slack in the timing log")
        worst = min(paths)
        if abs(worst - parse_slack(totals[0])) > 1e-3:
            raise ReportError(f"worst {delay} slack {totals[0]} is not among the paths")
        slacks[delay] = worst
    return slacks["max"], slacks["min"]


def run_flow(flow_home, log_path):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK_HOME / folder / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK_HOME}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log_path).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise ReportError(f"flow failed with exit code {result.returncode}, see {log_path}\n{tail}")


def run_sta(sta, corner, flow_home, results, log_path):
    env = dict(os.environ)
    env.update(
        FLOW_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
        FLOW_NETLIST=str(results / "6_final.v"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
    )
    for name in ("FLOW_LIBERTY", "FLOW_NETLIST", "FLOW_SPEF", "FLOW_SDC"):
        if not Path(env[name]).is_file():
            raise ReportError(f"missing {env[name]}")
    command = [sta, "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"sta failed at {corner} with exit code {result.returncode}, see {log_path}")
    if re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise ReportError(f"sta reported an error at {corner}, see {log_path}")
    return read_timing(result.stdout)


def find_sta(flow_home):
    installed = flow_home.parent / "tools" / "install" / "OpenROAD" / "bin" / "sta"
    if installed.is_file():
        return str(installed)
    found = shutil.which("sta")
    if not found:
        raise ReportError("sta not found")
    return found


def main():
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    sta = find_sta(flow_home)
    WORK_HOME.mkdir(parents=True, exist_ok=True)

    run_flow(flow_home, WORK_HOME / "make.log")

    reports = WORK_HOME / "reports" / PLATFORM / DESIGN / VARIANT
    logs = WORK_HOME / "logs" / PLATFORM / DESIGN / VARIANT
    results = WORK_HOME / "results" / PLATFORM / DESIGN / VARIANT
    violations = count_violations(reports, logs)

    # timing logs beside signoff's own record when it runs the bench
    log_dir = Path(os.environ.get("SIGNOFF_DIR") or WORK_HOME)
    figures = {}
    for corner in ("slow", "fast"):
        setup, hold, drv = run_sta(sta, corner, flow_home, results, log_dir / f"sta_{corner}.log")
        figures[f"{corner}_setup_ns"] = setup
        figures[f"{corner}_hold_ns"] = hold
        violations += drv

    print(f"violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
