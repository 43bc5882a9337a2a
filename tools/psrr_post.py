#!/usr/bin/env python3
"""Figures of the psrr bench: the least differential PSRR over the supply sweep that its deck
wrote (psrr_supply.dat), once the search has put the slave's peak at 2 kHz (psrr_measures.txt)."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MEASURES = ("peak_hz", "v(vcf)", "v(vcg)")
TARGET_HZ = 2000
TOLERANCE_HZ = 20


class PostError(ValueError):
    pass


def read_measures(path, log=""):
    if not Path(path).exists():
        said = [line.strip() for line in log.split("\n") if line.startswith("psrr:")]
        raise PostError(f"the deck wrote no {Path(path).name}" + (f" ({'; '.join(said)})" if said else ""))
    found = {}
    for line in Path(path).read_text().split("\n"):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PostError(f"{path}: {line.strip()!r} is not a number") from None
        elif line.strip():
            raise PostError(f"{path}: unexpected line {line.strip()!r}")
    if missing := [name for name in MEASURES if name not in found]:
        raise PostError(f"{path} gives no {' '.join(missing)}")
    if not all(map(math.isfinite, found.values())):
        raise PostError(f"{path} holds a value that is not finite")
    return found


def read_sweep(path):
    """Frequency and the differential output for 1 V of supply ripple, from wrdata."""
    lines = Path(path).read_text().split("\n")
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise PostError(f"{path} does not start with a frequency column")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds too few rows, not one complex column, or values that are not finite")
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
