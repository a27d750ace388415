"""Reruns one load_step run folder with chosen wire capacitors removed from its extracted core.

    python3 design/strip_couplings.py RUN_FOLDER OUT_FOLDER dn:xda_p3 up:xda_n3 ...

Each argument names a net pair of the extracted ldo_core (in either order); 'deriv' stands for every
pair of deriv_amp's nets (dn, up and xda_*). The copy's figures are printed as load_step prints them.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WIRE = re.compile(r"^(Cw\d+)\s+(\S+)\s+(\S+)\s+\S+\s*$")


def deriv_net(net):
    return net in ("dn", "up") or net.startswith("xda_")


def strip(netlist, pairs):
    kept, removed = [], []
    for line in netlist.splitlines():
        match = WIRE.match(line)
        if match:
            a, b = match.group(2), match.group(3)
            if frozenset((a, b)) in pairs or ("deriv" in pairs and deriv_net(a) and deriv_net(b)):
                removed.append(line)
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", removed


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    run, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    pairs = {"deriv"} if "deriv" in sys.argv[3:] else set()
    pairs |= {frozenset(p.split(":")) for p in sys.argv[3:] if p != "deriv"}
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            sys.exit(f"strip_couplings.py: {run / name} is missing")
    spiceinit = run.parent.parent.parent / "spice"
    if not (spiceinit / ".spiceinit").is_file():
        sys.exit(f"strip_couplings.py: no .spiceinit in {spiceinit}")

    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    shutil.copy(run / "run.sp", out)
    netlist, removed = strip((run / "cells.spice").read_text(), pairs)
    if not removed:
        sys.exit("strip_couplings.py: no wire capacitor matched")
    (out / "cells.spice").write_text(netlist)
    print("\n".join(f"removed {line}" for line in removed))

    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit.resolve()))
    with open(out / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT,
                       check=True)
    env["SIGNOFF_DIR"] = str(out.resolve())
    subprocess.run([sys.executable, "benches/post/load_step.py"], cwd=ROOT, env=env, check=True)


if __name__ == "__main__":
    main()
