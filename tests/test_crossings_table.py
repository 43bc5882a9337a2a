import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from post_run import damaged_copy

HERE = Path(__file__).resolve().parent
TOOL = HERE.parent / "tools" / "crossings_table.py"
CASE = HERE / "cases" / "crossings_table"
CORNERS = ["--corner", "ss_cold_vmax", "--corner", "ss_rc_low"]
RUNS = ["ss_cold_vmax=runs/bias-cold", "ss_rc_low=runs/bias-low", "ss_cold_vmax=runs/noise-cold",
        "ss_rc_low=runs/noise-low"]


def run(corners=CORNERS, runs=RUNS, folder=CASE):
    arguments = ["--config", "signoff/toy.toml", *corners, *runs]
    done = subprocess.run([sys.executable, str(TOOL), *arguments], cwd=folder, capture_output=True, text=True)
    lines = done.stdout.split("\n")
    return done.returncode, lines


def cells(lines):
    rule = lines[0]
    edges = [0] + [index + 1 for index, char in enumerate(rule) if char == " "] + [len(rule) + 1]
    split = lambda line: [line[start:end - 1].strip() for start, end in zip(edges, edges[1:])]
    assert lines[2] == rule and lines[-2] == rule and lines[-1] == ""
    return split(lines[1]), [split(line) for line in lines[3:-2]]


def test_known_table():
    code, lines = run()
    assert code == 0
    header, rows = cells(lines)
    assert header == ["row", "limit", "ss_cold_vmax", "ss_rc_low", "status"]
    assert rows == [
        ["release_level", "at most 0.95", "0.81234", "0.98601", "missed at ss_rc_low"],
        ["vcg_buffer_margin_heavy", "at least 45 deg", "61.5", "52.25", "met"],
        ["noise", "at most 120 uVrms", "", "131.7", "missed at ss_rc_low; not measured at ss_cold_vmax"],
    ]


def test_missed_row_flagged_whichever_corner_comes_first():
    swapped = ["--corner", "ss_rc_low", "--corner", "ss_cold_vmax"]
    for corners, runs in ((CORNERS, RUNS), (swapped, RUNS), (CORNERS, RUNS[::-1]), (swapped, RUNS[::-1])):
        code, lines = run(corners, runs)
        assert code == 0
        header, rows = cells(lines)
        release = dict(zip(header, rows[[row[0] for row in rows].index("release_level")]))
        assert release["status"] == "missed at ss_rc_low"
        assert (release["ss_cold_vmax"], release["ss_rc_low"]) == ("0.81234", "0.98601")


def test_run_missing_at_a_crossing_is_listed():
    code, lines = run(runs=RUNS[:3])
    assert code == 0
    _, rows = cells(lines)
    assert rows[0] == ["release_level", "at most 0.95", "0.81234", "0.98601", "missed at ss_rc_low"]
    assert rows[2] == ["noise", "at most 120 uVrms", "", "", "not measured at ss_cold_vmax; not run at ss_rc_low"]


def damaged(tmp_path, name, old, new):
    return damaged_copy(CASE, tmp_path, name, old, new)


@pytest.mark.parametrize("name, old, new", [
    ("runs/bias-low/table.md", "| Row | Limit |", "| Row | Bound |"),
    ("runs/bias-low/table.md", "| 0.98601 |  | ss_rc_low", "| 0.98601 | ss_rc_low"),
    ("runs/bias-low/table.md", "| missed on the schematic |", "|  |"),
    ("runs/bias-low/table.md", "worst band", "best band"),
    ("runs/bias-low/table.md", "| ss_rc_low | 0.98601", "| ss_cold_vmax | 0.98601"),
    ("runs/bias-low/values.csv", "row,where,value,unit,netlist", "row,where,value"),
    ("runs/bias-low/values.csv", "release_level,ss_rc_low,0.98601,,schematic\n", ""),
    ("signoff/toy.toml", 'about = "output noise 100 Hz to 20 kHz"', 'about = "supply power"'),
])
def test_garbled_input_fails(tmp_path, name, old, new):
    code, lines = run(folder=damaged(tmp_path, name, old, new))
    assert code != 0
    assert lines == [""]


@pytest.mark.parametrize("runs", [
    ["ss_cold_vmax=runs/bias-cold", "ss_rc_low=runs/nothing"],
    ["ss_cold_vmax=runs/bias-cold", "ff_hot_vmin=runs/bias-low"],
    ["ss_cold_vmax=runs/bias-cold", "runs/bias-low"],
    ["ss_cold_vmax=runs/bias-cold", "ss_cold_vmax=runs/bias-cold"],
])
def test_missing_or_misnamed_run_fails(runs):
    code, lines = run(runs=runs)
    assert code != 0
    assert lines == [""]


def test_missing_table_fails(tmp_path):
    case = shutil.copytree(CASE, tmp_path / "case")
    (case / "runs" / "noise-low" / "table.md").unlink()
    code, lines = run(folder=case)
    assert code != 0
    assert lines == [""]
