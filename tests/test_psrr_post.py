import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from post_run import run_post

POST = Path(__file__).resolve().parent.parent / "tools" / "psrr_post.py"


def write_run(folder, peak=1998.39, worst_db=-202.0, at=1995.0):
    (folder / "psrr_measures.txt").write_text(
        f"peak_hz = {peak:.10e}\nv(vcf) = 1.2283620562e+00\nv(vcg) = 1.0446000000e+00\n")
    frequency = np.logspace(2, 5, 61)
    level = 10 ** ((worst_db - 30 * np.abs(np.log10(frequency / at))) / 20)
    response = level * np.exp(1j * np.log(frequency))
    data = np.column_stack((frequency, response.real, response.imag))
    np.savetxt(folder / "psrr_supply.dat", data, fmt="%.10e", header=" frequency v(outp)-v(outn) v(outp)-v(outn)", comments="")


def run(folder):
    return run_post(POST, folder)


def test_known_run(tmp_path):
    write_run(tmp_path, at=10 ** 3.3)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["psrr_min_db"] == pytest.approx(202, abs=1e-3)
    assert figures["fpeak_hz"] == pytest.approx(1998.39, rel=1e-9)
    assert figures["dv_mv"] == pytest.approx(183.762, rel=1e-6)


@pytest.mark.parametrize("at", [150.0, 80e3])
def test_least_psrr_anywhere_in_the_sweep(tmp_path, at):
    write_run(tmp_path, worst_db=-60.0, at=at)
    code, figures = run(tmp_path)
    assert code == 0
    exact = 60 + 30 * np.min(np.abs(np.log10(np.logspace(2, 5, 61) / at)))
    assert figures["psrr_min_db"] == pytest.approx(exact, abs=1e-4)
    assert 60 <= figures["psrr_min_db"] < 62


@pytest.mark.parametrize("peak", [1980.0, 2020.0, 1710.38])
def test_peak_away_from_2_khz_gives_no_psrr(tmp_path, peak):
    write_run(tmp_path, peak=peak)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_peak_just_inside_the_tolerance(tmp_path):
    write_run(tmp_path, peak=2019.9)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["fpeak_hz"] == pytest.approx(2019.9)


@pytest.mark.parametrize("damage", ["no_measures", "no_sweep", "header", "number", "missing", "zero"])
def test_garbled_or_missing_input_fails(tmp_path, damage):
    write_run(tmp_path)
    measures, sweep = tmp_path / "psrr_measures.txt", tmp_path / "psrr_supply.dat"
    if damage == "no_measures":
        measures.unlink()
        (tmp_path / "run.log").write_text("psrr: the operating point is not the held one\n")
    if damage == "no_sweep":
        sweep.unlink()
    if damage == "header":
        sweep.write_text(sweep.read_text().replace("frequency", "time", 1))
    if damage == "number":
        sweep.write_text(sweep.read_text().replace("e+02", "e+O2", 1))
    if damage == "missing":
        measures.write_text(measures.read_text().replace("v(vcg) = 1.0446000000e+00\n", ""))
    if damage == "zero":
        lines = sweep.read_text().split("\n")
        lines[5] = " ".join(lines[5].split()[:1] + ["0", "0"])
        sweep.write_text("\n".join(lines))
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
    if damage == "no_measures":
        assert "not the held one" in done.stderr
