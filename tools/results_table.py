#!/usr/bin/env python3
"""Writes the README's results table (markdown) from the spec/table.md and spec/values.csv that
signoff left for each configuration. A configuration may be followed by the spec folders to read;
with none, build/signoff/NAME/spec of its last `signoff run` is read. Run it from the project's root."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["row", "limit", "worst", "at", "bench", "netlist", "status"]


class TableError(ValueError):
    pass


def read_config(path, seen=()):
    """The configuration's name and its [[spec]] rows, those of included files first."""
    path = Path(path)
    if path.resolve() in seen:
        raise TableError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    included = config.get("include", [])
    rows, cells = [], [config.get("library", {})] + config.get("cell", [])
    for other in [included] if isinstance(included, str) else included:
        _, more, more_cells = read_config(other, (*seen, path.resolve()))
        rows += more
        cells += more_cells
    rows += config.get("spec", [])
    return config.get("name", path.stem), rows, cells


def split_row(line):
    if not (line.startswith("|") and line.rstrip().endswith("|")):
        raise TableError(f"not a table row: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def read_table(folder):
    """{row text: its cells} from spec/table.md."""
    lines = [line for line in (Path(folder) / "table.md").read_text().split("\n") if line.strip()]
    if len(lines) < 2 or split_row(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise TableError(f"{folder}/table.md does not start with the header {' | '.join(TABLE_HEADER)}")
    found = {}
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(TABLE_HEADER):
            raise TableError(f"{folder}/table.md: {len(cells)} cells in {line!r}")
        row = dict(zip(TABLE_HEADER, cells))
        if row["Row"] in found:
            raise TableError(f"{folder}/table.md holds the row {row['Row']!r} twice")
        found[row["Row"]] = row
    return found


def read_values(folder):
    """{row name: the netlists that its values came from} from spec/values.csv."""
    with open(Path(folder) / "values.csv", newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != VALUES_HEADER:
        raise TableError(f"{folder}/values.csv does not start with the header {','.join(VALUES_HEADER)}")
    netlists = {}
    for line in table[1:]:
        if len(line) != len(VALUES_HEADER):
            raise TableError(f"{folder}/values.csv: {len(line)} fields in {','.join(line)!r}")
        netlists.setdefault(line[0], set()).add(line[4])
    return netlists


def limit_text(row):
    bars = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(bars) or "no limit"


def netlist_words(kinds, cells):
    """schematic, or the extracted layout; kind models calls a netlist other than the schematic
    'configured', which is an extracted layout unless a cell is given a netlist of its own."""
    given = any("netlist" in cell for cell in cells)
    words = {"schematic": "schematic", "layout": "extracted layout",
             "configured": "configured netlist" if given else "extracted layout"}
    if unknown := kinds - words.keys():
        raise TableError(f"values.csv names the netlist {' '.join(sorted(unknown))}")
    return ", ".join(sorted(words[kind] for kind in kinds))


def subcircuit(text, cell):
    """The lines from .subckt CELL to its .ends, or None."""
    match = re.search(rf"(?ms)^\.subckt {re.escape(cell)} .*?^\.ends\b[^\n]*", text)
    return match.group(0) if match else None


def extracted_cells(folder, bench, cells):
    """The drawn cells whose extracted netlist, as signoff wrote it to the configuration's netlists
    folder, is what every run of the bench simulated. signoff's values.csv calls such a run's
    netlist the schematic when any other block is still simulated from its schematic."""
    runs = sorted((Path(folder) / bench).glob("*/cells.spice"))
    found = []
    for cell in cells:
        name = cell.get("name")
        if not name or not cell.get("layout"):
            continue
        netlist = Path(folder).parent / "netlists" / f"{name}.spice"
        if not netlist.is_file():
            raise TableError(f"{name} is drawn, but {netlist} holds no extracted netlist")
        body = subcircuit(netlist.read_text(), name)
        if body is None:
            raise TableError(f"{netlist} defines no subcircuit {name}")
        held = [body in run.read_text() for run in runs]
        if any(held) and not all(held):
            raise TableError(f"only some runs of {bench} simulate the extracted {name}")
        if held and all(held):
            found.append(name)
    return found


def results(config_path, folders):
    name, rows, cells = read_config(config_path)
    folders = folders or [Path("build/signoff") / name / "spec"]
    texts = {}
    for row in rows:
        text = row.get("about") or row["name"]
        if text in texts:
            raise TableError(f"{config_path}: rows {texts[text]['name']} and {row['name']} share the text {text!r}")
        texts[text] = row
    found, netlists = {}, {}
    for folder in folders:
        for text, cells_of_row in read_table(folder).items():
            if text not in texts:
                raise TableError(f"{folder}/table.md holds {text!r}, which is no row of {config_path}")
            if text in found:
                raise TableError(f"{text!r} is in more than one of the folders given for {config_path}")
            found[text] = cells_of_row
        for row, kinds in read_values(folder).items():
            netlists.setdefault(row, set()).update(kinds)
    lines = []
    for text, row in texts.items():
        bench = row.get("figure", "").rpartition(".")[0]
        if text not in found:
            lines.append([text, limit_text(row) + f" {row.get('unit', '')}".rstrip(), "", "", bench, "", "not run"])
            continue
        cells_of_row = found[text]
        unit = f" {cells_of_row['Unit']}" if cells_of_row["Unit"] else ""
        worst = cells_of_row["Worst"] + unit if cells_of_row["Worst"] else ""
        if worst and row["name"] not in netlists:
            raise TableError(f"values.csv gives no value of {row['name']}, which table.md gives as {worst}")
        netlist = netlist_words(netlists[row["name"]], cells) if worst else ""
        if netlist == "schematic":
            drawn = [name for folder in folders for name in extracted_cells(folder, bench, cells)]
            if drawn:
                netlist = f"schematic, {', '.join(sorted(set(drawn)))} extracted"
        status = cells_of_row["Status"].replace(" on the schematic", "")
        lines.append([text, cells_of_row["Limit"] + unit, worst, cells_of_row["Where"], bench, netlist, status])
    return lines


def markdown(lines):
    escape = lambda cell: cell.replace("|", r"\|")
    return "\n".join(["| " + " | ".join(COLUMNS) + " |", "|---" * len(COLUMNS) + "|"]
                     + ["| " + " | ".join(map(escape, line)) + " |" for line in lines]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("paths", nargs="+", metavar="CONFIG [SPEC_FOLDER ...]")
    args = parser.parse_args()
    if not args.paths[0].endswith(".toml"):
        raise TableError("the first argument must be a configuration (.toml)")
    groups = []
    for path in args.paths:
        if path.endswith(".toml"):
            groups.append((path, []))
        else:
            groups[-1][1].append(Path(path))
    lines = [line for config, folders in groups for line in results(config, folders)]
    sys.stdout.write(markdown(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"results_table: {error}")
