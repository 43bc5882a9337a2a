import math
from pathlib import Path

import numpy as np
import pytest

from post_run import run_post

POST = Path(__file__).resolve().parent.parent / "tools" / "pd_post.py"
PERIOD = 5e-4
MEASURES = {
    "ipd_0deg": 1.6e-09,
    "ipd_180deg": -1.4e-09,
    "cm_back": 5.12e-03,
    "supply_current": -2.3e-05,
    "period": PERIOD,
    "kick": 4.5e-03,
}


def write_vcf(path, slope_100, slope_80, header="time v(vcf)"):
    """vcf moving by slope_100 a period from 5 to 7 periods and by slope_80 from 7 on, with a
    ripple at twice the reference that a whole period cancels."""
    time = np.linspace(0, 11 * PERIOD, 5501)
    drift = np.where(time < 7 * PERIOD, slope_100 * (time - 7 * PERIOD), slope_80 * (time - 7 * PERIOD)) / PERIOD
    ripple = 2e-4 * np.sin(4 * math.pi * time / PERIOD + 0.3)
    np.savetxt(path, np.column_stack((time, 1.166 + drift + ripple)), fmt="%.10e", header=header, comments="")


def run(folder, measures=MEASURES, text=None, slopes=(1e-3, -3e-3)):
    if text is None:
        text = "".join(f"{name} = {value:.10e}\n" for name, value in measures.items())
    (folder / "pd_measures.txt").write_text(text)
    if slopes:
        write_vcf(folder / "pd_vcf.dat", *slopes)
    return run_post(POST, folder)


def test_known_run(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    # +1 mV a period at 100 deg and -3 mV at 80 deg put the lock point at 95 deg
    assert figures["phase_error_deg"] == pytest.approx(5, abs=1e-4)
    assert figures["f0_offset_pct"] == pytest.approx(5 * math.pi / 180 / 11 * 100, rel=1e-4)
    assert figures["ipd_full_na"] == pytest.approx(1.5, rel=1e-6)
    assert figures["cm_recover_ms"] == pytest.approx(0.62, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(23, rel=1e-6)


def test_swapped_slopes_give_the_other_side_of_quadrature(tmp_path):
    code, figures = run(tmp_path, slopes=(3e-3, -1e-3))
    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(-5, abs=1e-4)
    assert figures["f0_offset_pct"] == pytest.approx(-5 * math.pi / 180 / 11 * 100, rel=1e-4)


def test_equal_slopes_give_quadrature(tmp_path):
    code, figures = run(tmp_path, slopes=(-2e-3, 2e-3))
    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("slopes, change", [
    ((1e-3, 2e-3), {}),
    ((1e-3, 0.0), {}),
    ((1e-3, -3e-3), {"cm_back": 4.0e-03}),
    ((1e-3, -3e-3), {"period": 1e-3}),
])
def test_lock_outside_the_steps_or_no_recovery_fails(tmp_path, slopes, change):
    code, figures = run(tmp_path, MEASURES | change, slopes=slopes)
    assert code != 0
    assert figures == {}


LINES = "".join(f"{name} = {value:.10e}\n" for name, value in MEASURES.items())


@pytest.mark.parametrize("text", [
    LINES.replace("kick = 4.5000000000e-03\n", ""),
    LINES.replace("kick =", "kick"),
    LINES.replace("5.1200000000e-03", "5.12e-O3"),
    LINES.replace("-2.3000000000e-05", "nan"),
])
def test_garbled_or_missing_measure_fails(tmp_path, text):
    code, figures = run(tmp_path, text=text)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("damage", ["missing", "header", "number"])
def test_garbled_or_missing_waveform_fails(tmp_path, damage):
    write_vcf(tmp_path / "pd_vcf.dat", 1e-3, -3e-3, header="time v(vcfs)" if damage == "header" else "time v(vcf)")
    wave = tmp_path / "pd_vcf.dat"
    if damage == "missing":
        wave.unlink()
    if damage == "number":
        wave.write_text(wave.read_text().replace("e-04", "e-O4", 1))
    code, figures = run(tmp_path, slopes=None)
    assert code != 0
    assert figures == {}
