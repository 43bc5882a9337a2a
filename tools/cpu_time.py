#!/usr/bin/env python3
"""Points, Newton iterations and CPU time of one transient, from ngspice's own accounting in its log."""
import re
import sys
from pathlib import Path

ACCOUNTS = (
    ("iterations", r"Transient iterations"),
    ("points", r"Transient timepoints"),
    ("cpu_s", r"Transient analysis time"),
)


def accounting(text):
    found = {}
    for name, label in ACCOUNTS:
        values = re.findall(rf"(?m)^{label}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise ValueError(f"the log gives {len(values)} lines of '{label}', not one")
        found[name] = float(values[0])
    if found["points"] <= 0:
        raise ValueError("the transient has no time points")
    found["iterations_per_point"] = found["iterations"] / found["points"]
    found["cpu_min"] = found["cpu_s"] / 60
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_time.py RUN_LOG")
    for name, value in accounting(Path(sys.argv[1]).read_text(errors="replace")).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_time: {error}")
