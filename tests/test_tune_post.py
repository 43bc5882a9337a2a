import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parent.parent / "tools" / "tune_post.py"
CASES = Path(__file__).resolve().parent / "cases"


def write_run(folder, fref=2000.0, q=5.0, f0=2040.0, header="time dvs dvm vout isup", log_extra=""):
    toff, trel = 30e-3, 0.2e-3
    times = np.arange(0, toff + 8 / fref, 1 / (fref * 200))
    dv = np.where(times < trel, 0.1, 0.2 - 0.1 * np.exp(-(times - trel) / 2e-3))
    sigma = math.pi * f0 / q
    omega_d = math.sqrt((2 * math.pi * f0) ** 2 - sigma ** 2)
    after = np.clip(times - toff, 0, None)
    tone = np.where(times < toff, 0.2 * np.sin(2 * math.pi * fref * times),
                    0.2 * np.exp(-sigma * after) * np.sin(omega_d * after + 0.5))
    data = np.column_stack((times, dv, dv * 1.01, tone, np.full_like(times, 150e-6)))
    np.savetxt(folder / "tune.dat", data, header=header, comments="")
    (folder / "run.log").write_text(f"fref = {fref:e}\ntoff = {toff:e}\ntrel = {trel:e}\nvdd = 1.800000e+00\n{log_extra}")


def run(folder):
    done = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_known_run(tmp_path):
    write_run(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settled"] == 1
    assert figures["lock_ms"] == pytest.approx(2 * math.log(50), rel=0.03)
    assert figures["f0_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["q"] == pytest.approx(5, rel=0.01)
    assert figures["power_uw"] == pytest.approx(270, rel=1e-3)
    assert figures["out_mv"] == pytest.approx(200, rel=1e-3)


def test_far_from_reference_is_not_settled(tmp_path):
    write_run(tmp_path, f0=2100)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["f0_error_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["settled"] == 0


def test_case_file_from_the_cases_folder(tmp_path):
    for name in ("run.log", "tune.dat"):
        (tmp_path / name).write_text((CASES / "tune_short" / name).read_text())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settled"] == 1
    assert figures["f0_error_pct"] == pytest.approx(0.67, abs=0.1)
    assert figures["lock_ms"] == pytest.approx(14.1, abs=0.3)


@pytest.mark.parametrize("damage", ["header", "log", "missing"])
def test_garbled_or_missing_input_fails(tmp_path, damage):
    write_run(tmp_path, header="time dvs vout isup" if damage == "header" else "time dvs dvm vout isup")
    if damage == "log":
        (tmp_path / "run.log").write_text("fref = 2000\n")
    if damage == "missing":
        (tmp_path / "tune.dat").unlink()
    code, _ = run(tmp_path)
    assert code != 0
