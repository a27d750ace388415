"""window_comp alone at its disarm edge, as it stood before its reset pull-ups and with the attempts.

    python3 design/window_disarm.py OUT_FOLDER

UV and OV sit inside the window (taps of 1.2 V at 10/19 and 10/21 through 10 kOhm), ARM rises at 5 us
and falls at 50 us through 1 kOhm with 20 ns edges, and a 100 nA leg stands for the bias block. A second
deck holds the block in power-down (VOUT 0 V, EN_N at VIN, IB open). Each variant runs at fast (3.3 V)
and slow (1.6 V) and prints the lowest alarm_lo, alarm_hi and first_lo, the time from ARM to OK_LO and
OK_HI rising, and the power-down current from VIN.

Variants: 'before' is cells/window_comp.spice of commit 24322cf, 'clamp_40u' that netlist with both
disarm clamps at l 40 um, 'pullup_only' that netlist with the reset pull-ups but the clamps still on
arm_b, and 'built' the netlist as it is.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/"
OSDI = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/"
CORNERS = {"fast": ("ff", 125, "bcs", 3.3), "slow": ("ss", -40, "wcs", 1.6)}
BEFORE = "24322cf"
PULLUPS = """XMRESETL alarm_lo shift VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRESETH alarm_hi shift VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
"""


def variants():
    before = subprocess.run(["git", "show", f"{BEFORE}:cells/window_comp.spice"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout
    clamp = re.compile(r"^(XMCLAMP[LH] \S+ arm_b VSS VSS sg13_hv_nmos w=0.5u) l=0.45u", re.M)
    if len(clamp.findall(before)) != 2 or "\n.ends" not in before:
        sys.exit(f"window_disarm.py: the clamps of window_comp at {BEFORE} are not the ones these variants edit")
    return {
        "before": before,
        "clamp_40u": clamp.sub(r"\1 l=40u", before),
        "pullup_only": before.replace("\n.ends", "\n" + PULLUPS + ".ends"),
        "built": (ROOT / "cells/window_comp.spice").read_text(),
    }


def header(corner):
    process, temp, passive, vin = CORNERS[corner]
    return (f".lib {MODELS}cornerMOShv.lib mos_{process}\n.lib {MODELS}cornerRES.lib res_{passive}\n"
            f".lib {MODELS}cornerCAP.lib cap_{passive}\n.option method=gear reltol=1e-4 cshunt=1e-15\n.temp {temp}\n")


def edge_deck(corner):
    vin = CORNERS[corner][3]
    return f"""window_comp disarm edge
{header(corner)}.include window_comp.spice
vvin vin 0 {vin}
vvout vout 0 1.2
vref reference_source 0 0.6
rref reference_source vref_buf 10k
buv uv_source 0 v = 10/19 * 1.2
bov ov_source 0 v = 10/21 * 1.2
ruv uv_source uv 10k
rov ov_source ov 10k
varm arm_source 0 pwl(0 0 5u 0 5.02u 1.2 50u 1.2 50.02u 0)
rarm arm_source arm 1k
ibias 0 bias_diode 100n
xmb1 bias_diode bias_diode 0 0 sg13_hv_nmos w=2u l=4u ng=1
xmb2 leg bias_diode 0 0 sg13_hv_nmos w=2u l=4u ng=1
vleg ib leg 0
ven_n en_n 0 0
xdut vin 0 vout vref_buf uv ov arm ib en_n ok_lo ok_hi window_comp
cl1 ok_lo 0 5f
cl2 ok_hi 0 5f
.control
set num_threads=1
tran 10n 60u 0 20n
meas tran alarm_lo_min min v(xdut.alarm_lo)
meas tran alarm_hi_min min v(xdut.alarm_hi)
meas tran first_lo_min min v(xdut.first_lo)
meas tran lo_up when v(ok_lo)=0.6 rise=1
meas tran hi_up when v(ok_hi)=0.6 rise=1
let ok_lo_us = (lo_up - 5.01u) * 1e6
let ok_hi_us = (hi_up - 5.01u) * 1e6
print ok_lo_us ok_hi_us
.endc
.end
"""


def power_down_deck(corner):
    vin = CORNERS[corner][3]
    return f"""window_comp power-down
{header(corner)}.include window_comp.spice
vvin vin 0 {vin}
vvout vout 0 0
vref vref_buf 0 0
vuv uv 0 0
vov ov 0 0
varm arm 0 0
rib ib 0 1g
ven_n en_n 0 {vin}
xdut vin 0 vout vref_buf uv ov arm ib en_n ok_lo ok_hi window_comp
.control
set num_threads=1
tran 10n 20u 0 100n uic
meas tran input_current avg i(vvin) from=15u to=20u
let power_down_na = -input_current * 1e9
print power_down_na
.endc
.end
"""


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    out = pathlib.Path(sys.argv[1]).resolve()
    names = ("alarm_lo_min", "alarm_hi_min", "first_lo_min", "ok_lo_us", "ok_hi_us", "power_down_na")
    print("variant corner " + " ".join(names))
    failed = False
    for variant, cell in variants().items():
        for corner in CORNERS:
            folder = out / f"{variant}_{corner}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text("".join(f"osdi {OSDI}{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc")))
            (folder / "window_comp.spice").write_text(cell)
            found = {}
            for name, text in (("edge.sp", edge_deck(corner)), ("power_down.sp", power_down_deck(corner))):
                (folder / name).write_text(text)
                done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                      env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
                failed |= done.returncode != 0
                found.update(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
            values = [found.get(name, "missing") for name in names]
            failed |= "missing" in values
            print(variant, corner, " ".join(values))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
