#!/usr/bin/env python3
"""Writes this case from a tune run's folder: its log's parameters and its waves on a 40 kHz grid."""
import sys
from pathlib import Path

import numpy as np

run, here = Path(sys.argv[1]), Path(__file__).resolve().parent
lines = (run / "run.log").read_text(errors="replace").split("\n")
kept = [line for line in lines if line.split(" = ")[0].strip() in ("fref", "toff", "trel", "vdd")]
(here / "run.log").write_text("* parameters of a tune run at tt, 2 kHz, written by make_case.py\n" + "\n".join(kept) + "\n")
data = np.loadtxt(run / "tune.dat", skiprows=1)
grid = np.arange(0, data[-1, 0], 1 / 40e3)
columns = [grid] + [np.interp(grid, data[:, 0], data[:, k]) for k in range(1, data.shape[1])]
np.savetxt(here / "tune.dat", np.column_stack(columns), fmt="%.7e", header="time dvs dvm vout isup", comments="")
