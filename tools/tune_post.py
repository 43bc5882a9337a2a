#!/usr/bin/env python3
"""Figures of the tune bench from the waveforms that its deck wrote (tune.dat) and its log (run.log)."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLED_SPAN = 5e-3
COLUMNS = ("time", "dvs", "dvm", "vout", "isup")


def read_parameters(log):
    found = {}
    for name in ("fref", "toff", "trel", "vdd"):
        match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if not match:
            raise measure.MeasureError(f"run.log gives no {name}")
        found[name] = float(match[-1])
    return found


def read_waves(path):
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != list(COLUMNS):
        raise measure.MeasureError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise measure.MeasureError(f"{path} holds too few rows or the wrong columns")
    return dict(zip(COLUMNS, data.T))


def figures(parameters, waves):
    fref, toff, trel, vdd = (parameters[name] for name in ("fref", "toff", "trel", "vdd"))
    t = waves["time"]
    settled_at, final = measure.settling(t, waves["dvs"], trel, toff, 4 / fref)
    f0, q = measure.ringdown(t, waves["vout"], toff + 1 / fref, toff + 7 / fref, fref)
    error = (f0 - fref) / fref * 100
    tone = measure.harmonics(t, waves["vout"], toff - 10 / fref, 10, fref)
    steady = (toff - 10 / fref, toff)
    result = {
        "settled": int(settled_at is not None and toff - settled_at >= SETTLED_SPAN and abs(error) <= 3),
        "lock_ms": (settled_at - trel) * 1e3 if settled_at is not None else math.nan,
        "f0_error_pct": error,
        "f0_hz": f0,
        "q": q,
        "thd_dbc": measure.thd_dbc(tone),
        "out_mv": tone[0] * 1e3,
        "power_uw": measure.average(t, waves["isup"], *steady) * vdd * 1e6,
        "overshoot_pct": measure.overshoot(t, waves["dvs"], trel, toff, final) * 100,
        "ripple_pct": measure.ripple(t, waves["dvs"], *steady, final) * 100,
        "dvs_final_mv": final * 1e3,
        "dvm_final_mv": measure.average(t, waves["dvm"], *steady) * 1e3,
    }
    if settled_at is not None:
        result["dvs_lock_mv"] = float(np.interp(settled_at, t, waves["dvs"])) * 1e3
    return result


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    parameters = read_parameters((folder / "run.log").read_text(errors="replace"))
    for name, value in figures(parameters, read_waves(folder / "tune.dat")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"tune_post: {error}")
