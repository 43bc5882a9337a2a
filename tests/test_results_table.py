import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from post_run import damaged_copy

HERE = Path(__file__).resolve().parent
TOOL = HERE.parent / "tools" / "results_table.py"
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
