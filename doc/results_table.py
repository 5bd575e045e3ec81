"""Prints the README's table of results from a sign-off run: its own table (spec/table.md) for the worst
figure and the status of each row, and its values (spec/values.csv) for the spread at each corner."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")


def rows(config):
    """Names of the rows of a configuration and of the limits it includes, keyed by what each is about."""
    found = {}
    settings = tomllib.loads(config.read_text())
    paths = [ROOT / settings["include"]] if "include" in settings else []
    for path in paths + [config]:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["about"]] = row["name"]
    return found


def signoff_table(path, config):
    """Worst figure, its place and the status of each row, keyed by the row's name."""
    names = rows(config)
    table = {}
    for line in Path(path).read_text().splitlines()[2:]:
        # a pipe inside a cell, as in |Vds|, is escaped in the table
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            raise ValueError(f"{path}: cannot read the line {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        if about not in names:
            raise ValueError(f"{path}: no row is about {about!r}")
        table[names[about]] = {"limit": f"{limit} {unit}".strip(), "worst": f"{worst} {unit}".strip() if worst else "",
                               "where": where, "status": status}
    return table


def spreads(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    return values


def spread_text(numbers):
    if not numbers:
        return ""
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the run's spec results, for example build/signoff/lysen_trip/spec")
    parser.add_argument("config", help="its configuration, for example signoff/lysen_trip.toml")
    args = parser.parse_args()
    table = signoff_table(Path(args.run) / "table.md", Path(args.config))
    values = spreads(Path(args.run) / "values.csv")
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Worst | Where | Sign-off |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|---|")
    for name, row in table.items():
        cells = [spread_text(values.get((name, corner), [])) for corner in CORNERS]
        print(f"| {name} | {row['limit']} | " + " | ".join(cells) + f" | {row['worst']} | {row['where']} | {row['status']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
