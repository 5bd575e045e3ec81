"""Prints the README's table of results from the figures of a sign-off run (spec/values.csv)."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")


def limits(path):
    rows = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        rows[row["name"]] = row
    return rows


def judged(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"at most {row['max']:g}{unit}" if "max" in row else f"at least {row['min']:g}{unit}"


def table(values_path, limits_path, run):
    rows = limits(limits_path)
    found = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault((record["row"], corner), []).append((float(record["value"]), record["netlist"]))
    lines = [f"Figures of {run}, from the schematic: the worst value at each corner over every condition and "
             "sample, or for a row judged on 3 sigma the worse end of the mean plus or minus 3 sigma (sample "
             "standard deviation, as computed here). Not run means that no bench printed the figure.",
             "", "| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, row in rows.items():
        cells = []
        for corner in CORNERS:
            if row.get("corners") and corner not in row["corners"]:
                cells.append("")
                continue
            values = found.get((name, corner))
            if not values:
                cells.append("not run")
                continue
            if row.get("statistic") == "3sigma" and len(values) > 1:
                numbers = [value for value, _ in values]
                mean = sum(numbers) / len(numbers)
                sigma = (sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1)) ** 0.5
                bounds = (mean - 3 * sigma, mean + 3 * sigma)
                worst = max(bounds, key=lambda value: (not judged(row, value), abs(value)))
                cells.append(f"{worst:.4g} (3 sigma) {'met' if judged(row, worst) else 'unmet'}")
                continue
            worst = max(values, key=lambda item: (not judged(row, item[0]), abs(item[0])))[0]
            cells.append(f"{worst:.4g} {'met' if judged(row, worst) else 'unmet'}")
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "lysen_trip.limits.toml"))
    parser.add_argument("--own", default=str(ROOT / "signoff" / "lysen_trip.toml"))
    args = parser.parse_args()
    print(table(args.values, args.limits, args.run))
    print()
    print(table(args.values, args.own, args.run).split("\n", 2)[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
