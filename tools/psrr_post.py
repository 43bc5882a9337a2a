#!/usr/bin/env python3
"""Figures of the psrr bench: the least differential PSRR over the supply sweep that its deck
wrote (psrr_supply.dat), once the search has put the slave's peak at 2 kHz (psrr_measures.txt)."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from bench_files import BenchFileError, read_figures, read_frequency_table

MEASURES = ("peak_hz", "v(vcf)", "v(vcg)")
TARGET_HZ = 2000
TOLERANCE_HZ = 20


PostError = BenchFileError


def read_measures(path, log=""):
    if not Path(path).exists():
        said = [line.strip() for line in log.split("\n") if line.startswith("psrr:")]
        raise PostError(f"the deck wrote no {Path(path).name}" + (f" ({'; '.join(said)})" if said else ""))
    return read_figures(path, MEASURES)


def read_sweep(path):
    """Frequency and the differential output for 1 V of supply ripple, from wrdata."""
    data = read_frequency_table(path, 3)
    response = np.abs(data[:, 1] + 1j * data[:, 2])
    if np.any(response <= 0):
        raise PostError(f"{path} holds an output of zero, which has no level in dB")
    return data[:, 0], response


def figures(measures, sweep):
    peak = measures["peak_hz"]
    if abs(peak - TARGET_HZ) >= TOLERANCE_HZ:
        raise PostError(f"the DC hold put the slave's peak at {peak:.5g} Hz, not within {TOLERANCE_HZ} Hz of {TARGET_HZ} Hz")
    _, response = sweep
    return {
        "fpeak_hz": peak,
        "dv_mv": (measures["v(vcf)"] - measures["v(vcg)"]) * 1e3,
        "psrr_min_db": -20 * math.log10(float(np.max(response))),
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    measures = read_measures(folder / "psrr_measures.txt", log)
    for name, value in figures(measures, read_sweep(folder / "psrr_supply.dat")).items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"psrr_post: {error}")
