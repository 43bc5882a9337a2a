import subprocess
import sys
from pathlib import Path

import pytest

from post_run import run_post

POST = Path(__file__).resolve().parent.parent / "tools" / "startup_post.py"
MEASURES = {"iref_fast": 1.0e-06, "iref_slow": 1.0e-06, "iref_forced": 1.0e-06, "idd_forced": 1.0e-05, "ipd_forced": 1.6e-09}


def run(folder, measures=MEASURES, text=None):
    if text is None:
        text = "".join(f"{name} = {value:.10e}\n" for name, value in measures.items())
    (folder / "startup_measures.txt").write_text(text)
    return run_post(POST, folder)


def test_known_measures(tmp_path):
    code, figures = run(tmp_path, MEASURES | {"iref_fast": 1.02e-06, "iref_slow": 0.99e-06})
    assert code == 0
    assert figures["fast_error_pct"] == pytest.approx(2, rel=1e-6)
    assert figures["slow_error_pct"] == pytest.approx(-1, rel=1e-6)
    assert figures["iref_ua"] == pytest.approx(1, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(10, rel=1e-6)
    assert figures["ipd_na"] == pytest.approx(1.6, rel=1e-6)


@pytest.mark.parametrize("fast, slow, worst", [
    (1.03e-06, 0.99e-06, 3),
    (0.99e-06, 1.03e-06, 3),
    (1.01e-06, 0.97e-06, -3),
    (0.97e-06, 1.01e-06, -3),
])
def test_the_worse_ramp_counts_in_either_order(tmp_path, fast, slow, worst):
    code, figures = run(tmp_path, MEASURES | {"iref_fast": fast, "iref_slow": slow})
    assert code == 0
    assert figures["iref_error_pct"] == pytest.approx(worst, rel=1e-6)


def test_a_reference_that_never_starts_reads_minus_100(tmp_path):
    code, figures = run(tmp_path, MEASURES | {"iref_slow": 0.0})
    assert code == 0
    assert figures["iref_error_pct"] == pytest.approx(-100, rel=1e-9)


@pytest.mark.parametrize("text", [
    "".join(f"{name} = {value:.10e}\n" for name, value in MEASURES.items() if name != "iref_slow"),
    "".join(f"{name} = {value:.10e}\n" for name, value in MEASURES.items()).replace("iref_fast =", "iref_fast"),
    "".join(f"{name} = {value:.10e}\n" for name, value in MEASURES.items()).replace("1.0000000000e-06", "1.0e-O6", 1),
    "".join(f"{name} = {value:.10e}\n" for name, value in (MEASURES | {"iref_forced": 0.0}).items()),
])
def test_garbled_missing_or_unusable_measure_fails(tmp_path, text):
    code, figures = run(tmp_path, text=text)
    assert code != 0
    assert figures == {}


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
