"""Reruns one load_step run folder with edits to the extracted netlist that it simulates.

    python3 design/vary_extracted.py RUN_FOLDER OUT_FOLDER 'PATTERN=>REPLACEMENT' ...

Each edit is a multi-line regular expression applied to cells.spice (\\n in the replacement starts a
new line); an edit that matches nothing stops the run. Where an edit moves the falling-edge input
device's source from dn to a new node dnx, the probe for that device follows it. The copy's figures
are printed as load_step prints them.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    run, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            sys.exit(f"vary_extracted.py: {run / name} is missing")
    spiceinit = run.parent.parent.parent / "spice"
    if not (spiceinit / ".spiceinit").is_file():
        sys.exit(f"vary_extracted.py: no .spiceinit in {spiceinit}")

    netlist = (run / "cells.spice").read_text()
    for edit in sys.argv[3:]:
        pattern, _, replacement = edit.partition("=>")
        netlist, count = re.subn(pattern, replacement.replace("\\n", "\n"), netlist, flags=re.M)
        if count == 0:
            sys.exit(f"vary_extracted.py: no match for {pattern}")
    deck = (run / "run.sp").read_text()
    if " dnx " in netlist:
        deck = deck.replace("xda.vbn:dn", "xda.vbn:dnx")

    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    (out / "cells.spice").write_text(netlist)
    (out / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit.resolve()), SIGNOFF_DIR=str(out.resolve()),
               ROOT=str(ROOT))
    with open(out / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0 or not (out / "load_step.txt").is_file():
        sys.exit(f"vary_extracted.py: ngspice failed, see {out / 'run.log'}")
    post = subprocess.run([sys.executable, str(ROOT / "benches/post/load_step.py")], cwd=ROOT, env=env)
    sys.exit(post.returncode)


if __name__ == "__main__":
    main()
