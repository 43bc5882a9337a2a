"""Readers for what the benches' decks write: name = value lists and wrdata tables."""
import math
import re
from pathlib import Path

import numpy as np


class BenchFileError(ValueError):
    pass


def parse_figures(text, names, source, select=None):
    """Every name = value line of text as a float; each of names must be there. With select, a
    pattern for the names, other lines are passed over; without it, nothing else may be there."""
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match and (select is None or re.fullmatch(select, match.group(1))):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchFileError(f"{source}: {line.strip()!r} is not a number") from None
        elif select is None and line.strip():
            raise BenchFileError(f"{source}: unexpected line {line.strip()!r}")
    if missing := [name for name in names if name not in found]:
        raise BenchFileError(f"{source} gives no {' '.join(missing)}")
    if not all(map(math.isfinite, found.values())):
        raise BenchFileError(f"{source} holds a value that is not finite")
    return found


def read_figures(path, names):
    """Every name = value line of path as a float; each of names must be there, nothing else may."""
    return parse_figures(Path(path).read_text(), names, path)


def read_frequency_table(path, columns, least_rows=10):
    """A wrdata table of an ac run: a frequency column then the columns given, with a header."""
    lines = Path(path).read_text().split("\n")
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise BenchFileError(f"{path} does not start with a frequency column")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchFileError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < least_rows:
        raise BenchFileError(f"{path} holds too few rows or not {columns} columns")
    if not np.all(np.isfinite(data)):
        raise BenchFileError(f"{path} holds values that are not finite")
    return data
