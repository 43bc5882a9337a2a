#!/usr/bin/env python3
"""Figures of the pd bench from what its deck wrote: the DC phase error at the lock point from
vcf's slopes (pd_vcf.dat), the f0 offset that it causes, and the currents and common-mode
recovery (pd_measures.txt)."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from bench_files import BenchFileError, read_figures

MEASURES = ("ipd_0deg", "ipd_180deg", "cm_back", "supply_current", "period", "kick")
# vcf is read a whole period apart, so that its ripple cancels
PERIODS_100 = (6, 7)
PERIODS_80 = (8, 9)
# phase slope of the master loop against f/f0: 2Q of the biquad at Q = 5, plus 1 rad of the shifter
PHASE_SLOPE = 11


PostError = BenchFileError


def read_measures(path):
    return read_figures(path, MEASURES)


def read_vcf(path):
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["time", "v(vcf)"]:
        raise PostError(f"{path} does not start with the columns time v(vcf)")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise PostError(f"{path} holds too few rows, the wrong columns, values that are not finite or a time that falls")
    return data[:, 0], data[:, 1]


def lock_phase(slope_80, slope_100):
    """Phase (deg) at which vcf stops moving, on the straight line between its slopes at 80 and
    100 deg; the two must have opposite signs, so that the lock point lies between them."""
    if not slope_80 * slope_100 < 0:
        raise PostError(f"vcf moves the same way at 80 and 100 deg ({slope_80:.4g} and {slope_100:.4g}), "
                        "so the lock point lies outside them")
    return 80 + 20 * slope_80 / (slope_80 - slope_100)


def figures(measures, vcf):
    time, level = vcf
    instants = measures["period"] * np.array(PERIODS_100 + PERIODS_80)
    if measures["period"] <= 0 or not (time[0] <= instants[0] and instants[-1] <= time[-1]):
        raise PostError(f"vcf is not written from {instants[0]:.4g} to {instants[-1]:.4g} s")
    start_100, end_100, start_80, end_80 = np.interp(instants, time, level)
    slope_100 = end_100 - start_100
    slope_80 = end_80 - start_80
    phase_error = lock_phase(slope_80, slope_100) - 90
    if measures["cm_back"] <= measures["kick"]:
        raise PostError("the common mode last came back before the kick")
    return {
        "ipd_full_na": (measures["ipd_0deg"] - measures["ipd_180deg"]) / 2 * 1e9,
        "phase_error_deg": phase_error,
        "f0_offset_pct": math.radians(phase_error) / PHASE_SLOPE * 100,
        "cm_recover_ms": (measures["cm_back"] - measures["kick"]) * 1e3,
        "idd_ua": -measures["supply_current"] * 1e6,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(read_measures(folder / "pd_measures.txt"), read_vcf(folder / "pd_vcf.dat")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"pd_post: {error}")
