import math
from pathlib import Path

import numpy as np
import pytest

from post_run import run_post

POST = Path(__file__).resolve().parent.parent / "tools" / "tune_post.py"
CASES = Path(__file__).resolve().parent / "cases"


def ring(after, f0, q, stretch=0.0):
    """A damped ring whose frequency rises by stretch (a share) at 200 mV, as the MRCs do."""
    sigma = math.pi * f0 / q
    envelope = 0.2 * np.exp(-sigma * after)
    omega_d = 2 * math.pi * f0 * math.sqrt(1 - 1 / (4 * q * q)) * (1 + stretch * envelope / 0.2)
    step = np.diff(after, prepend=0.0)
    return envelope * np.sin(np.cumsum(omega_d * step) + 0.5)


def write_run(folder, fref=2000.0, q=5.0, f0=2040.0, header="time dvs dvm vout isup", log_extra="",
              lock_tau=2e-3, periods=10, stretch=0.0):
    toff, trel = 30e-3, 0.2e-3
    times = np.arange(0, toff + periods / fref, 1 / (fref * 200))
    dv = np.where(times < trel, 0.1, 0.2 - 0.1 * np.exp(-(times - trel) / lock_tau))
    after = np.clip(times - toff, 0, None)
    tone = np.where(times < toff, 0.2 * np.sin(2 * math.pi * fref * times), ring(after, f0, q, stretch))
    data = np.column_stack((times, dv, dv * 1.01, tone, np.full_like(times, 150e-6)))
    np.savetxt(folder / "tune.dat", data, header=header, comments="")
    (folder / "run.log").write_text(f"fref = {fref:e}\ntoff = {toff:e}\ntrel = {trel:e}\nvdd = 1.800000e+00\n{log_extra}")


def run(folder):
    return run_post(POST, folder)


