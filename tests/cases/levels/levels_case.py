"""Writes the files of one levels run with known answers: the slave of benches/levels.sp, idealized."""
import math
from pathlib import Path

import numpy as np

K = 10e-6
VOV = 0.12
# overdrive lost per volt of terminal level, body effect included
SLOPE = 0.5
VCM = 0.4
FTONE = 1000.0
EDGES = (1000, 1316, 1316, 1749, 1749, 2280, 2280, 3000)
DVS = (0.16, 0.21, 0.16, 0.21, 0.16, 0.21, 0.16, 0.21)
PEAKS = {"s_ip": 0.02, "s_a_p": 0.141, "s_a_n": 0.141, "s_b_p": 0.1, "s_b_n": 0.1,
         "s_s_p": 0.1, "s_s_n": 0.1, "s_g_p": 0.12, "s_g_n": 0.12}
GM = {"a": 100e-6, "b": 100e-6, "g": 100e-6, "s": 25e-6}
CURRENTS = {"a": (8e-6, 3e-6), "b": (8e-6, 2e-6), "g": (8e-6, 1e-6), "s": (2e-6, 0.5e-6)}
DEVICES = {"a": "xota_a.xdrivep", "b": "xota_b.xdrivep", "g": "xota_g.xdrivep", "s": "xota_s.xdrivep"}


def write(folder, dvs=DVS, peaks=PEAKS, fpeaks=EDGES, hd3=0.001):
    folder = Path(folder)
    op = [f"vcm_v = {VCM:.10e}", "vcg_v = 1.0450000000e+00"]
    op += [f"@m.xslave.{DEVICES[s]}.msky130_fd_pr__nfet_01v8[gm] = {GM[s]:.10e}" for s in "agbs"]
    op.append("i(vsup) = -1.9300000000e-04")
    (folder / "levels_op.txt").write_text("\n".join(op) + "\n")
    (folder / "levels_tone.txt").write_text(f"dv_tone = {dvs[0]:.10e}\ngain_tone = 5.0\namplitude = 0.02\n")

    lines = []
    for point, (target, fpeak, dv) in enumerate(zip(EDGES, fpeaks, dvs)):
        low, high = K * VOV, K * (VOV + dv)
        values = {"point": point, "band": point // 2, "target": target, "fpeak": fpeak, "dv_used": dv, "gain_f": 4.9,
                  "ia": -(low + high) * 0.001, "ix": (high - low) * 0.001, "iy": -(high - low) * 0.001}
        lines += [f"const.{name} = {value:.10e}" for name, value in values.items()]
    (folder / "levels_range.txt").write_text("\n".join(lines) + "\n")

    lift = []
    for k in range(9):
        gl = K * (VOV - SLOPE * 0.025 * k)
        lift += [f"i(vlift{k}_p) = {-2 * gl * 0.005:.10e}", f"i(vlift{k}_n) = {2 * gl * 0.005:.10e}"]
    (folder / "levels_lift.txt").write_text("\n".join(lift) + "\n")

    t = np.arange(0, 8 * 64 + 1) / (64 * FTONE)
    phase = 2 * math.pi * FTONE * t
    columns = {"time": t}
    for name, peak in peaks.items():
        sign = -1 if name.endswith("_n") or name == "s_in" else 1
        wave = peak * np.sin(phase)
        if name.startswith("s_s"):
            wave = peak * np.sin(phase) + hd3 * np.sin(3 * phase)
        columns[f"v({name})"] = VCM + sign * wave
    columns["v(s_in)"] = VCM - peaks["s_ip"] * np.sin(phase)
    for name in ("s_xa_p", "s_xb_p", "s_xg_p"):
        columns[f"v({name})"] = VCM + 0.001 * np.sin(phase)
    columns["v(vcm)"] = VCM + 0 * t
    columns["v(vcg)"] = 1.045 + 0 * t
    columns["v(vcfs)"] = 1.205 + 0 * t
    for stage, (mean, swing) in CURRENTS.items():
        columns[f"@m.xslave.{DEVICES[stage]}.msky130_fd_pr__nfet_01v8[id]"] = mean + swing * np.sin(phase)
    columns["@m.xslave.xota_a.xdriven.msky130_fd_pr__nfet_01v8[id]"] = 8e-6 - 3e-6 * np.sin(phase)
    names = list(columns)
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{columns[name][k]:.10e}" for name in names) for k in range(t.size)]
    (folder / "levels_tran.dat").write_text("\n".join(rows) + "\n")
