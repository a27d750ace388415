#!/usr/bin/env python3
"""gm/ID tables of the sg13_hv devices at the three sign-off corners.

Writes build/gmid/<corner>/<device>.csv (one row per L and VGS) and
build/gmid/summary.md (current density and VDSAT at chosen gm/ID).
"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": {"process": "tt", "temp": 27},
    "slow": {"process": "ss", "temp": -40},
    "fast": {"process": "ff", "temp": 125},
}
DEVICES = {
    "sg13_hv_nmos": {"sign": 1, "lengths": [0.45, 0.6, 1, 2, 4, 8]},
    "sg13_hv_pmos": {"sign": -1, "lengths": [0.4, 0.5, 1, 2, 4, 8]},
}
WIDTH_UM = 10
VDS = 0.6
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gds_id", "vth", "vdsat", "cgg_ff_per_um", "ft_hz"]
SUMMARY_GMID = [5, 10, 15, 20, 25]


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    if not folder.is_dir():
        sys.exit(f"no ngspice models under {folder}")
    return folder


def deck(device, corner, models):
    sign = DEVICES[device]["sign"]
    inner = f"@n.xm1.n{device}"
    vectors = " ".join(f"{inner}[{name}]" for name in ("ids", "gm", "gds", "vth", "vdss", "cgg"))
    lengths = " ".join(f"{length}u" for length in DEVICES[device]["lengths"])
    return f"""gm/id characterisation {device} {corner}
.lib {models}/models/cornerMOShv.lib mos_{CORNERS[corner]['process']}
.temp {CORNERS[corner]['temp']}
.param length=1u
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 {device} w={WIDTH_UM}u l={{length}} ng=1 as={WIDTH_UM * 0.34}p ad={WIDTH_UM * 0.34}p ps={2 * WIDTH_UM + 0.68}u pd={2 * WIDTH_UM + 0.68}u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let index = 0
foreach length {lengths}
  alterparam length = $length
  reset
  save {vectors}
  dc vg 0 {sign * 1.8} {sign * 0.01}
  wrdata table_{{$&index}}.txt {vectors}
  let index = index + 1
end
quit
.endc
.end
"""


def run(device, corner, models, out):
    folder = out / corner / device
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "char.sp").write_text(deck(device, corner, models))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi '{path}'\n" for path in sorted((models / "osdi").glob("*.osdi"))))
    done = subprocess.run(["ngspice", "-b", "char.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    (folder / "char.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower():
        sys.exit(f"ngspice failed for {device} at {corner}; see {folder / 'char.log'}")
    rows = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        path = folder / f"table_{index}.txt"
        if not path.exists():
            sys.exit(f"{path} was not written")
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != 7 or len(data) < 100:
            sys.exit(f"{path} holds {data.shape} values, not a full sweep")
        sign = DEVICES[device]["sign"]
        vgs, ids, gm, gds, vth, vdss, cgg = data.T
        current = np.abs(ids)
        valid = current > 1e-14
        for values in zip(vgs[valid] * sign, current[valid], gm[valid], gds[valid], vth[valid], vdss[valid], cgg[valid]):
            v, i, g, o, t, s, c = values
            rows.append([length, round(v, 4), i / WIDTH_UM, g / i, o / i, abs(t), abs(s), c * 1e15 / WIDTH_UM,
                         g / (2 * np.pi * c) if c > 0 else float("nan")])
    with open(out / corner / f"{device}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return rows


def summary(tables):
    lines = ["# gm/ID summary", "", f"W = {WIDTH_UM} um, |VDS| = {VDS} V. Current density in A/um at the given gm/ID.", ""]
    for device in DEVICES:
        lines += [f"## {device}", "", "| corner | L (um) | " + " | ".join(f"gm/ID {g}: A/um, vdsat" for g in SUMMARY_GMID) + " |",
                  "|---|---|" + "---|" * len(SUMMARY_GMID)]
        for corner in CORNERS:
            rows = np.array(tables[(device, corner)])
            for length in DEVICES[device]["lengths"]:
                part = rows[rows[:, 0] == length]
                part = part[np.argsort(part[:, 1])]
                part = part[np.argmax(part[:, 3]):]
                cells = []
                for target in SUMMARY_GMID:
                    gmid = part[:, 3]
                    if target > gmid.max() or target < gmid.min():
                        cells.append("-")
                        continue
                    density = np.interp(-target, -gmid, part[:, 2])
                    vdsat = np.interp(-target, -gmid, part[:, 6])
                    cells.append(f"{density:.3g}, {vdsat * 1000:.0f} mV")
                lines.append(f"| {corner} | {length} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    models = kit_models()
    tables = {(device, corner): run(device, corner, models, out) for device in DEVICES for corner in CORNERS}
    (out / "summary.md").write_text(summary(tables))
    print(f"gm/ID tables written to {out}")


if __name__ == "__main__":
    main()
