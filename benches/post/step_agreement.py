#!/usr/bin/env python3
"""Compare the load-step figures of a run as in CI with the run at halved steps: they must agree within 5 mV."""

import re
import sys
from pathlib import Path

FIGURES = ("undershoot_mv", "overshoot_mv")
TOLERANCE_MV = 5.0


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} was not written")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return figures


def agreement(coarse, fine):
    lines, agree = [], True
    for name in FIGURES:
        difference = fine[name] - coarse[name]
        within = abs(difference) <= TOLERANCE_MV
        agree &= within
        verdict = "agree within 5 mV" if within else "differ by more than 5 mV"
        lines.append(f"{name}: {coarse[name]:g} as run, {fine[name]:g} halved, {difference:+.2f} mV, {verdict}")
    return agree, lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: step_agreement.py FIGURES_AS_RUN FIGURES_HALVED")
    try:
        agree, lines = agreement(read_figures(sys.argv[1]), read_figures(sys.argv[2]))
    except ValueError as error:
        sys.exit(f"step_agreement: {error}")
    print("\n".join(lines))
    sys.exit(0 if agree else 1)


if __name__ == "__main__":
    main()
