import math
from pathlib import Path

import numpy as np
import pytest

from post_run import run_post

HERE = Path(__file__).resolve().parent
POST = HERE.parent / "tools" / "biquad_post.py"
HEADER = " frequency v(s_s_p)-v(s_s_n) v(s_s_p)-v(s_s_n) i(vunit) i(vunit)"
UNIT = 1.8e-12


def band_pass(frequency, f0, q, gain=5.0):
    s = 1j * frequency / f0
    return gain * (s / q) / (s * s + s / q + 1)


def write_response(path, f0, q, gain=5.0, sign=1):
    frequency = np.logspace(math.log10(200), math.log10(20e3), 401)
    response = sign * band_pass(frequency, f0, q, gain)
    current = 2j * math.pi * frequency * UNIT
    data = np.column_stack((frequency, response.real, response.imag, current.real, current.imag))
    np.savetxt(path, data, fmt="%.10e", header=HEADER, comments="")


def write_probes(path, conductances, supply=-121e-6):
    """conductances: (G_R1, G_R2, G_RB) for each of the three operating points."""
    lines = []
    for g1, g2, gb in conductances:
        lines += ["v(drive_p) = 4.1000000000e-01", "v(drive_n) = 3.9000000000e-01"]
        for name, g in (("r1", g1), ("r2", g2), ("rb", gb)):
            lines += [f"i(v{name}_p) = {0.01 * g - 1e-9:.10e}", f"i(v{name}_n) = {-0.01 * g - 1e-9:.10e}"]
        lines.append(f"i(vsup) = {supply:.10e}")
    path.write_text("\n".join(lines) + "\n")


# centres on sweep points, where the largest sample is the peak itself
F0 = tuple(200 * 10 ** (k / 200) for k in (156, 204, 251))
VCB_F0 = 200 * 10 ** (203 / 200)
Q = (4.8, 4.9, 5.0)
VCB_Q = (5.4, 4.4)
G_R2, G_RB = 2.55e-6, 1.41e-6


def write_run(folder, q=Q, vcb_q=VCB_Q):
    for k, (f0, value) in enumerate(zip(F0, q)):
        write_response(folder / f"biquad_tuning{k}.dat", f0, value)
    for k, value in enumerate(vcb_q):
        write_response(folder / f"biquad_vcb{k}.dat", VCB_F0, value)
    write_probes(folder / "biquad_op.txt", [(2 * math.pi * 72 * UNIT * f0 * 1.01, G_R2, G_RB) for f0 in F0])


def run(folder):
    return run_post(POST, folder)


def test_known_run(tmp_path):
    write_run(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    ideal_q = 1 / (2 - G_R2 / G_RB)
    for label, f0, q in zip(("lo", "mid", "hi"), F0, Q):
        assert figures[f"f0_{label}_hz"] == pytest.approx(f0, rel=1e-4)
        assert figures[f"q_{label}"] == pytest.approx(q, rel=1e-3)
        assert figures[f"f0_ideal_{label}_hz"] == pytest.approx(1.01 * f0, rel=1e-5)
        assert figures[f"q_ideal_{label}"] == pytest.approx(ideal_q, rel=1e-6)
    assert figures["q_error_pct"] == pytest.approx(100 * (4.9 / ideal_q - 1), abs=0.1)
    assert figures["q_vcb_lo"] == pytest.approx(5.4, rel=1e-3)
    assert figures["q_vcb_hi"] == pytest.approx(4.4, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(121, rel=1e-6)


def test_q_error_has_the_sign_of_the_miss(tmp_path):
    ideal_q = 1 / (2 - G_R2 / G_RB)
    write_run(tmp_path, q=(4.8, 1.1 * ideal_q, 5.0))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["q_error_pct"] == pytest.approx(10, abs=0.2)


def test_inverted_output_has_no_zero_phase(tmp_path):
    write_run(tmp_path)
    write_response(tmp_path / "biquad_tuning1.dat", F0[1], 4.9, sign=-1)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("damage", ["missing", "header", "number", "short", "probe", "flat"])
def test_garbled_or_missing_input_fails(tmp_path, damage):
    write_run(tmp_path)
    response = tmp_path / "biquad_vcb1.dat"
    probes = tmp_path / "biquad_op.txt"
    if damage == "missing":
        response.unlink()
    if damage == "header":
        response.write_text(response.read_text().replace("frequency", "time", 1))
    if damage == "number":
        response.write_text(response.read_text().replace("e+03", "e+O3", 1))
    if damage == "short":
        probes.write_text("\n".join(probes.read_text().split("\n")[:-3]) + "\n")
    if damage == "probe":
        probes.write_text(probes.read_text().replace("i(vrb_n) =", "i(vrb_n) :", 1))
    if damage == "flat":
        frequency = np.logspace(math.log10(200), math.log10(20e3), 401)
        flat = np.column_stack((frequency, np.ones_like(frequency), np.zeros((401, 3))))
        np.savetxt(response, flat, fmt="%.10e", header=HEADER, comments="")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}
