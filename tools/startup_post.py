#!/usr/bin/env python3
"""Figures of the startup bench from the measures that its deck wrote (startup_measures.txt): the
reference current after each supply ramp against its forced start, and the worse of the two."""
import os
import sys
from pathlib import Path

from bench_files import BenchFileError, read_figures

MEASURES = ("iref_fast", "iref_slow", "iref_forced", "idd_forced", "ipd_forced")

PostError = BenchFileError


def read_measures(path):
    return read_figures(path, MEASURES)


def figures(measures):
    forced = measures["iref_forced"]
    if forced == 0:
        raise PostError("the forced start gives no reference current")
    fast = 100 * (measures["iref_fast"] / forced - 1)
    slow = 100 * (measures["iref_slow"] / forced - 1)
    # a reference that never starts reads -100
    return {
        "iref_error_pct": slow if abs(slow) > abs(fast) else fast,
        "fast_error_pct": fast,
        "slow_error_pct": slow,
        "iref_ua": forced * 1e6,
        "idd_ua": measures["idd_forced"] * 1e6,
        "ipd_na": measures["ipd_forced"] * 1e9,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(read_measures(folder / "startup_measures.txt")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"startup_post: {error}")
