#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
README_MARK = "results table"
DATASHEET_MARK = "results by corner"


class TableError(RuntimeError):
    pass


# RUN FOLDER

def read_table(path):
    """Rows of signoff's spec/table.md as dicts keyed by its column names."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: no table rows")

    def cells(number, line):
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"{path}:{number}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if cells(1, lines[0]) != COLUMNS:
        raise TableError(f"{path}:1: columns {cells(1, lines[0])} are not {COLUMNS}")
    if not all(re.fullmatch(r"-{3,}", cell) for cell in cells(2, lines[1])) or len(cells(2, lines[1])) != len(COLUMNS):
        raise TableError(f"{path}:2: not the separator line of the table")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        values = cells(number, line)
        if len(values) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(values)} cells, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, values))
        if not row["Row"] or not row["Limit"] or not row["Status"]:
            raise TableError(f"{path}:{number}: a row without its name, limit or status")
        if row["Worst"]:
            number_of(row["Worst"], f"{path}:{number}")
        rows.append(row)
    return rows


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not finite")
    return value


def read_report(path, rows):
    """Names of the spec rows from report.json, one for each table row, checked against the table.

    A stretch row has no spec item, only a figure, so stretch rows take the figures that no
    item names, in the same order.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        items = list(report["checks"]["spec"]["items"])
        figures = dict(report["figures"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec items or figures ({error})") from None
    itemised = {item.get("name") for item in items}
    stretch = [(name[len("spec."):], value) for name, value in figures.items()
               if name.startswith("spec.") and name[len("spec."):] not in itemised]
    names = []
    for row in rows:
        label = row["Row"]
        if row["Status"].endswith("(stretch)"):
            if not stretch:
                raise TableError(f"{path}: no figure left for the stretch row {label!r}")
            name, value = stretch.pop(0)
            if not row["Worst"] or not math.isclose(float(value), number_of(row["Worst"], label), rel_tol=1e-3, abs_tol=1e-3):
                raise TableError(f"{path}: figure {name} is {value}, the table says {row['Worst']!r} for {label!r}")
            names.append(name)
            continue
        if not items:
            raise TableError(f"{path}: no spec item left for the row {label!r}")
        item = items.pop(0)
        name, text = item.get("name"), item.get("text", "")
        if not name:
            raise TableError(f"{path}: a spec item without a name")
        if row["Worst"]:
            found = re.match(r"\s*([-+0-9.eE]+)\s", text)
            if not found:
                raise TableError(f"{path}: item {name} gives no figure for the row {label!r}")
            worst = number_of(row["Worst"], label)
            if not math.isclose(float(found[1]), worst, rel_tol=1e-3, abs_tol=1e-3):
                raise TableError(f"{path}: item {name} says {found[1]}, the table {row['Worst']}, for {label!r}")
            if f" at {row['Where']}" not in text:
                raise TableError(f"{path}: item {name} is not at {row['Where']} as the table says")
        names.append(name)
    if items or stretch:
        left = [item.get("name") for item in items] + [name for name, _ in stretch]
        raise TableError(f"{path}: rows {left} are not in the table")
    return names


def read_values(path):
    """Every judged value of the run, keyed by row name and corner."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        need = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise TableError(f"{path}: columns {reader.fieldnames} lack {sorted(need)}")
        values = {}
        for number, record in enumerate(reader, start=2):
            if not record["row"] or not record["where"]:
                raise TableError(f"{path}:{number}: a value without its row or corner")
            corner, *settings = record["where"].split()
            value = number_of(record["value"], f"{path}:{number}")
            # a supply or temperature away from the corner's own is shown beside the value
            moved = tuple(token for token in settings if token.split("=")[0] in ("vdd", "temp"))
            values.setdefault(record["row"], {}).setdefault(corner, []).append((value, moved))
    if not values:
        raise TableError(f"{path}: no values")
    return values


# TABLES

def figure(value):
    text = f"{value:.4g}"
    return "0" if text in ("0", "-0") else text


def corner_cell(limit, values):
    """The corner's worst value for a bound row, its range for a row without one.

    values are (value, settings) pairs; the settings of the worst value follow it in parentheses.
    """
    if limit.startswith("at least"):
        worst = min(values, key=lambda pair: pair[0])
    elif limit.startswith("at most"):
        worst = max(values, key=lambda pair: pair[0])
    elif limit == "no limit":
        low, high = min(value for value, _ in values), max(value for value, _ in values)
        if low != high:
            return f"{figure(low)} to {figure(high)}"
        worst = values[0]
    else:
        raise TableError(f"limit {limit!r} is neither 'at least', 'at most' nor 'no limit'")
    value, settings = worst
    return figure(value) + (f" ({', '.join(settings)})" if settings else "")


def readme_block(rows, label):
    lines = [
        f"Generated by `tools/results_table.py` from the `spec/table.md` of {label}.",
        "",
        "| " + " | ".join(COLUMNS) + " |",
        "|" + "---|" * len(COLUMNS),
    ]
    lines += ["| " + " | ".join(row[column] for column in COLUMNS) + " |" for row in rows]
    return lines


def datasheet_block(rows, names, values, label, corners=CORNERS):
    unknown = sorted({corner for row in values.values() for corner in row} - set(corners))
    if unknown:
        raise TableError(f"values at corners {unknown}, which the table has no column for")
    lines = [
        f"Generated by `tools/results_table.py` from the `spec/table.md`, `spec/values.csv` and `report.json` of {label}.",
        "A cell is the worst value at that corner over the row's samples and settings; a row without a limit gives its range.",
        "",
        "| Parameter | Limit | " + " | ".join(corners) + " | Unit | Status |",
        "|" + "---|" * (len(corners) + 4),
    ]
    for row, name in zip(rows, names):
        measured = values.get(name, {})
        if row["Worst"] and not measured:
            raise TableError(f"row {name} has a worst figure in the table and no value in values.csv")
        cells = []
        for corner in corners:
            if corner in measured:
                cells.append(corner_cell(row["Limit"], measured[corner]))
            else:
                cells.append("not run" if measured else "not measured")
        lines.append(f"| {row['Row']} | {row['Limit']} | " + " | ".join(cells) + f" | {row['Unit']} | {row['Status']} |")
    return lines


def replaced(path, mark, block):
    """The file's text with block between its marker comments for mark, which must be there once each."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    text = path.read_text()
    begin, end = f"<!-- begin {mark} -->", f"<!-- end {mark} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{path} needs one '{begin}' line and, below it, one '{end}' line")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(block) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="README's results table and the datasheet's table by corner from a signoff run")
    parser.add_argument("run", help="the run's folder, holding report.json and spec/")
    parser.add_argument("--label", required=True, help="the run, as the tables name it")
    parser.add_argument("--readme", help="file with the results table's marker comments")
    parser.add_argument("--datasheet", help="file with the table by corner's marker comments")
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the label is empty")
    if not args.readme and not args.datasheet:
        parser.error("give --readme, --datasheet or both")
    run = Path(args.run)
    # both files are written only when both tables are made
    try:
        rows = read_table(run / "spec" / "table.md")
        texts = {}
        if args.readme:
            texts[args.readme] = replaced(args.readme, README_MARK, readme_block(rows, args.label))
        if args.datasheet:
            names = read_report(run / "report.json", rows)
            values = read_values(run / "spec" / "values.csv")
            block = datasheet_block(rows, names, values, args.label)
            texts[args.datasheet] = replaced(args.datasheet, DATASHEET_MARK, block)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
