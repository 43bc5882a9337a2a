#!/usr/bin/env python3
"""Level plan figures of the slave from the files that benches/levels.sp wrote."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# ngspice names a vector of another plot than the current one as PLOT.NAME
PLOT = re.compile(r"^(const|op|ac|dc|tran)\d*\.")
RANGE_NAMES = ("point", "band", "target", "fpeak", "dv_used", "gain_f", "ia", "ix", "iy")
TERMINALS = ("s_ip", "s_a_p", "s_a_n", "s_b_p", "s_b_n", "s_s_p", "s_s_n", "s_g_p", "s_g_n")
DRIVERS = {"a": "xota_a.xdrivep", "b": "xota_b.xdrivep", "g": "xota_g.xdrivep", "s": "xota_s.xdrivep"}
# probe drive of benches/levels.sp: 1 mV ac a side on the R1 probe, 5 mV dc a side on the vcg devices alone
DRIVE, LIFT = 0.001, 0.005
LIFT_LEVELS = tuple(0.025 * k for k in range(9))
PERIODS = 4


def printed(text):
    values = []
    for line in text.split("\n"):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line.strip()!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"{match.group(1)} is not finite")
        values.append((PLOT.sub("", match.group(1)), value))
    return values


def table(path):
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    names = lines[0]
    data = np.array([[float(x) for x in row] for row in lines[1:]])
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is garbled")
    return {name: data[:, i] for i, name in enumerate(names)}


def conductances(ia, ix, iy, dv):
    """Unit MRC at the slave's gates: G from its outputs, F*G from one terminal."""
    g = abs(ix - iy) / (2 * DRIVE)
    fg = abs(ia) / DRIVE
    if g <= 0 or dv <= 0:
        raise ValueError("the unit MRC probe gives no positive conductance")
    f = fg / g
    return {"g": g, "fg": fg, "f": f, "vov": (f - 1) * dv / 2}


def fine_range(values):
    if len(values) != 8 * len(RANGE_NAMES):
        raise ValueError(f"the fine-range report holds {len(values)} values, not {8 * len(RANGE_NAMES)}")
    points = []
    for k in range(8):
        group = values[k * len(RANGE_NAMES):(k + 1) * len(RANGE_NAMES)]
        if tuple(name for name, _ in group) != RANGE_NAMES:
            raise ValueError(f"fine-range point {k} is out of order")
        point = dict(group)
        point["dv"] = point.pop("dv_used")
        if abs(point["fpeak"] / point["target"] - 1) > 0.005:
            raise ValueError(f"the search missed {point['target']:.0f} Hz ({point['fpeak']:.1f} Hz)")
        point |= conductances(point["ia"], point["ix"], point["iy"], point["dv"])
        points.append(point)
    return points


def overdrive_ratio(lift, level):
    """Overdrive of the vcg devices at a terminal level above vcm, as a fraction of that at vcm."""
    g = []
    for k in range(len(LIFT_LEVELS)):
        up, down = lift.get(f"i(vlift{k}_p)"), lift.get(f"i(vlift{k}_n)")
        if up is None or down is None:
            raise ValueError(f"the lift probe at {LIFT_LEVELS[k] * 1e3:.0f} mV is missing")
        g.append((abs(up) + abs(down)) / (4 * LIFT))
    if g[0] <= 0:
        raise ValueError("the vcg devices conduct nothing at vcm")
    if level > LIFT_LEVELS[-1]:
        raise ValueError(f"a terminal peak of {level * 1e3:.0f} mV lies past the probe levels")
    return float(np.interp(level, LIFT_LEVELS, g) / g[0])


def swing(tran, ftone):
    t = tran["time"]
    start = t[-1] - PERIODS / ftone
    if start < 0.5 * t[-1]:
        raise ValueError("the transient is too short to have settled")
    window = t >= start
    vcm = float(np.mean(tran["v(vcm)"][window]))
    peaks = {name: float(np.max(tran[f"v({name})"][window]) - vcm) for name in TERMINALS}
    swings = {name: float(np.ptp(tran[f"v({name})"][window])) / 2 for name in TERMINALS}
    out = tran["v(s_s_p)"] - tran["v(s_s_n)"]
    amplitudes = measure.harmonics(t, out, start, PERIODS, ftone)
    currents = {}
    for stage, device in DRIVERS.items():
        current = tran[f"@m.xslave.{device}.msky130_fd_pr__nfet_01v8[id]"][window]
        currents[stage] = (float(np.mean(current)), float(np.max(np.abs(current - np.mean(current)))))
    return {"vcm": vcm, "peaks": peaks, "swings": swings, "amplitudes": amplitudes, "currents": currents}


def figures(folder):
    folder = Path(folder)
    op = dict(printed((folder / "levels_op.txt").read_text()))
    tone = dict(printed((folder / "levels_tone.txt").read_text()))
    points = fine_range(printed((folder / "levels_range.txt").read_text()))
    lift = dict(printed((folder / "levels_lift.txt").read_text()))
    tran = table(folder / "levels_tran.dat")
    ftone = points[0]["target"]
    measured = swing(tran, ftone)

    out = {"vcm_v": op["vcm_v"], "vcg_v": op["vcg_v"]}
    for point in points:
        edge = "lo" if point["point"] % 2 == 0 else "hi"
        tag = f"b{int(point['band'])}_{edge}"
        out[f"dv_{tag}_mv"] = 1e3 * point["dv"]
        out[f"f_{tag}"] = point["f"]
    worst = max(points, key=lambda p: p["f"])
    heaviest = max(points, key=lambda p: p["fg"])
    bottom = points[0]
    out["vov_lo_v"] = bottom["vov"]
    out["f_max"] = worst["f"]
    out["fine_range"] = max(p["dv"] for p in points[1::2]) / min(p["dv"] for p in points[0::2])
    out["vcf_top_v"] = op["vcg_v"] + max(p["dv"] for p in points)

    peak = max(measured["peaks"].values())
    out |= {f"peak_{name}_mv": 1e3 * value for name, value in measured["peaks"].items()}
    out["peak_max_mv"] = 1e3 * peak
    out |= {f"swing_{name}_mv": 1e3 * value for name, value in measured["swings"].items() if name.endswith("_p")}
    out["triode_margin_v"] = bottom["vov"] * overdrive_ratio(lift, peak)

    out["out_pk_mv"] = 1e3 * measured["amplitudes"][0]
    out["thd_dbc"] = measure.thd_dbc(measured["amplitudes"])
    out["hd3_dbc"] = 20 * math.log10(max(measured["amplitudes"][2], 1e-30) / measured["amplitudes"][0])

    for stage, (mean, peak_current) in measured["currents"].items():
        out[f"id_{stage}_ua"] = 1e6 * mean
        out[f"ipk_{stage}_ua"] = 1e6 * peak_current
    gm = {stage: op[f"@m.xslave.{device}.msky130_fd_pr__nfet_01v8[gm]"] for stage, device in DRIVERS.items()}
    out["fg_max_us"] = 1e6 * heaviest["fg"]
    out["gm2_a_us"] = 1e6 * gm["a"]
    out["gm2_over_fg"] = gm["a"] / heaviest["fg"]
    out["isup_ua"] = -1e6 * op["i(vsup)"]
    out["tone_dv_mv"] = 1e3 * tone["dv_tone"]
    return out


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, measure.MeasureError) as error:
        sys.exit(f"levels_post: {error}")
