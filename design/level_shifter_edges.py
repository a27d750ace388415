"""Edge test of the VOUT-to-VIN level shifter alone, as drawn before and after its keepers.

    python3 design/level_shifter_edges.py OUT_FOLDER

ARM rises at 1 us and falls at 3 us through 1 kOhm with 20 ns edges, into the arm buffer of
window_comp and load_flag, with VOUT an ideal 1.2 V and one supply switch on shift_n. Each variant runs
at fast (3.3 V), slow (1.6 V) and slow at 3.3 V, with the pmos at l 4u (window_comp, load_flag) and
l 2u with input nmos at l 0.45u (load_sink). It prints the lowest and highest level of each latch node
and the delay from each ARM edge to shift crossing VIN/2, or no_flip where it never crosses.
"""
import os
import pathlib
import re
import subprocess
import sys

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/"
OSDI = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/"
CORNERS = {"fast": ("ff", 125, "bcs", 3.3), "slow": ("ss", -40, "wcs", 1.6), "slow_3v3": ("ss", -40, "wcs", 3.3)}
SHIFTERS = {"window_comp": ("4u", "0.6u"), "load_sink": ("2u", "0.45u")}

# name: (keeper width or None, capacitor side or None, input nmos w/l)
VARIANTS = {
    "before": (None, None, None),
    "keepers": ("2u", None, None),
    "keepers_4u": ("4u", None, None),
    "keepers_8u": ("8u", None, None),
    "slow_inputs": (None, None, ("1u", "2u")),
    "keepers_slow_inputs": ("2u", None, ("1u", "2u")),
    "built": ("2u", "5.8u", None),
}


def deck(corner, pmos_l, nmos_l, keeper, capacitor, inputs):
    process, temp, passive, vin = CORNERS[corner]
    nmos_w, nmos_l = inputs if inputs else ("2u", nmos_l)
    lines = [
        "level shifter edges",
        f".lib {MODELS}cornerMOShv.lib mos_{process}",
        f".lib {MODELS}cornerCAP.lib cap_{passive}",
        ".option method=gear reltol=1e-4 cshunt=1e-15",
        f".temp {temp}",
        f"vin vin 0 {vin}",
        "vout vout 0 1.2",
        "varm arm_source 0 pwl(0 0 1u 0 1.02u 1.2 3u 1.2 3.02u 0)",
        "rarm arm_source arm 1k",
        "xarm1n arm_b arm 0 0 sg13_hv_nmos w=1u l=0.45u ng=1",
        "xarm1p arm_b arm vout vout sg13_hv_pmos w=2u l=0.4u ng=1",
        "xarm2n arm_on arm_b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1",
        "xarm2p arm_on arm_b vout vout sg13_hv_pmos w=2u l=0.4u ng=1",
        f"xn1 shift_n arm_on 0 0 sg13_hv_nmos w={nmos_w} l={nmos_l} ng=1",
        f"xn2 shift arm_b 0 0 sg13_hv_nmos w={nmos_w} l={nmos_l} ng=1",
        f"xp1 shift_n shift vin vin sg13_hv_pmos w=0.5u l={pmos_l} ng=1",
        f"xp2 shift shift_n vin vin sg13_hv_pmos w=0.5u l={pmos_l} ng=1",
        "xswitch supply shift_n vin vin sg13_hv_pmos w=2u l=1u ng=1",
        "rsupply supply 0 1meg",
    ]
    if keeper:
        lines += [f"xkeep1 shift_n shift 0 0 sg13_hv_nmos w={keeper} l=0.6u ng=1",
                  f"xkeep2 shift shift_n 0 0 sg13_hv_nmos w={keeper} l=0.6u ng=1"]
    if capacitor:
        lines += [f"xcshift shift 0 cap_cmim w={capacitor} l={capacitor}",
                  f"xcshiftn shift_n vin cap_cmim w={capacitor} l={capacitor}"]
    lines += [
        ".control", "set num_threads=1", "tran 0.1n 5u 0 1n",
        "meas tran shift_min min v(shift)", "meas tran shift_n_min min v(shift_n)",
        "meas tran shift_max max v(shift)", "meas tran shift_n_max max v(shift_n)",
        f"meas tran t_up when v(shift)={vin / 2} rise=1", f"meas tran t_down when v(shift)={vin / 2} fall=1",
        "let up_ns = (t_up - 1.01u) * 1e9", "let down_ns = (t_down - 3.01u) * 1e9", "print up_ns down_ns",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    out = pathlib.Path(sys.argv[1]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("".join(f"osdi {OSDI}{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc")))
    names = ("shift_min", "shift_n_min", "shift_max", "shift_n_max", "up_ns", "down_ns")
    print("variant shifter corner " + " ".join(names))
    failed = False
    for variant, (keeper, capacitor, inputs) in VARIANTS.items():
        for shifter, (pmos_l, nmos_l) in SHIFTERS.items():
            for corner in CORNERS:
                path = out / f"{variant}_{shifter}_{corner}.sp"
                path.write_text(deck(corner, pmos_l, nmos_l, keeper, capacitor, inputs))
                done = subprocess.run(["ngspice", "-b", path.name], cwd=out, capture_output=True, text=True,
                                      env=dict(os.environ, SPICE_USERINIT_DIR=str(out)))
                found = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
                # a latch that never flips has no edge to time, which is a result; a missing level is not
                values = [found.get(name, "missing" if name.endswith(("min", "max")) else "no_flip") for name in names]
                failed |= done.returncode != 0 or "missing" in values
                print(variant, shifter, corner, " ".join(values))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
