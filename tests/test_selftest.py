import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "selftest.sp"
STANDIN = ROOT / "tests" / "cases" / "selftest_standin.sp"

pytestmark = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("iverilog")), reason="needs ngspice and iverilog")


def run(folder, root=ROOT, **params):
    """The bench deck around the stand-in in place of the files that the bench's command writes and the
    cells, with the case's parameters last, run in the folder with ROOT set as the command sets it."""
    lines = DECK.read_text().split("\n")
    body = [line for line in lines[1:] if not line.startswith(".include ") and line.strip() != ".end"]
    overrides = [f".param {name}={value}" for name, value in {"dead_sink": 0, "open_tail": 0, **params}.items()]
    deck = [lines[0], f".include {STANDIN}", *body, ".param vdd=2.5", *overrides, ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "ROOT": str(root)})
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return done.returncode, figures, log


def test_sequence_passes_at_known_time(tmp_path):
    code, figures, log = run(tmp_path)
    assert code == 0, log
    assert figures["done"] == 1 and figures["pass"] == 1
    # TEST at 47 us, two synchroniser cycles and 8 + 3 x 40 + 1 sequence cycles on rising edges at x.5 us
    assert 178.4 < figures["done_us"] < 178.7
    assert not re.search(r"(?m)^Error", log)
    # the transient that the bench's rating check reads, with its saved nodes by name
    header = (tmp_path / "ratings_selftest.txt").read_text().split("\n")[0].split()
    assert header[0] == "time" and {"en", "done_pin"} <= set(header)


def test_sink_held_low_reads_fail(tmp_path):
    code, figures, log = run(tmp_path, dead_sink=1)
    assert code == 0, log
    assert figures["done"] == 1 and figures["pass"] == 0


def test_flag_on_lowest_code_bit_reads_fail(tmp_path):
    code, figures, log = run(tmp_path, flag_from_lsb=1)
    assert code == 0, log
    assert figures["done"] == 1 and figures["pass"] == 0


def test_low_comparator_stuck_reads_fail(tmp_path):
    code, figures, log = run(tmp_path, ok_lo_armed=0)
    assert code == 0, log
    assert figures["done"] == 1 and figures["pass"] == 0


def test_missing_done_gives_no_pass(tmp_path):
    code, figures, log = run(tmp_path, enlv_at="1")
    assert code != 0
    assert "pass" not in figures and figures.get("done") == 0
    assert "DONE never rose" in log


def test_missing_rtl_stops_the_run(tmp_path):
    code, figures, log = run(tmp_path, root=tmp_path)
    assert code != 0
    assert "pass" not in figures and "done" not in figures
