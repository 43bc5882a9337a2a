#!/usr/bin/env python3
"""Shares of the slave's output noise by device group, from the integrated noise that ngspice printed."""
import math
import os
import re
import sys
from pathlib import Path

# the core by instance name on the schematic, by device kind in its extracted netlist (x0, x1, ...)
GROUPS = (
    ("mrc", re.compile(r"^xcore\.(xr(?!s[ms])|x\d+\.msky130_fd_pr__nfet_01v8_lvt$)")),
    ("sum_resistors", re.compile(r"^xcore\.(xrs[ms]|x\d+\.r(body|head)$)")),
    ("switches", re.compile(r"^xcore\.(x[sh]|x\d+\.msky130_fd_pr__[np]fet_01v8$)")),
    ("opamps", re.compile(r"^x(slave|master)\.")),
    ("bias", re.compile(r"^xbias\.")),
)
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# a device inside a subcircuit is named KIND.PATH, one at the top level by its own name
DEVICE = re.compile(r"^onoise_total[._](?:[a-z]\.)?(\S+)$")
PARTS = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(1overf|thermal)$")


def shares(text):
    total, groups, other = None, {name: 0.0 for name, _ in GROUPS}, 0.0
    for line in text.split("\n"):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line in the noise report: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        if name == "onoise_total":
            if total is not None:
                raise ValueError("the noise report gives onoise_total twice")
            total = value
            continue
        device = DEVICE.match(name)
        if not device:
            continue
        path = device.group(1)
        if PARTS.search(path):
            continue
        for group, pattern in GROUPS:
            if pattern.search(path):
                groups[group] += value
                break
        else:
            other += value
    if not total or total <= 0:
        raise ValueError("no integrated output noise found")
    counted = sum(groups.values()) + other
    if abs(counted - total) > 0.02 * total:
        raise ValueError(f"device contributions add to {counted:.4g} V2, not the total {total:.4g} V2")
    return {f"{name}_pct": 100 * value / total for name, value in groups.items()} | {"other_pct": 100 * other / total}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    for name, value in shares((folder / "noise_parts.txt").read_text()).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"noise_post: {error}")
