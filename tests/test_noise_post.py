import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
POST = HERE.parent / "tools" / "noise_post.py"
REPORT = (HERE / "cases" / "noise" / "noise_parts.txt").read_text()
sys.path.insert(0, str(HERE.parent / "tools"))
import noise_post  # noqa: E402

from post_run import run_post


def run(folder, text):
    (folder / "noise_parts.txt").write_text(text)
    return run_post(POST, folder)


def test_known_shares(tmp_path):
    code, figures = run(tmp_path, REPORT)
    assert code == 0
    assert figures == pytest.approx({"mrc_pct": 40, "sum_resistors_pct": 10, "switches_pct": 0.5,
                                     "opamps_pct": 35, "bias_pct": 2, "other_pct": 12.5}, abs=1e-6)


def test_extracted_core_by_device_kind():
    report = "\n".join([
        "onoise_total = 1.0000000000e-08",
        "onoise_total.m.xcore.x3.msky130_fd_pr__nfet_01v8_lvt = 6.0000000000e-09",
        "onoise_total.m.xcore.x3.msky130_fd_pr__nfet_01v8_lvt.id = 6.0000000000e-09",
        "onoise_total_r.xcore.x73.rbody = 1.0000000000e-09",
        "onoise_total_r.xcore.x73.rbody_thermal = 1.0000000000e-09",
        "onoise_total_r.xcore.x73.rhead = 5.0000000000e-10",
        "onoise_total.m.xcore.x11.msky130_fd_pr__nfet_01v8 = 5.0000000000e-10",
        "onoise_total.m.xslave.xota_a.xin.msky130_fd_pr__pfet_01v8 = 2.0000000000e-09",
    ])
    assert noise_post.shares(report) == pytest.approx({"mrc_pct": 60, "sum_resistors_pct": 15, "switches_pct": 5,
                                                       "opamps_pct": 20, "bias_pct": 0, "other_pct": 0}, abs=1e-9)


def test_parts_of_a_device_are_not_counted_again():
    assert "xax1.msky130_fd_pr__nfet_01v8_lvt.id" in REPORT and "rinp_thermal" in REPORT
    assert sum(noise_post.shares(REPORT).values()) == pytest.approx(100, abs=1e-9)


def test_a_top_level_resistor_counts_as_other():
    louder = REPORT.replace("onoise_total_rinp = 5.0000000000e-10", "onoise_total_rinp = 1.0000000000e-09")
    louder = louder.replace("onoise_total = 1.0000000000e-08", "onoise_total = 1.0500000000e-08")
    assert noise_post.shares(louder)["other_pct"] == pytest.approx(100 * 1.75 / 10.5, rel=1e-9)


@pytest.mark.parametrize("damage", [
    ("onoise_total.m.xbias.xa1.msky130_fd_pr__nfet_01v8_lvt = 2.0000000000e-10",
     "onoise_total.m.xbias.xa1.msky130_fd_pr__nfet_01v8_lvt 2.0000000000e-10"),
    ("onoise_total.m.xbias.xa1.msky130_fd_pr__nfet_01v8_lvt = 2.0000000000e-10",
     "onoise_total.m.xbias.xa1.msky130_fd_pr__nfet_01v8_lvt = 2.0e-1O"),
    ("onoise_total_rinp = 5.0000000000e-10", "onoise_total_rinp = nan"),
    ("onoise_total = 1.0000000000e-08\n", ""),
    ("onoise_total = 1.0000000000e-08", "onoise_total = 0.0000000000e+00"),
    ("onoise_total = 1.0000000000e-08", "onoise_total = 1.0000000000e-08\nonoise_total = 1.0000000000e-08"),
])
def test_garbled_line_or_missing_total_fails(tmp_path, damage):
    assert damage[0] in REPORT
    code, figures = run(tmp_path, REPORT.replace(*damage))
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("total", ["1.2000000000e-08", "8.0000000000e-09"])
def test_contributions_that_miss_the_total_fail(tmp_path, total):
    code, figures = run(tmp_path, REPORT.replace("onoise_total = 1.0000000000e-08", f"onoise_total = {total}"))
    assert code != 0
    assert figures == {}


def test_missing_report_fails(tmp_path):
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
