import sys
from pathlib import Path

import pytest

from post_run import run_post

HERE = Path(__file__).resolve().parent
POST = HERE.parent / "tools" / "levels_post.py"
sys.path.insert(0, str(HERE / "cases" / "levels"))
import levels_case  # noqa: E402


def run(folder):
    return run_post(POST, folder)


def test_known_levels(tmp_path):
    levels_case.write(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vov_lo_v"] == pytest.approx(0.12, rel=1e-3)
    assert figures["f_b0_lo"] == pytest.approx(1 + 2 * 0.12 / 0.16, rel=1e-3)
    assert figures["f_b3_hi"] == pytest.approx(1 + 2 * 0.12 / 0.21, rel=1e-3)
    assert figures["dv_b2_hi_mv"] == pytest.approx(210, rel=1e-3)
    assert figures["fine_range"] == pytest.approx(0.21 / 0.16, rel=1e-3)
    assert figures["vcf_top_v"] == pytest.approx(1.045 + 0.21, rel=1e-4)
    assert figures["peak_max_mv"] == pytest.approx(141, rel=1e-3)
    assert figures["swing_s_a_p_mv"] == pytest.approx(141, rel=1e-3)
    assert figures["swing_s_g_p_mv"] == pytest.approx(120, rel=1e-3)
    assert figures["triode_margin_v"] == pytest.approx(0.12 - 0.5 * 0.141, rel=1e-2)
    assert figures["thd_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["out_pk_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["ipk_a_ua"] == pytest.approx(3, rel=1e-2)
    assert figures["id_a_ua"] == pytest.approx(8, rel=1e-2)
    fg = 10e-6 * (2 * 0.12 + 0.21)
    assert figures["fg_max_us"] == pytest.approx(1e6 * fg, rel=1e-3)
    assert figures["gm2_over_fg"] == pytest.approx(100e-6 / fg, rel=1e-3)


@pytest.mark.parametrize("least", [0, 6])
def test_worst_f_is_the_least_dv_in_either_order(tmp_path, least):
    dvs = [0.16, 0.21] * 4
    dvs[least] = 0.12
    levels_case.write(tmp_path, dvs=dvs)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["f_max"] == pytest.approx(1 + 2 * 0.12 / 0.12, rel=1e-3)


@pytest.mark.parametrize("largest", ["s_a_p", "s_g_n"])
def test_margin_follows_the_largest_peak_in_either_order(tmp_path, largest):
    peaks = dict(levels_case.PEAKS, s_a_p=0.1, s_a_n=0.1, s_g_p=0.1, s_g_n=0.1)
    peaks[largest] = 0.15
    levels_case.write(tmp_path, peaks=peaks)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["peak_max_mv"] == pytest.approx(150, rel=1e-3)
    assert figures["triode_margin_v"] == pytest.approx(0.12 - 0.5 * 0.15, rel=1e-2)


def test_missing_file_fails(tmp_path):
    levels_case.write(tmp_path)
    (tmp_path / "levels_lift.txt").unlink()
    assert run(tmp_path)[0] != 0


@pytest.mark.parametrize("name, old, new", [
    ("levels_range.txt", "const.ia = ", "const.ia "),
    ("levels_range.txt", "const.point = 3", "const.point = nan"),
    ("levels_op.txt", "vcg_v = 1.045", "vcg_v = 1.O45"),
    ("levels_tran.dat", " v(vcm) ", " "),
    ("levels_lift.txt", "i(vlift4_p)", "i(vlift4_q)"),
])
def test_garbled_input_fails(tmp_path, name, old, new):
    levels_case.write(tmp_path)
    text = (tmp_path / name).read_text()
    assert old in text
    (tmp_path / name).write_text(text.replace(old, new, 1))
    assert run(tmp_path)[0] != 0


def test_missed_search_fails(tmp_path):
    fpeaks = list(levels_case.EDGES)
    fpeaks[5] = 2350
    levels_case.write(tmp_path, fpeaks=fpeaks)
    assert run(tmp_path)[0] != 0
