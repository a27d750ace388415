#!/usr/bin/env python3
"""Devices past the kit's voltage ratings in the transients of the device-rating bench."""

import argparse
import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402

# transients that the device-rating deck writes, with the time that each must reach; another deck
# names its own with --case
CASES = {"startup": 60e-6, "enable_low": 30e-6, "no_load": 60e-6, "load_step": 42e-6}

# limits read in the SG13G2 Process Specification, Rev. 1.2, section 2 (Process Control
# Parameters), and in the kit's ngspice MOS model libraries. The specification gives VGS of 3.3 V
# as the maximum for HV-NMOS with L >= 0.6 um (2.4) and HV-PMOS with L >= 0.5 um (2.5), so no
# tolerance is added to 3.3 V, and VGS of 1.65 V at 125 C for the thin-oxide NMOS and PMOS (2.1,
# 2.2). It gives no figure for shorter hv gates. The hv model cards carry one safe-operating-area
# set over their whole length range (VGS_MAX = VGD_MAX = VGB_MAX = 3.0 V, off by default with
# SWSOA = 0), and its 3.0 V is used for those gates on the source, drain and bulk sides alike.
# The drain-source limits are the maximum drain-source voltage in the model libraries' headers,
# 3.3 V (hv) and 1.5 V (lv); the same set's VDS_MAX of 3.0 V is not applied, because an off hv
# device on VIN holds 3.3 V by design.
#
# no junction rule is applied. The specification gives no limit on VDB or VSB in 2.4 and 2.5,
# only the well junction breakdown (BVNPWhv, BVPNWhv, 12 V typical) as a process-control figure,
# and the hv cards' VDB_MAX = VSB_MAX = 1.6 V repeat the thin-oxide cards' junction figures,
# which every off hv NMOS with its drain on VIN (VDB 3.3 V) would exceed.
HV_GATE = 3.3
HV_SHORT_GATE = 3.0
HV_DRAIN = 3.3
LV_GATE = 1.65
LV_DRAIN = 1.5
HV_MIN_LENGTH_UM = {"sg13_hv_pmos": 0.5, "sg13_hv_nmos": 0.6}
TYPES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RULES = ("gate_oxide", "short_gate", "drain_source")
GROUND = ("0", "gnd")

# the transients are solved to reltol 1e-4, about 0.33 mV at 3.3 V, so a node that sits on VIN
# can read a fraction of a millivolt above it. Excess within this resolution is not counted.
RESOLUTION = 1e-3


@dataclass
class Stress:
    volts: float
    case: str
    time: float
    seconds_over: float


@dataclass
class Margin:
    margin: float
    device: str
    type: str
    l_um: float
    rule: str
    pair: str
    volts: float
    limit: float
    case: str
    time: float
    seconds_over: float


def rules(device):
    """(rule, terminal pair, limit) that apply to one device."""
    if device["type"].startswith("sg13_lv"):
        return [("gate_oxide", pair, LV_GATE) for pair in ("gs", "gd", "gb")] + [("drain_source", "ds", LV_DRAIN)]
    found = [("gate_oxide", pair, HV_GATE) for pair in ("gs", "gd", "gb")] + [("drain_source", "ds", HV_DRAIN)]
    if device["l_um"] < HV_MIN_LENGTH_UM[device["type"]] - 1e-9:
        found += [("short_gate", pair, HV_SHORT_GATE) for pair in ("gs", "gd", "gb")]
    return found


def read_devices(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path} lists no device")
    devices = []
    for row in rows:
        if set(row) != {"device", "type", "l_um", "d", "g", "s", "b"} or any(not value for value in row.values()):
            raise MeasureError(f"{path}: '{row}' is not a full row of device, type, l_um, d, g, s, b")
        if row["type"] not in TYPES:
            raise MeasureError(f"{path}: {row['device']} is a {row['type']}, which has no rating here")
        try:
            length = float(row["l_um"])
        except ValueError:
            raise MeasureError(f"{path}: the L of {row['device']} is not a number") from None
        if not 0.05 < length < 1000:
            raise MeasureError(f"{path}: the L of {row['device']} is {length} um")
        devices.append({**row, "l_um": length})
    return devices


def stresses(devices, case, time, nodes):
    """Each device's largest magnitude under each of its rules over one transient.

    nodes maps a node name to its waveform. Returns {(device, rule, pair): Stress}.
    """
    zero = np.zeros_like(time)
    step = np.diff(time, append=time[-1])
    found = {}
    for device in devices:
        voltage = {terminal: zero if device[terminal] in GROUND else nodes[device[terminal]] for terminal in "dgsb"}
        for rule, pair, limit in rules(device):
            magnitude = np.abs(voltage[pair[0]] - voltage[pair[1]])
            index = int(np.argmax(magnitude))
            over = float(np.sum(step[magnitude > limit + RESOLUTION]))
            found[device["device"], rule, pair] = Stress(float(magnitude[index]), case, float(time[index]), over)
    return found


