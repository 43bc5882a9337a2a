#!/usr/bin/env python3
"""Figures of the biquad bench: f0 and Q of the slave from its ac responses (biquad_*.dat), against
the ideal equations from the MRC conductances and the unit capacitor (biquad_op.txt)."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from bench_files import BenchFileError, read_frequency_table

TUNING = ("lo", "mid", "hi")
VCB = ("lo", "hi")
UNITS = 72
PROBES = ("v(drive_p)", "v(drive_n)", "i(vr1_p)", "i(vr1_n)", "i(vr2_p)", "i(vr2_n)", "i(vrb_p)", "i(vrb_n)", "i(vsup)")

PostError = BenchFileError


def read_response(path):
    """Frequency, the slave's differential output and the unit capacitor's current, from wrdata."""
    data = read_frequency_table(path, 5)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PostError(f"{path} holds frequencies that do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def read_probes(path, runs):
    """Each probe's value at every operating point, in the order that they were printed."""
    found = {name: [] for name in PROBES}
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in found:
            raise PostError(f"{path}: unexpected line {line.strip()!r}")
        try:
            found[match.group(1)].append(float(match.group(2)))
        except ValueError:
            raise PostError(f"{path}: {line.strip()!r} is not a number") from None
    if any(len(values) != runs for values in found.values()):
        raise PostError(f"{path} needs each of {' '.join(PROBES)} once for each of {runs} operating points")
    return {name: np.array(values) for name, values in found.items()}


def crossing(frequency, values, level, direction, steps=None):
    """First frequency at which values pass level (direction +1 rising, -1 falling, 0 either),
    interpolated on a straight line between points as ngspice's measure does. steps, where
    given, marks the intervals that may hold the crossing."""
    below = values[:-1] - level
    above = values[1:] - level
    rising = (below < 0) & (above >= 0)
    falling = (below > 0) & (above <= 0)
    chosen = rising if direction > 0 else falling if direction < 0 else rising | falling
    hits = np.flatnonzero(chosen if steps is None else chosen & steps)
    if hits.size == 0:
        raise PostError(f"the response never passes {level:.4g}")
    k = hits[0]
    return frequency[k] + (frequency[k + 1] - frequency[k]) * (level - values[k]) / (values[k + 1] - values[k])


def centre_and_q(frequency, response):
    """f0 where the phase passes zero, and Q from the -3 dB points about the peak."""
    magnitude = np.abs(response)
    phase = np.angle(response)
    # a jump of the phase from +pi to -pi is no zero crossing
    f0 = crossing(frequency, phase, 0.0, 0, np.abs(np.diff(phase)) < math.pi)
    level = np.max(magnitude) / math.sqrt(2)
    low = crossing(frequency, magnitude, level, 1)
    high = crossing(frequency, magnitude, level, -1)
    if not low < f0 < high:
        raise PostError(f"the -3 dB points {low:.5g} and {high:.5g} Hz do not bracket f0 of {f0:.5g} Hz")
    return f0, f0 / (high - low)


def unit_capacitance(frequency, current):
    if not frequency[0] <= 1e3 <= frequency[-1]:
        raise PostError("the sweep does not hold 1 kHz")
    return float(np.interp(1e3, frequency, np.abs(current) / (2 * math.pi * frequency)))


def figures(probes, tuning, vcb):
    drive = probes["v(drive_p)"] - probes["v(drive_n)"]
    if np.any(drive == 0):
        raise PostError("the conductance probes had no drive")
    conductance = {name: (probes[f"i(v{name}_p)"] - probes[f"i(v{name}_n)"]) / drive for name in ("r1", "r2", "rb")}
    if np.any(conductance["rb"] == 0):
        raise PostError("R_B has no conductance")
    result = {}
    for k, (label, (frequency, response, current)) in enumerate(zip(TUNING, tuning)):
        f0, q = centre_and_q(frequency, response)
        result[f"f0_{label}_hz"] = f0
        result[f"f0_ideal_{label}_hz"] = conductance["r1"][k] / (2 * math.pi * UNITS * unit_capacitance(frequency, current))
        result[f"q_{label}"] = q
        result[f"q_ideal_{label}"] = 1 / (2 - conductance["r2"][k] / conductance["rb"][k])
    result["q_error_pct"] = 100 * (result["q_mid"] / result["q_ideal_mid"] - 1)
    for label, (frequency, response, _) in zip(VCB, vcb):
        result[f"q_vcb_{label}"] = centre_and_q(frequency, response)[1]
    result["idd_ua"] = -probes["i(vsup)"][TUNING.index("mid")] * 1e6
    return result


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    probes = read_probes(folder / "biquad_op.txt", len(TUNING))
    tuning = [read_response(folder / f"biquad_tuning{k}.dat") for k in range(len(TUNING))]
    vcb = [read_response(folder / f"biquad_vcb{k}.dat") for k in range(len(VCB))]
    for name, value in figures(probes, tuning, vcb).items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"biquad_post: {error}")
