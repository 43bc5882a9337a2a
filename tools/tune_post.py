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
RELEASE_COLUMNS = ("lom", "los")


def read_parameters(log):
    found = {}
    for name in ("fref", "toff", "trel", "vdd", "tramp", "tcut", "tback"):
        match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if match:
            found[name] = float(match[-1])
        elif name not in ("tramp", "tcut", "tback"):
            raise measure.MeasureError(f"run.log gives no {name}")
    if ("tcut" in found) != ("tback" in found):
        raise measure.MeasureError("run.log gives only one of tcut and tback")
    if "tcut" in found and not found["trel"] < found["tcut"] < found["tback"] < found["toff"]:
        raise measure.MeasureError("run.log's times must run trel < tcut < tback < toff")
    return found


def read_waves(path):
    """Columns by name; the release columns (vcf and vcfs less VCF_LO) come both or not at all."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split() if lines else []
    if names not in (list(COLUMNS), list(COLUMNS + RELEASE_COLUMNS)):
        raise measure.MeasureError(f"{path} does not start with the columns {' '.join(COLUMNS)}, "
                                   f"optionally followed by {' '.join(RELEASE_COLUMNS)}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise measure.MeasureError(f"{path} holds too few rows or the wrong columns")
    return dict(zip(names, data.T))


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


def lock(t, dv, start, stop, fref):
    """Time from which dv holds within 1 % of its final value up to stop, None unless that lasts the settled span."""
    settled_at, final = measure.settling(t, dv, start, stop, 4 / fref)
    if settled_at is not None and stop - settled_at < SETTLED_SPAN:
        settled_at = None
    return settled_at, final


def excursion(t, dv, start, stop, fref):
    """Largest departure of dv from its mean over the 4 periods before start, signed, and that mean."""
    _, before = measure.resample(t, dv, start - 4 / fref, start, 400)
    level = float(np.mean(before))
    _, during = measure.resample(t, dv, start, stop, 2000)
    departure = during - level
    return float(departure[np.argmax(np.abs(departure))]), level


def dropout_figures(parameters, waves, relock_at):
    fref, tcut, tback = (parameters[name] for name in ("fref", "tcut", "tback"))
    t = waves["time"]
    slave, slave_level = excursion(t, waves["dvs"], tcut, tback, fref)
    master, _ = excursion(t, waves["dvm"], tcut, tback, fref)
    result = {
        "relocked": int(relock_at is not None),
        "drop_dvs_mv": slave * 1e3,
        "drop_dvs_pct": slave / slave_level * 100,
        "drop_dvm_mv": master * 1e3,
    }
    if relock_at is not None:
        result["relock_ms"] = (relock_at - tback) * 1e3
    return result


def release_figures(parameters, waves):
    """vcf and vcfs against VCF_LO as rst falls, and the least dV of either from the supply's end of ramp."""
    t, trel = waves["time"], parameters["trel"]
    start = parameters.get("tramp", 0.0)
    least = min(measure.resample(t, waves[name], start, trel, 2000)[1].min() for name in ("dvs", "dvm"))
    return {
        "release_mv": float(np.interp(trel, t, waves["lom"])) * 1e3,
        "release_slave_mv": float(np.interp(trel, t, waves["los"])) * 1e3,
        "reset_dv_least_mv": float(least) * 1e3,
    }


def figures(parameters, waves):
    fref, toff, trel, vdd = (parameters[name] for name in ("fref", "toff", "trel", "vdd"))
    t = waves["time"]

    # with a dropout the lock time is the first lock, before the cut, and settled asks for the relock
    dropout = "tcut" in parameters
    lock_stop = parameters["tcut"] if dropout else toff
    locked_at, lock_final = lock(t, waves["dvs"], trel, lock_stop, fref)
    settled_at, final = lock(t, waves["dvs"], parameters["tback"], toff, fref) if dropout else (locked_at, lock_final)

    f0_large, q_large = measure.ringdown(t, waves["vout"], toff + 1 / fref, toff + 4 / fref, fref)
    tone = measure.harmonics(t, waves["vout"], toff - 10 / fref, 10, fref)
    steady = (toff - 10 / fref, toff)
    result = {"f0_large_hz": f0_large, "q_large": q_large}

    # a slave that never rings down below the small-signal level (latched or oscillating) has no
    # small-signal f0, so those rows go unmeasured; a loop resting anywhere but the reference, on a
    # clamp say, holds dv still without a lock, so lock time and settled also ask for f0 within 3 %
    reached = False
    try:
        f0, q = measure.ringdown(t, waves["vout"], *small_signal_window(t, waves["vout"], toff, fref), fref)
    except measure.MeasureError as failure:
        print(f"tune_post: {failure}", file=sys.stderr)
        result |= {"ring_down": 0, "settled": 0}
    else:
        error = (f0 - fref) / fref * 100
        reached = abs(error) <= 3
        result |= {
            "ring_down": 1,
            "settled": int(settled_at is not None and reached),
            "f0_error_pct": error,
            "f0_hz": f0,
            "q": q,
            "f0_shift_pct": (f0_large - f0) / f0 * 100,
        }
    result |= {
        "thd_dbc": measure.thd_dbc(tone),
        "out_mv": tone[0] * 1e3,
        "power_uw": measure.average(t, waves["isup"], *steady) * vdd * 1e6,
        "overshoot_pct": measure.overshoot(t, waves["dvs"], trel, lock_stop, lock_final) * 100,
        "ripple_pct": measure.ripple(t, waves["dvs"], *steady, final) * 100,
        "dvs_final_mv": final * 1e3,
        "dvm_final_mv": measure.average(t, waves["dvm"], *steady) * 1e3,
    }
    if locked_at is not None and reached:
        result["lock_ms"] = (locked_at - trel) * 1e3
        result["dvs_lock_mv"] = float(np.interp(locked_at, t, waves["dvs"])) * 1e3
    if dropout:
        result |= dropout_figures(parameters, waves, settled_at)
    if "lom" in waves:
        result |= release_figures(parameters, waves)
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
