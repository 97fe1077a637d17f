#!/usr/bin/env python3
"""Datasheet table of every specification row from a sign-off output folder."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
COLUMNS = ["Row", "Description", "Limit", "Worst", "Where", "Unit", "Margin", "Status", "Source"]
NOT_RUN = "not run"


class TableError(Exception):
    pass


def load_config(path, root=ROOT, seen=None):
    """Rows, benches and drawn cells of a configuration, the rows of its includes first."""
    seen = set() if seen is None else seen
    full = root / path
    if full in seen:
        raise TableError(f"{path} is included twice")
    seen.add(full)
    try:
        data = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    rows, benches, drawn = [], {}, set()
    included = data.get("include", [])
    for one in [included] if isinstance(included, str) else included:
        more_rows, more_benches, more_drawn = load_config(one, root, seen)
        rows += more_rows
        benches |= more_benches
        drawn |= more_drawn
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise TableError(f"{path}: a [[spec]] row without name or figure")
        rows.append(row)
    benches |= {bench["name"]: bench for bench in data.get("bench", [])}
    drawn |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return rows, benches, drawn


def deck_cells(deck, root=ROOT, seen=None):
    """Subcircuit names instantiated by a deck and the files that it includes."""
    seen = set() if seen is None else seen
    path = root / deck
    if path in seen:
        return set()
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"deck {deck}: {error}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".include", ".inc"):
            found |= deck_cells(words[1].strip("'\""), root, seen)
        elif words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names:
                found.add(names[-1].lower())
    return found


def bench_cells(bench, root=ROOT):
    if bench.get("deck"):
        return deck_cells(bench["deck"], root)
    cells = bench.get("cell", [])
    return {cells} if isinstance(cells, str) else set(cells)


def extracted_in_run(spec, bench_name):
    """Cells that the run folder's decks of a bench took from their layout, or None without decks."""
    found = None
    for path in sorted(Path(spec).glob(f"{bench_name}/*/cells.spice")):
        found = found or set()
        found |= set(re.findall(r"^\* (\w+), extracted by", path.read_text(), re.M))
    return found


def source_of(row, benches, drawn, root=ROOT, spec=None):
    bench_name = row["figure"].rpartition(".")[0]
    if bench_name == "model":
        return "model"
    if bench_name not in benches:
        raise TableError(f"row {row['name']}: no [[bench]] {bench_name}")
    bench = benches[bench_name]
    if bench.get("no_corners"):
        return "flow" if "flow/" in bench.get("command", "") else "logic"
    source = "extracted core" if bench_cells(bench, root) & drawn else "schematic"
    # a run with --schematic leaves the drawn cells out of its decks
    extracted = extracted_in_run(spec, bench_name) if spec else None
    if extracted is not None and not extracted & drawn:
        source = "schematic"
    # the agreement bench runs the model beside the transistors
    if row["figure"] == "agree.mean_gap":
        return f"model against {source}"
    return source


def read_values(path):
    """{row: [(value, where)]} from a values.csv, in the order of its lines."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise TableError(f"{path}, line {number}: {len(line)} fields instead of {len(VALUES_HEADER)}")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise TableError(f"{path}, line {number}: needs a row, a place and a finite value")
        values.setdefault(name, []).append((value, where, unit))
    return values


def read_table(path):
    """[(description, worst, where, status)] from a table.md."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    lines = text.splitlines()

    def cells(line):
        return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise TableError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        found = cells(line)
        if len(found) != len(TABLE_HEADER):
            raise TableError(f"{path}, line {number}: {len(found)} columns instead of {len(TABLE_HEADER)}")
        rows.append((found[0], found[2], found[4], found[7]))
    return rows


def margin(row, value):
    """(margin, bar): the distance inside the nearer limit, negative outside."""
    bars = [(value - row["min"], row["min"])] if "min" in row else []
    bars += [(row["max"] - value, row["max"])] if "max" in row else []
    if not bars:
        raise TableError(f"row {row['name']} has no min or max")
    return min(bars, key=lambda pair: pair[0])


def limit_text(row):
    if "min" not in row and "max" not in row:
        return "no limit"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def entry(row, values, table, source):
    """The cells of one row of the datasheet table."""
    unit = row.get("unit", "")
    cells = {"Row": row["name"], "Description": row.get("about", ""), "Limit": limit_text(row),
             "Unit": unit, "Source": source, "Worst": "", "Where": "", "Margin": ""}
    stretch = " (stretch)" if row.get("stretch") else ""
    found = values.get(row["name"], [])
    if not found:
        cells["Status"] = NOT_RUN + stretch
        return cells
    for _, _, printed in found:
        if printed != unit:
            raise TableError(f"row {row['name']}: unit {printed!r} in the values against {unit!r} in the row")
    if "min" not in row and "max" not in row:
        numbers = [value for value, _, _ in found]
        cells.update(Worst=f"{min(numbers):.5g} to {max(numbers):.5g}", Status="measured" + stretch)
        return cells
    value, where, _ = min(found, key=lambda one: margin(row, one[0])[0])
    distance, bar = margin(row, value)
    shown = f"{distance:.4g} {unit}".strip()
    if bar != 0 and "db" not in unit.lower():
        shown += f" ({100 * distance / abs(bar):.3g} %)"
    cells.update(Worst=f"{value:.5g}", Where=where, Margin=shown, Status=("met" if distance >= 0 else "missed") + stretch)
    matches = [line for line in table if line[0] == (row.get("about") or row["name"])]
    if not matches:
        raise TableError(f"row {row['name']} has values but no line in table.md")
    _, worst, place, status = matches[0]
    table.remove(matches[0])
    if worst != cells["Worst"] or place != where or not status.startswith(cells["Status"].split()[0]):
        raise TableError(f"row {row['name']}: table.md gives {worst} at {place}, {status}, "
                         f"the values {cells['Worst']} at {where}, {cells['Status']}")
    return cells


def build(rows, benches, drawn, values_path, table_path, root=ROOT, spec=None):
    values = read_values(values_path)
    table = read_table(table_path)
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"{values_path}: rows that the configuration does not have: {', '.join(unknown)}")
    return [entry(row, values, table, source_of(row, benches, drawn, root, spec)) for row in rows]


def rst_cell(text):
    return text.replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`").replace("|", "\\|")


def render(entries, heading):
    lines = [heading, "", ".. list-table:: Specification rows", "   :header-rows: 1", ""]
    for cells in [dict(zip(COLUMNS, COLUMNS)), *entries]:
        for position, column in enumerate(COLUMNS):
            text = rst_cell(cells[column])
            lines.append(f"   {'*' if position == 0 else ' '} - {text}".rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="sign-off output folder holding spec/values.csv and spec/table.md")
    parser.add_argument("--run", required=True, help="name of the run, for the first line")
    parser.add_argument("--config", default="signoff/modulator.toml")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet_table.rst"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        rows, benches, drawn = load_config(args.config)
        entries = build(rows, benches, drawn, folder / "spec" / "values.csv", folder / "spec" / "table.md",
                        spec=folder / "spec")
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    command = shlex.join(["python3", "doc/datasheet_table.py", *(sys.argv[1:] if argv is None else argv)])
    heading = f".. Generated by {command} from the run folder {args.folder}, {args.run}; do not edit."
    Path(args.output).write_text(render(entries, heading))
    return 0


if __name__ == "__main__":
    sys.exit(main())
