import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from post_run import damaged_copy

HERE = Path(__file__).resolve().parent
TOOL = HERE.parent / "tools" / "results_table.py"
sys.path.insert(0, str(TOOL.parent))
import results_table  # noqa: E402
CASE = HERE / "cases" / "results_table"
ARGUMENTS = ["signoff/toy.toml", "runs/toy", "signoff/toy_core.toml", "runs/toy_core"]


def run(arguments, folder=CASE):
    done = subprocess.run([sys.executable, str(TOOL), *arguments], cwd=folder, capture_output=True, text=True)
    lines = [line for line in done.stdout.split("\n") if line]
    rows = [[cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines[2:]]
    return done.returncode, lines[:2], rows


def test_every_row_of_both_configurations():
    code, header, rows = run(ARGUMENTS)
    assert code == 0
    assert header == ["| row | limit | worst | at | bench | netlist | status |", "|---|---|---|---|---|---|---|"]
    assert rows == [
        ["open-loop gain at 1 kHz", "at least 40 dB", "38.5 dB", "ss_hot", "ac", "schematic", "missed"],
        ["lock time | from release", "at most 20 ms", "14.2 ms", "ss_hot fref=2000", "tune", "schematic", "met"],
        ["settled", "at least 1", "", "", "tune", "", "not measured"],
        ["input offset", "at least -2, at most 2 mV", "", "", "ac", "", "not run"],
        ["amp against its copy, extracted", "at least -3, at most 3 %", "-1.25 %", "tt", "match", "extracted layout", "met"],
    ]


def test_last_run_of_each_configuration_by_default(tmp_path):
    shutil.copytree(CASE / "signoff", tmp_path / "signoff")
    for name in ("toy", "toy_core"):
        shutil.copytree(CASE / "runs" / name, tmp_path / "build" / "signoff" / name / "spec")
    assert run(["signoff/toy.toml", "signoff/toy_core.toml"], tmp_path) == run(ARGUMENTS)


def damaged(tmp_path, name, old, new):
    return damaged_copy(CASE, tmp_path, name, old, new)


@pytest.mark.parametrize("name, old, new", [
    ("runs/toy/table.md", "| Row | Limit |", "| Row | Bound |"),
    ("runs/toy/table.md", "| 38.5 | dB |", "| 38.5 |"),
    ("runs/toy/table.md", "open-loop gain at 1 kHz", "open-loop gain at 2 kHz"),
    ("runs/toy/values.csv", "row,where,value,unit,netlist", "row,where,value,unit"),
    ("runs/toy/values.csv", "lock_time,tt fref=2000,9.1,ms,schematic\nlock_time,ss_hot fref=2000,14.2,ms,schematic\n", ""),
    ("runs/toy_core/values.csv", ",layout", ",drawn"),
    ("signoff/toy.toml", 'about = "input offset"', 'about = "open-loop gain at 1 kHz"'),
])
def test_garbled_or_mismatched_input_fails(tmp_path, name, old, new):
    code, _, rows = run(ARGUMENTS, damaged(tmp_path, name, old, new))
    assert code != 0
    assert rows == []


def test_missing_table_fails(tmp_path):
    case = shutil.copytree(CASE, tmp_path / "case")
    (case / "runs" / "toy" / "table.md").unlink()
    code, _, rows = run(ARGUMENTS, case)
    assert code != 0
    assert rows == []


EXTRACTED = ".subckt core a b vss\nX0 a b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=18\nC0 a vss 1.2f\n.ends\n"
SCHEMATIC = ".subckt core a b vss\nxr a b vss mrc\n.ends core\n"
DRAWN = [{"cells": ["ota"]}, {"name": "core", "layout": "build/layout/core.gds"}, {"name": "ota"}]


def drawn_case(tmp_path, bodies):
    (tmp_path / "netlists").mkdir(parents=True)
    (tmp_path / "netlists" / "core.spice").write_text("* extracted\n" + EXTRACTED)
    for corner, body in bodies.items():
        run = tmp_path / "spec" / "tune" / corner
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(".subckt ota x y\n.ends\n" + body)
    return tmp_path / "spec"


def test_extracted_core_is_named(tmp_path):
    folder = drawn_case(tmp_path, {"tt": EXTRACTED, "ss_hot": EXTRACTED})
    assert results_table.extracted_cells(folder, "tune", DRAWN) == ["core"]
    assert results_table.extracted_cells(folder, "noise", DRAWN) == []


def test_schematic_core_is_not_named(tmp_path):
    folder = drawn_case(tmp_path, {"tt": SCHEMATIC})
    assert results_table.extracted_cells(folder, "tune", DRAWN) == []


def test_runs_that_disagree_fail(tmp_path):
    folder = drawn_case(tmp_path, {"tt": EXTRACTED, "ss_hot": SCHEMATIC})
    with pytest.raises(results_table.TableError, match="only some runs"):
        results_table.extracted_cells(folder, "tune", DRAWN)
    folder = drawn_case(tmp_path / "other", {"ss_hot": SCHEMATIC, "tt": EXTRACTED})
    with pytest.raises(results_table.TableError, match="only some runs"):
        results_table.extracted_cells(folder, "tune", DRAWN)


def test_missing_or_garbled_netlist_fails(tmp_path):
    folder = drawn_case(tmp_path, {"tt": EXTRACTED})
    (tmp_path / "netlists" / "core.spice").write_text("* extracted, cut short\nX0 a b vss nfet\n")
    with pytest.raises(results_table.TableError, match="no subcircuit core"):
        results_table.extracted_cells(folder, "tune", DRAWN)
    (tmp_path / "netlists" / "core.spice").unlink()
    with pytest.raises(results_table.TableError, match="no extracted netlist"):
        results_table.extracted_cells(folder, "tune", DRAWN)
