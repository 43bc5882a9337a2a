#!/usr/bin/env python3
"""Spread of the match bench over fixed mismatch seeds: the deck that signoff wrote for a plain
run is rerun with the kit's mismatch switched on, one seed a run, and the master's f0 against the
slave's is summed up over the seeds."""
import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_files  # noqa: E402

POINTS = ("1k", "3k")
STAGES = tuple(f"cm_{side}_{stage}_mv" for side in ("master", "slave") for stage in "absg")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SpreadError(ValueError):
    pass


def seeded(deck, seed):
    """The deck with mismatch on and the given seed."""
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", deck, re.M):
        raise SpreadError("the deck has no .param MC_MM_SWITCH=0 to switch")
    if not re.search(r"^\.option\s+seed\s*=\s*\d+\s*$", deck, re.M):
        raise SpreadError("the deck has no .option seed")
    deck = re.sub(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", deck, flags=re.M)
    return re.sub(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", deck, flags=re.M)


def read_figures(text, source="log"):
    """Every figure that the match bench prints, as name: float; all must be there and finite."""
    names = [f"{figure}_{point}" for point in POINTS
             for figure in ("f0_master", "f0_slave", "f0_error_pct", "vcm_mv") + STAGES]
    try:
        return bench_files.parse_figures(text, names, source, select=r"(?:f0_|cm_|vcm_)\w+")
    except bench_files.BenchFileError as error:
        raise SpreadError(str(error)) from None


def spread(values):
    """Mean and sample standard deviation."""
    values = list(values)
    if len(values) < 2:
        raise SpreadError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summary(samples):
    """Figures over the seeds: f0 error mean, sigma and 3 sigma at each point, and the op-amps'
    output common mode against vcm."""
    result = {}
    for point in POINTS:
        mean, sigma = spread(sample[f"f0_error_pct_{point}"] for sample in samples)
        result[f"f0_error_mean_pct_{point}"] = mean
        result[f"f0_error_sigma_pct_{point}"] = sigma
        result[f"f0_error_3sigma_pct_{point}"] = abs(mean) + 3 * sigma
        offsets = [sample[f"{stage}_{point}"] - sample[f"vcm_mv_{point}"] for sample in samples for stage in STAGES]
        result[f"cm_offset_sigma_mv_{point}"] = spread(offsets)[1]
        result[f"cm_offset_worst_mv_{point}"] = max(offsets, key=abs)
    return result


def run_seed(deck_path, folder, seed):
    folder.mkdir(parents=True, exist_ok=True)
    for extra in deck_path.parent.glob("*.spice"):
        shutil.copy(extra, folder / extra.name)
    (folder / "run.sp").write_text(seeded(deck_path.read_text(), seed))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    if status != 0:
        raise SpreadError(f"ngspice failed on seed {seed}, see {folder / 'run.log'}")
    return read_figures(text, f"seed {seed}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path, help="run.sp of a plain signoff run of the match bench")
    parser.add_argument("out", type=Path)
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    seeds = range(1, args.seeds + 1)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        samples = list(pool.map(lambda seed: run_seed(args.deck, args.out / f"seed_{seed}", seed), seeds))
    for seed, sample in zip(seeds, samples):
        print(f"seed {seed}: " + " ".join(f"{name}={sample[name]:.5g}" for name in
                                          ("f0_error_pct_1k", "f0_error_pct_3k", "cm_master_a_mv_1k", "cm_slave_a_mv_1k")))
    for name, value in summary(samples).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, SpreadError) as error:
        sys.exit(f"match_spread: {error}")