def test_known_run(tmp_path):
    write_run(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settled"] == 1
    assert figures["lock_ms"] == pytest.approx(2 * math.log(50), rel=0.03)
    assert figures["f0_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["q"] == pytest.approx(5, rel=0.01)
    assert figures["power_uw"] == pytest.approx(270, rel=1e-3)
    assert figures["out_mv"] == pytest.approx(200, rel=1e-3)


def test_far_from_reference_is_not_settled(tmp_path):
    write_run(tmp_path, f0=2100)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["f0_error_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["settled"] == 0
    assert "lock_ms" not in figures


def test_small_signal_f0_below_twenty_millivolts(tmp_path):
    write_run(tmp_path, f0=2000, stretch=0.02, periods=14)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["f0_error_pct"]) < 0.3
    assert figures["f0_shift_pct"] > 0.5
    assert figures["f0_large_hz"] > figures["f0_hz"]


def test_no_small_signal_ring_is_not_settled_and_has_no_f0(tmp_path):
    write_run(tmp_path, q=40, periods=8)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["ring_down"] == 0
    assert figures["settled"] == 0
    assert "f0_error_pct" not in figures
    assert "q" not in figures
    assert "lock_ms" not in figures


def test_slow_lock_prints_no_lock_time(tmp_path):
    write_run(tmp_path, lock_tau=9e-3)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settled"] == 0
    assert "lock_ms" not in figures


def test_overshoot_and_ripple_known_answers(tmp_path):
    toff, trel, fref = 30e-3, 0.2e-3, 2000.0
    times = np.arange(0, toff + 10 / fref, 1 / (fref * 200))
    final = 0.2
    dv = np.where(times < 5e-3, 0.1 + 0.024 * times / 5e-3 * 5, final)
    dv = np.where((times > 5e-3) & (times < 6e-3), 0.22, dv)
    dv = dv + np.where(times > 20e-3, 0.001 * np.sin(2 * math.pi * 2 * fref * times), 0)
    after = np.clip(times - toff, 0, None)
    tone = np.where(times < toff, 0.2 * np.sin(2 * math.pi * fref * times), ring(after, 2000, 5))
    data = np.column_stack((times, dv, dv, tone, np.full_like(times, 150e-6)))
    np.savetxt(tmp_path / "tune.dat", data, header="time dvs dvm vout isup", comments="")
    (tmp_path / "run.log").write_text(f"fref = {fref:e}\ntoff = {toff:e}\ntrel = {trel:e}\nvdd = 1.800000e+00\n")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(10, rel=0.02)
    assert figures["ripple_pct"] == pytest.approx(0.5, rel=0.05)


def test_case_file_from_the_cases_folder(tmp_path):
    for name in ("run.log", "tune.dat"):
        (tmp_path / name).write_text((CASES / "tune_short" / name).read_text())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settled"] == 1
    assert figures["f0_large_hz"] == pytest.approx(2013.4, abs=2)
    assert figures["f0_error_pct"] == pytest.approx(0.36, abs=0.1)
    assert figures["lock_ms"] == pytest.approx(14.1, abs=0.3)


def write_dropout_run(folder, first=0.0, last=0.05, relock_tau=1.5e-3, logged=True, fref=2000.0):
    """A lock from release, then a dropout whose first half bumps dv by first and second half ramps it to last.

    After tback dv decays from last with relock_tau, or with relock_tau None keeps ramping and never relocks.
    """
    trel, tcut, tback, toff = 0.2e-3, 20e-3, 30e-3, 55e-3
    times = np.arange(0, toff + 10 / fref, 1 / (fref * 200))
    base = np.where(times < trel, 0.1, 0.2 - 0.1 * np.exp(-(times - trel) / 2e-3))
    phase = (times - tcut) / (tback - tcut)
    during = np.where(phase < 0.5, first * np.sin(2 * math.pi * phase), last * (2 * phase - 1))
    if relock_tau is None:
        after = last * (2 * phase - 1)
    else:
        after = last * np.exp(-np.clip(times - tback, 0, None) / relock_tau)
    dv = base + np.where(times < tcut, 0, np.where(times < tback, during, after))
    ring_after = np.clip(times - toff, 0, None)
    tone = np.where(times < toff, 0.2 * np.sin(2 * math.pi * fref * times), ring(ring_after, 2040.0, 5.0))
    data = np.column_stack((times, dv, 1.01 * dv, tone, np.full_like(times, 150e-6)))
    np.savetxt(folder / "tune.dat", data, header="time dvs dvm vout isup", comments="")
    log = f"fref = {fref:e}\ntoff = {toff:e}\ntrel = {trel:e}\nvdd = 1.800000e+00\n"
    if logged:
        log += f"tcut = {tcut:e}\ntback = {tback:e}\n"
    (folder / "run.log").write_text(log)


def test_dropout_known_run(tmp_path):
    write_dropout_run(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["lock_ms"] == pytest.approx(2 * math.log(50), rel=0.03)
    assert figures["relocked"] == 1
    assert figures["relock_ms"] == pytest.approx(1.5 * math.log(25), rel=0.03)
    assert figures["settled"] == 1
    assert figures["drop_dvs_mv"] == pytest.approx(50, rel=0.01)
    assert figures["drop_dvs_pct"] == pytest.approx(25, rel=0.01)
    assert figures["drop_dvm_mv"] == pytest.approx(50.5, rel=0.01)
    assert figures["f0_error_pct"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("first, last, worst", [(0.02, -0.05, -50), (-0.02, 0.05, 50), (0.05, -0.02, 50), (-0.05, 0.02, -50)])
def test_dropout_excursion_is_the_largest_with_its_sign(tmp_path, first, last, worst):
    write_dropout_run(tmp_path, first=first, last=last)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["drop_dvs_mv"] == pytest.approx(worst, rel=0.01)
    assert figures["drop_dvs_pct"] == pytest.approx(worst / 2, rel=0.01)


def test_dropout_without_relock(tmp_path):
    write_dropout_run(tmp_path, relock_tau=None)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["relocked"] == 0
    assert figures["settled"] == 0
    assert "relock_ms" not in figures
    assert figures["lock_ms"] == pytest.approx(2 * math.log(50), rel=0.03)


def test_no_dropout_times_gives_todays_figures(tmp_path):
    write_run(tmp_path)
    _, today = run(tmp_path)
    write_dropout_run(tmp_path, logged=False)
    code, figures = run(tmp_path)
    assert code == 0
    assert set(figures) == set(today)


@pytest.mark.parametrize("lines", ["tcut = soon\ntback = 3.0e-02\n", "tcut = 2.0e-02\n", "tback = 3.0e-02\n",
                                   "tcut = 3.0e-02\ntback = 2.0e-02\n", "tcut = 2.0e-02\ntback = 6.0e-02\n"])
def test_garbled_dropout_times_fail(tmp_path, lines):
    write_dropout_run(tmp_path, logged=False)
    with open(tmp_path / "run.log", "a") as log:
        log.write(lines)
    code, figures = run(tmp_path)
    assert code != 0
    assert "relocked" not in figures


@pytest.mark.parametrize("damage", ["header", "log", "missing"])
def test_garbled_or_missing_input_fails(tmp_path, damage):
    write_run(tmp_path, header="time dvs vout isup" if damage == "header" else "time dvs dvm vout isup")
    if damage == "log":
        (tmp_path / "run.log").write_text("fref = 2000\n")
    if damage == "missing":
        (tmp_path / "tune.dat").unlink()
    code, _ = run(tmp_path)
    assert code != 0


def write_powerup_run(folder, slave_dip=-0.03, master_dip=-0.01, columns="time dvs dvm vout isup lom los"):
    """A lock after a 0.1 ms supply ramp and a 1 ms reset: vcf and vcfs 3 and -2 mV from VCF_LO as rst
    falls, and each dV dipping by its own amount after the ramp ends."""
    write_run(folder, log_extra="tramp = 1.000000e-04\n")
    tramp, trel = 0.1e-3, 0.2e-3
    data = np.loadtxt(folder / "tune.dat", skiprows=1)
    times = data[:, 0]
    dip = np.where((times > tramp) & (times < trel), np.sin(math.pi * (times - tramp) / (trel - tramp)), 0)
    data[:, 1] += slave_dip * dip
    data[:, 2] += master_dip * dip
    released = times > trel + 10e-6
    lom = np.where(released, 0.05, 0.003)
    los = np.where(released, 0.04, -0.002)
    wanted = columns.split()
    table = {"time": times, "dvs": data[:, 1], "dvm": data[:, 2], "vout": data[:, 3], "isup": data[:, 4],
             "lom": lom, "los": los}
    np.savetxt(folder / "tune.dat", np.column_stack([table[name] for name in wanted]), header=columns, comments="")


def test_release_known_answer(tmp_path):
    write_powerup_run(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["release_mv"] == pytest.approx(3, abs=0.1)
    assert figures["release_slave_mv"] == pytest.approx(-2, abs=0.1)
    assert figures["reset_dv_least_mv"] == pytest.approx(100 - 30, abs=1)
    assert figures["settled"] == 1


@pytest.mark.parametrize("slave_dip, master_dip, least", [(-0.03, -0.01, 70), (-0.01, -0.12, -20)])
def test_reset_dv_least_takes_the_lower_of_master_and_slave(tmp_path, slave_dip, master_dip, least):
    write_powerup_run(tmp_path, slave_dip=slave_dip, master_dip=master_dip)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["reset_dv_least_mv"] == pytest.approx(least, abs=1.5)


def test_tune_run_without_release_columns_prints_no_release_figures(tmp_path):
    write_run(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert "release_mv" not in figures


@pytest.mark.parametrize("columns", ["time dvs dvm vout isup lom", "time dvs dvm vout isup los lom"])
def test_release_columns_come_both_in_order(tmp_path, columns):
    write_powerup_run(tmp_path, columns=columns)
    code, figures = run(tmp_path)
    assert code != 0
    assert "release_mv" not in figures
