#!/usr/bin/env python3
"""Reruns a run folder that signoff sim left (run.sp and cells.spice) with .param overrides, several at once.

usage: sweep.py RUN_FOLDER NAME:KEY=VALUE,KEY=VALUE ...   (results under build/dev/runs/NAME)
"""
import os, re, subprocess, sys, shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

def run(template, name, overrides, extra=""):
    src = Path(template)
    dst = Path(__file__).resolve().parents[1] / "build/dev/runs" / name
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    shutil.copy(src / "cells.spice", dst / "cells.spice")
    text = (src / "run.sp").read_text()
    for key, value in overrides.items():
        text, n = re.subn(rf"(\.param[^\n]*?\b{key}=)(\S+)", rf"\g<1>{value}", text)
        if n == 0:
            raise SystemExit(f"no param {key}")
    if extra:
        text = text.replace(".control", extra + "\n.control", 1)
    (dst / "run.sp").write_text(text)
    (dst / ".spiceinit").write_text("".join(f"osdi {o}\n" for o in sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))))
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=dst, capture_output=True, text=True)
    (dst / "run.log").write_text(out.stdout + out.stderr)
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", out.stdout, re.M))
    keys = ["undershoot_mv", "overshoot_mv", "swing_dn_mv", "swing_up_mv", "isink0", "isrc0", "iin", "vpre"]
    return name + " " + " ".join(f"{k}={found.get(k,'?')}" for k in keys)

if __name__ == "__main__":
    template = sys.argv[1]
    jobs = []
    for arg in sys.argv[2:]:
        name, _, rest = arg.partition(":")
        overrides = dict(kv.split("=", 1) for kv in rest.split(",") if kv)
        jobs.append((name, overrides))
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "3"))) as pool:
        for line in pool.map(lambda job: run(template, *job), jobs):
            print(line, flush=True)
