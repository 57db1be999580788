#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid_tables.py   gm/ID tables from the ngspice sweep
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "gmid"
DECK = ROOT / "gmid" / "gmid_sweep.spice"
LENGTHS = ["0.13", "0.3", "0.5", "1", "2"]
WIDTH_UM = 5.0


def run_sweep():
    RUN.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, RUN / ".spiceinit")
    shutil.copy(DECK, RUN / DECK.name)
    env = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", DECK.name], cwd=RUN, env=env, check=True,
                   stdout=subprocess.DEVNULL)


def table(kind, index):
    data = np.loadtxt(RUN / f"sweep_{kind[0]}{index + 1}.txt")
    vgs, ids, gm, gds, cgg = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    keep = ids > 1e-10
    vgs, ids, gm, gds, cgg = vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep]
    return np.column_stack([vgs, ids / WIDTH_UM, gm / ids, gm / gds,
                            gm / (2 * np.pi * cgg)])


def main():
    if "--no-run" not in sys.argv:
        run_sweep()
    header = "vgs,id_w_a_per_um,gm_id,gm_gds,ft_hz"
    for kind in ("nmos", "pmos"):
        for index, length in enumerate(LENGTHS):
            np.savetxt(RUN / f"{kind}_L{length}.csv", table(kind, index),
                       delimiter=",", header=header, comments="", fmt="%.5g")


if __name__ == "__main__":
    main()
