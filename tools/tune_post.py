#!/usr/bin/env python3
"""Figures of the tune bench from the waveforms that its deck wrote (tune.dat) and its log (run.log)."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLED_SPAN = 5e-3
SMALL_SIGNAL_V = 0.02
RING_PERIODS = 4
RING_PERIODS_LEAST = 3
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


def small_signal_window(t, vout, toff, fref, level=SMALL_SIGNAL_V):
    """Start and stop of the ring-down once its peak falls below level, where the MRCs are linear."""
    end = float(t[-1]) * (1 + 1e-9)
    start = toff + 1 / fref
    while start + RING_PERIODS_LEAST / fref <= end:
        keep = (t >= start) & (t <= start + 1 / fref)
        if keep.any() and np.max(np.abs(vout[keep])) < level:
            return start, min(start + RING_PERIODS / fref, end)
        start += 1 / fref
    raise measure.MeasureError(f"the ring-down does not fall below {level * 1e3:g} mV with "
                               f"{RING_PERIODS_LEAST} periods left in the run")


def figures(parameters, waves):
    fref, toff, trel, vdd = (parameters[name] for name in ("fref", "toff", "trel", "vdd"))
    t = waves["time"]
    settled_at, final = measure.settling(t, waves["dvs"], trel, toff, 4 / fref)
    settled_span = settled_at is not None and toff - settled_at >= SETTLED_SPAN
    f0, q = measure.ringdown(t, waves["vout"], *small_signal_window(t, waves["vout"], toff, fref), fref)
    f0_large, q_large = measure.ringdown(t, waves["vout"], toff + 1 / fref, toff + 4 / fref, fref)
    error = (f0 - fref) / fref * 100
    tone = measure.harmonics(t, waves["vout"], toff - 10 / fref, 10, fref)
    steady = (toff - 10 / fref, toff)
    result = {
        "settled": int(settled_span and abs(error) <= 3),
        "f0_error_pct": error,
        "f0_hz": f0,
        "q": q,
        "f0_large_hz": f0_large,
        "q_large": q_large,
        "f0_shift_pct": (f0_large - f0) / f0 * 100,
        "thd_dbc": measure.thd_dbc(tone),
        "out_mv": tone[0] * 1e3,
        "power_uw": measure.average(t, waves["isup"], *steady) * vdd * 1e6,
        "overshoot_pct": measure.overshoot(t, waves["dvs"], trel, toff, final) * 100,
        "ripple_pct": measure.ripple(t, waves["dvs"], *steady, final) * 100,
        "dvs_final_mv": final * 1e3,
        "dvm_final_mv": measure.average(t, waves["dvm"], *steady) * 1e3,
    }
    # a lock time only for a loop that stayed in the band for the settled span
    if settled_span:
        result["lock_ms"] = (settled_at - trel) * 1e3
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
