"""Runs the device-rating bench on the schematic of every block with one variant of the bias block.

    python3 design/rating_attempts.py VARIANT OUT_FOLDER [CORNER]

VARIANT is 'built' (cells/bias.spice as it is) or 'slow_enable' (the enable buffer's falling EN_N and
rising EN_VIN edges driven by 0.3u/10u devices, so that both take hundreds of nanoseconds). CORNER is
tt, slow or fast (default fast). The figures are printed as benches/post/ratings.py prints them.
"""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/"
CORNERS = {"tt": ("tt", 2.5, 27, "typ", "tt"), "slow": ("ss", 1.6, -40, "wcs", "ss"),
           "fast": ("ff", 3.3, 125, "bcs", "ff")}
CELLS = ["bias", "ref_buffer", "pass_device", "divider", "out_cap", "window_comp", "load_sink", "error_amp",
         "deriv_amp", "ldo_core"]

BUFFER = """XMEN1P EN_N EN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN1N EN_N EN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN2P EN_VIN EN_N VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
"""
SLOW_BUFFER = """XMEN1P EN_N EN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN1N EN_N EN VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMEN2P EN_VIN EN_N VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
"""


def header(corner):
    process, vdd, temp, passive, diode = CORNERS[corner]
    return "".join([
        f"* {corner}\n",
        f".lib {MODELS}cornerMOSlv.lib mos_{process}\n",
        f".lib {MODELS}cornerMOShv.lib mos_{process}\n",
        f".lib {MODELS}cornerRES.lib res_{passive}\n",
        f".lib {MODELS}cornerCAP.lib cap_{passive}\n",
        f".lib {MODELS}cornerHBT.lib hbt_{passive}\n",
        f".lib {MODELS}cornerDIO.lib dio_{diode}\n",
        f".include {MODELS}sg13g2_bondpad.lib\n",
        ".option seed=1 method=gear reltol=1e-4 itl1=10000 cshunt=1e-15\n",
        f".temp {temp}\n.param vdd={vdd}\n",
    ])


def main():
    if len(sys.argv) not in (3, 4) or sys.argv[1] not in ("built", "slow_enable"):
        sys.exit(__doc__)
    variant, out = sys.argv[1], pathlib.Path(sys.argv[2]).resolve()
    corner = sys.argv[3] if len(sys.argv) == 4 else "fast"
    if corner not in CORNERS:
        sys.exit(__doc__)
    out.mkdir(parents=True, exist_ok=True)
    cells = {name: (ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS}
    if variant == "slow_enable":
        if BUFFER not in cells["bias"]:
            sys.exit("rating_attempts.py: the enable buffer in cells/bias.spice is not the one this variant edits")
        cells["bias"] = cells["bias"].replace(BUFFER, SLOW_BUFFER)
    osdi = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/"
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(
        f"osdi {osdi}{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
    (out / "header.spice").write_text(header(corner))
    (out / "cells.spice").write_text("".join(text + "\n" for text in cells.values()))

    env = dict(os.environ, SIGNOFF_DIR=str(out), SPICE_USERINIT_DIR=str(out), SIGNOFF_NETLIST=str(out / "cells.spice"), SIGNOFF_CORNER=corner,
               ROOT=str(ROOT))
    command = ("python3 benches/ratings_probes.py --out $SIGNOFF_DIR benches/ratings.sp $SIGNOFF_NETLIST "
               "cells/reckon_rail.spice && (cd $SIGNOFF_DIR && ngspice -b $OLDPWD/benches/ratings.sp > ngspice.log 2>&1) "
               "&& python3 benches/post/ratings.py")
    sys.exit(subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env).returncode)


if __name__ == "__main__":
    main()