def merge(total, more):
    """Keep the larger stress of each rule of each device, and add up the time over its limit."""
    for key, stress in more.items():
        if key not in total:
            total[key] = stress
            continue
        seconds = total[key].seconds_over + stress.seconds_over
        if stress.volts > total[key].volts:
            total[key] = stress
        total[key] = Stress(total[key].volts, total[key].case, total[key].time, seconds)
    return total


def judge(devices, worst):
    """Margins against every rule, smallest first, with the devices over any rule and the count of each rule."""
    margins = []
    over = {rule: set() for rule in RULES}
    for device in devices:
        for rule, pair, limit in rules(device):
            stress = worst[device["device"], rule, pair]
            margins.append(Margin(limit - stress.volts, device["device"], device["type"], device["l_um"], rule, pair,
                                  stress.volts, limit, stress.case, stress.time, stress.seconds_over))
            if stress.volts > limit + RESOLUTION:
                over[rule].add(device["device"])
    margins.sort(key=lambda item: (item.margin, item.device, item.pair))
    return {
        "devices_over_rating": len(set().union(*over.values())),
        "counts": {rule: len(names) for rule, names in over.items()},
        "margins": margins,
    }


def read_case(path, case, devices, stop):
    needed = sorted({device[terminal] for device in devices for terminal in "dgsb"} - set(GROUND))
    time, columns = read_wrdata(path, needed)
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    if time[-1] < stop * 0.999:
        raise MeasureError(f"{path} ends at {time[-1] * 1e6:.3g} us, before {stop * 1e6:.3g} us")
    return stresses(devices, case, time, dict(zip(needed, columns)))


def describe(item):
    return (f"{item.device} ({item.type}, L {item.l_um:g} um) |V{item.pair.upper()}| {item.volts:.4f} V against "
            f"{item.limit:g} V ({item.rule}), margin {item.margin * 1e3:+.1f} mV, {item.case} at {item.time * 1e6:.3f} us, "
            f"{item.seconds_over * 1e9:.1f} ns over in all runs")


def write_table(path, margins):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "type", "l_um", "rule", "pair", "volts", "limit", "margin_mv", "case", "time_us", "over_ns"])
        for item in margins:
            writer.writerow([item.device, item.type, item.l_um, item.rule, item.pair, f"{item.volts:.5f}", item.limit,
                             f"{item.margin * 1e3:.2f}", item.case, f"{item.time * 1e6:.4f}", f"{item.seconds_over * 1e9:.2f}"])


def parse_cases(words):
    """{case: stop time in seconds} from NAME=SECONDS words, or the device-rating deck's cases for none."""
    if not words:
        return dict(CASES)
    cases = {}
    for word in words:
        name, _, seconds = word.partition("=")
        try:
            stop = float(seconds)
        except ValueError:
            raise MeasureError(f"case '{word}' is not NAME=SECONDS") from None
        if not name.isidentifier() or not 0 < stop < 1 or name in cases:
            raise MeasureError(f"case '{word}' is not NAME=SECONDS with a new name and a time under 1 s")
        cases[name] = stop
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")), help="folder of the bench's run")
    parser.add_argument("--case", action="append", default=[], metavar="NAME=SECONDS",
                        help="a transient ratings_NAME.txt that must reach SECONDS; the device-rating deck's four when none is given")
    arguments = parser.parse_args()
    try:
        cases = parse_cases(arguments.case)
        devices = read_devices(arguments.dir / "ratings_devices.csv")
        worst = {}
        for case, stop in cases.items():
            merge(worst, read_case(arguments.dir / f"ratings_{case}.txt", case, devices, stop))
        result = judge(devices, worst)
    except MeasureError as error:
        sys.exit(f"ratings: {error}")

    write_table(arguments.dir / "ratings_margins.csv", result["margins"])
    listed = set()
    for item in result["margins"]:
        if item.volts > item.limit + RESOLUTION and item.device not in listed:
            listed.add(item.device)
            print("over rating: " + describe(item))
    print("worst device: " + describe(result["margins"][0]))
    print(f"devices_checked = {len(devices)}")
    for rule, count in result["counts"].items():
        print(f"over_{rule} = {count}")
    print(f"worst_margin_mv = {result['margins'][0].margin * 1e3:.2f}")
    print(f"devices_over_rating = {result['devices_over_rating']}")


if __name__ == "__main__":
    main()
