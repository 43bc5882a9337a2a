import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_files  # noqa: E402


def test_strict_reads_every_line():
    found = bench_files.parse_figures("gain = 2.5\nphase = -45\n", ["gain", "phase"], "case")
    assert found == {"gain": 2.5, "phase": -45.0}


def test_strict_refuses_other_lines():
    with pytest.raises(bench_files.BenchFileError, match="unexpected"):
        bench_files.parse_figures("gain = 2.5\nngspice says hello\n", ["gain"], "case")


def test_select_passes_over_other_lines():
    text = "Circuit: core\nrows = 12\nf0_error = 0.5\nnoise = x\n"
    found = bench_files.parse_figures(text, ["f0_error"], "case", select=r"f0_\w+")
    assert found == {"f0_error": 0.5}


def test_missing_and_garbled_fail():
    with pytest.raises(bench_files.BenchFileError, match="gives no f0_slave"):
        bench_files.parse_figures("f0_master = 1\n", ["f0_master", "f0_slave"], "case", select=r"f0_\w+")
    with pytest.raises(bench_files.BenchFileError, match="not a number"):
        bench_files.parse_figures("f0_master = one\n", ["f0_master"], "case", select=r"f0_\w+")
    with pytest.raises(bench_files.BenchFileError, match="not finite"):
        bench_files.parse_figures("f0_master = nan\n", ["f0_master"], "case", select=r"f0_\w+")
