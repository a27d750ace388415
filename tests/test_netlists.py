import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def elements(path, rename=None):
    rename = rename or {}
    lines = []
    for line in path.read_text().split("\n"):
        line = line.strip()
        if not line or line.startswith("*") or line.startswith(".subckt") or line.startswith(".ends"):
            continue
        words = line.split()
        lines.append(" ".join([words[0]] + [rename.get(word, word) for word in words[1:]]))
    return sorted(lines)


def test_open_loop_copy_matches_the_top():
    top = elements(ROOT / "cells/reckon_rail.spice")
    opened = elements(ROOT / "benches/lib/rail_open.inc", {"VPASS": "VOUT", "CF": "VOUT", "VIN_REF": "VIN"})
    assert [re.sub(r"^C\d+ ", "C ", line) for line in opened] == [re.sub(r"^C\d+ ", "C ", line) for line in top]


def test_open_loop_copy_breaks_only_three_nets():
    opened = elements(ROOT / "benches/lib/rail_open.inc")
    assert sum("VPASS" in line.split() for line in opened) == 1
    assert sum("CF" in line.split() for line in opened) == 1
    assert sum("VIN_REF" in line.split() for line in opened) == 1


def test_divider_is_up_to_date(tmp_path):
    copy = tmp_path / "gen_divider.py"
    copy.write_text((ROOT / "cells/gen_divider.py").read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert (tmp_path / "divider.spice").read_text() == (ROOT / "cells/divider.spice").read_text()


def test_divider_taps():
    import numpy as np

    text = (ROOT / "cells/divider.spice").read_text()
    resistors = [line.split()[1:3] for line in text.split("\n") if line.startswith("XR")]
    inner = sorted({node for pair in resistors for node in pair} - {"VSS", "VOUT"})
    index = {node: position for position, node in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    current = np.zeros(len(inner))
    for a, b in resistors:
        for here, there in ((a, b), (b, a)):
            if here in index:
                conductance[index[here], index[here]] += 1
                if there in index:
                    conductance[index[here], index[there]] -= 1
                elif there == "VOUT":
                    current[index[here]] += 1
    voltage = dict(zip(inner, np.linalg.solve(conductance, current)))
    assert abs(voltage["FB"] - 0.5) < 1e-6
    assert abs(voltage["OV"] / (10 / 21) - 1) < 0.002
    assert abs(voltage["UV"] / (10 / 19) - 1) < 0.002


def subcircuit_lines(path, name):
    text = path.read_text()
    body = text[text.index(f".subckt {name} "):]
    body = body[:body.index(".ends")]
    return [line for line in elements_of(body) if not line.startswith(".subckt")]


def elements_of(text):
    return [line.strip() for line in text.split("\n") if line.strip() and not line.strip().startswith("*")]


def test_sink_loop_copy_matches_load_sink():
    copied = subcircuit_lines(ROOT / "benches/sink_loop.sp", "sink_open")
    sink = set(elements(ROOT / "cells/load_sink.spice"))
    different = [line for line in copied if line not in sink]
    assert [line.split()[0] for line in different] == ["XM26"]
    original = next(line for line in sink if line.startswith("XM26 "))
    assert different[0].replace("follower_gate", "drive") == original
