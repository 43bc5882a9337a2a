#!/usr/bin/env python3
"""Plots dV at the master and at the slave against time from a tune run's tune.dat."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tune_post  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a tune run (tune.dat and run.log)")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    folder = Path(args.run)
    parameters = tune_post.read_parameters((folder / "run.log").read_text(errors="replace"))
    waves = tune_post.read_waves(folder / "tune.dat")
    keep = waves["time"] <= parameters["toff"]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    if "tcut" in parameters:
        axis.axvspan(parameters["tcut"] * 1e3, parameters["tback"] * 1e3, color="0.88", label="reference cut")
    axis.plot(waves["time"][keep] * 1e3, waves["dvm"][keep] * 1e3, label="master (vcf - vcg)", linewidth=0.8)
    axis.plot(waves["time"][keep] * 1e3, waves["dvs"][keep] * 1e3, label="slave (vcfs - vcg)", linewidth=1.2)
    axis.set_xlabel(f"time (ms), rst released at {parameters['trel'] * 1e3:g} ms")
    axis.set_ylabel("dV (mV)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
