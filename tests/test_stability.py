import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import stability  # noqa: E402


def analytic_margin(gain, poles):
    frequency = np.logspace(1, 9, 200001)
    s = 2j * math.pi * frequency
    loop = gain / np.prod([1 + s / (2 * math.pi * p) for p in poles], axis=0)
    k = np.flatnonzero(np.abs(loop) <= 1)[0]
    return 180 + math.degrees(np.angle(loop[k]))


def two_pole(frequency, gain=1000.0, poles=(1e3, 1e6)):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / np.prod([1 + s / (2 * math.pi * p) for p in poles], axis=0)


def test_phase_margin_of_a_known_two_pole_loop():
    frequency = np.logspace(1, 9, 161)
    margin, crossing = stability.phase_margin(frequency, two_pole(frequency))
    assert margin == pytest.approx(analytic_margin(1000, (1e3, 1e6)), abs=0.5)
    assert crossing == pytest.approx(786e3, rel=0.05)


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    frequency = np.logspace(1, 9, 161)
    good = two_pole(frequency, 1000, (1e3, 1e8))
    poor = two_pole(frequency, 1000, (1e3, 1e5))
    assert stability.phase_margin(frequency, poor)[0] < stability.phase_margin(frequency, good)[0]
    assert stability.phase_margin(frequency, poor)[0] == pytest.approx(analytic_margin(1000, (1e3, 1e5)), abs=0.5)


def test_positive_feedback_has_a_negative_margin():
    frequency = np.logspace(1, 9, 161)
    assert stability.phase_margin(frequency, -two_pole(frequency))[0] < 0


def test_slow_crossings_below_the_op_amp_crossover_are_left_out():
    frequency = np.logspace(1, 9, 321)
    dip = 1 - 0.9995 * np.exp(-np.log10(frequency / 1e3) ** 2 / 0.01)
    gain = two_pole(frequency) * dip
    assert np.min(np.abs(gain[frequency < 1e4])) < 1
    margin, crossing = stability.phase_margin(frequency, gain)
    assert crossing == pytest.approx(786e3, rel=0.05)
    assert margin == pytest.approx(analytic_margin(1000, (1e3, 1e6)), abs=0.5)


@pytest.mark.parametrize("gain", [
    np.full(161, 0.5 + 0j),
    np.full(161, 10 + 0j),
    np.concatenate((np.full(160, 10 + 0j), [np.nan])),
])
def test_loops_without_a_crossing_or_with_garbage_fail(gain):
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(np.logspace(1, 9, 161), gain)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed and missing")
def test_probe_in_place_matches_the_loop_worked_by_hand(tmp_path):
    case = HERE / "cases" / "stability"
    header = tmp_path / "header.spice"
    header.write_text("* no device models\n")
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "stability.py"), str(case / "top.sp"),
                           "--netlist", str(case / "toy_ota.spice"), "--header", str(header), "--dir", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line and not line.startswith("*"))
    ro_cl = 1e3 * 100e-12
    assert float(figures["pm_min_deg"]) == pytest.approx(analytic_margin(1000, (1e3, 1e6, 1 / (2 * math.pi * ro_cl))), abs=1.5)
    assert float(figures["cm_pm_min_deg"]) == pytest.approx(analytic_margin(100, (1e4, 1 / (2 * math.pi * ro_cl))), abs=1.5)
    assert figures["opamps_probed"] == "1"
