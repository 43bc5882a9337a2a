#!/usr/bin/env python3
"""Prints the crossings table (reStructuredText) from the spec folders that `signoff sim` left for
each bench at each crossing. Each folder is given as CORNER=FOLDER, and the configurations name the
rows. Run it from the project's root."""
import argparse
import sys
from pathlib import Path

from results_table import TableError, read_config, read_table, read_values


def run_folder(argument, corners):
    corner, separator, folder = argument.partition("=")
    if not separator or not folder:
        raise TableError(f"{argument!r} is not CORNER=FOLDER")
    if corner not in corners:
        raise TableError(f"{argument!r} names a corner that is not one of {' '.join(corners)}")
    return corner, Path(folder)


def status_word(text):
    text = text.replace(" on the schematic", "").strip()
    if not text:
        raise TableError("a row has no status")
    return text


def crossings(configs, corners, runs):
    names, units = {}, {}
    for config in configs:
        _, rows, _ = read_config(config)
        for row in rows:
            text = row.get("about") or row["name"]
            if text in names and names[text]["name"] != row["name"]:
                raise TableError(f"rows {names[text]['name']} and {row['name']} share the text {text!r}")
            names[text] = row
    found = {}
    for corner, folder in runs:
        values = read_values(folder)
        for text, cells in read_table(folder).items():
            if text not in names:
                raise TableError(f"{folder}/table.md holds {text!r}, which is no row of the configurations")
            row = names[text]["name"]
            where = cells["Where"].split()
            if where and where[0] != corner:
                raise TableError(f"{folder}/table.md gives {row} at {cells['Where']}, in a run given as {corner}")
            if cells["Worst"] and row not in values:
                raise TableError(f"{folder}/values.csv gives no value of {row}, which table.md gives as {cells['Worst']}")
            if corner in found.setdefault(row, {}):
                raise TableError(f"{row} at {corner} is in more than one folder")
            found[row][corner] = cells
            unit = cells["Unit"] or names[text].get("unit", "")
            units.setdefault(row, (cells["Limit"], unit))
    lines = []
    for row, by_corner in found.items():
        limit, unit = units[row]
        figures, missed, other = [], [], []
        for corner in corners:
            if corner not in by_corner:
                figures.append("")
                other.append(f"not run at {corner}")
                continue
            cells = by_corner[corner]
            status = status_word(cells["Status"])
            figures.append(cells["Worst"])
            if status == "missed":
                missed.append(corner)
            elif status != "met":
                other.append(f"{status} at {corner}")
        words = ([f"missed at {', '.join(missed)}"] if missed else []) + other
        lines.append([row, f"{limit} {unit}".strip(), *figures, "; ".join(words) or "met"])
    if not lines:
        raise TableError("the runs hold no row")
    return lines


def restructured(header, lines):
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = lambda line: " ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
    return "\n".join([rule, text(header), rule, *map(text, lines), rule]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", required=True, help="configuration that holds the rows")
    parser.add_argument("--corner", action="append", required=True, help="crossing, in the table's column order")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER", help="a spec folder of signoff sim")
    args = parser.parse_args()
    if len(set(args.corner)) != len(args.corner):
        raise TableError("a corner is given twice")
    runs = [run_folder(argument, args.corner) for argument in args.runs]
    lines = crossings(args.config, args.corner, runs)
    sys.stdout.write(restructured(["row", "limit", *args.corner, "status"], lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"crossings_table: {error}")
