#!/usr/bin/env python3
"""Compile and run the sequencer's Icarus testbench in $SIGNOFF_DIR and print its two counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("benches/logic/analog_side.sv", "benches/logic/selftest_seq_tb.sv", "rtl/selftest_seq.sv")
TOP = "selftest_seq_tb"
END_LINE = "end of logic bench"

# each count and the prefix of the lines that the bench prints, one per item counted
FIGURES = {"failures": "failure:", "unknown_outputs": "unknown:"}


class LogError(Exception):
    pass


def parse_log(text):
    lines = [line.strip() for line in text.splitlines()]
    if END_LINE not in lines:
        raise LogError(f"the bench did not reach '{END_LINE}'")
    end = lines.index(END_LINE)

    counts = {}
    for name, prefix in FIGURES.items():
        found = [index for index, line in enumerate(lines) if re.match(rf"{name}\b", line)]
        if not found:
            raise LogError(f"no '{name}' line")
        if len(found) > 1:
            raise LogError(f"{len(found)} '{name}' lines")
        line = lines[found[0]]
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise LogError(f"garbled line '{line}'")
        if found[0] > end:
            raise LogError(f"'{name}' printed after '{END_LINE}'")
        counts[name] = int(match[1])

        # the summary must agree with the items listed above it
        listed = sum(line.startswith(prefix) for line in lines)
        if listed != counts[name]:
            raise LogError(f"{name} = {counts[name]} but {listed} '{prefix}' lines")
    return counts


def run(directory):
    image = directory / "logic.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image)]
        + [str(ROOT / source) for source in SOURCES],
        capture_output=True,
        text=True,
    )
    (directory / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogError(f"iverilog failed (exit {compiled.returncode}), see {directory / 'compile.log'}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=directory, capture_output=True, text=True)
    (directory / "logic.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogError(f"vvp failed (exit {ran.returncode}), see {directory / 'logic.log'}")
    return parse_log(ran.stdout)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic: SIGNOFF_DIR is not set")
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    try:
        counts = run(directory)
    except (LogError, OSError) as error:
        sys.exit(f"logic: {error}")
    for name in FIGURES:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
