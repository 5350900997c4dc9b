#!/usr/bin/env python3
"""Write the datasheet's table of rows from the values that a whole signoff run left in spec/values.csv."""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
START = "<!-- rows: written by scripts/datasheet_table.py, do not edit -->"
END = "<!-- end of rows -->"

# what each bench simulates or runs
SOURCES = {
    "model": "model, parameters from block runs",
    "sequencer": "RTL and gate netlist, Icarus",
    "flow": "routed sequencer, OpenSTA",
}
DEFAULT_SOURCE = "transistors, extracted core"


class TableError(Exception):
    pass


def read_rows(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    rows = []
    path = Path(config)
    seen = set()
    while path is not None:
        if path in seen:
            raise TableError(f"{path} includes itself")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}")
        rows = data.get("spec", []) + rows
        path = Path(data["include"]) if "include" in data else None
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = re.split(r"[ ,]+", record["where"].strip())[0]
                values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    except (OSError, KeyError, ValueError, IndexError) as error:
        raise TableError(f"{path}: {error}")
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def read_worst(path):
    """signoff's judged figure of each row, which is the only record of a statistic over samples."""
    try:
        figures = json.loads(Path(path).read_text())["figures"]
    except (OSError, ValueError, KeyError) as error:
        raise TableError(f"{path}: {error}")
    return {key.split(".", 1)[1]: value for key, value in figures.items() if key.startswith("spec.")}


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {number(row['min'])}")
    if "max" in row:
        parts.append(f"max {number(row['max'])}")
    text = ", ".join(parts)
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    return text + (" (stretch)" if row.get("stretch") else "")


def spread(values):
    if not values:
        return "not run"
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def table(rows, values, worst, run):
    lines = [START, "", f"Figures from {run}.", "",
             "| row | limit | unit | tt | slow_cold | fast_hot | source |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        judged = row.get("corners", ["tt"] if row.get("samples") else CORNERS)
        cells = [spread(found.get(corner, [])) if corner in judged else "-" for corner in CORNERS]
        if row.get("statistic") and not found:
            if row["name"] not in worst:
                raise TableError(f"no figure for row {row['name']}")
            cells[0] = number(worst[row["name"]])
        if row.get("samples"):
            cells[0] += f" ({row.get('statistic', 'each')} of {row['samples']} samples)"
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} | "
                     f"{SOURCES.get(bench, DEFAULT_SOURCE)} |")
    lines += ["", END]
    return "\n".join(lines)


def write(datasheet, text):
    content = Path(datasheet).read_text()
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(content):
        raise TableError(f"{datasheet} has no rows section")
    Path(datasheet).write_text(pattern.sub(lambda _: text, content))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("report", help="report.json of the same run")
    parser.add_argument("--config", default="signoff/areta.toml")
    parser.add_argument("--run", required=True, help="the run that made the values, in words")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        write(args.datasheet, table(read_rows(args.config), read_values(args.values), read_worst(args.report), args.run))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
