#!/usr/bin/env python3
"""Print the README's results table from a signoff run's values.csv and the locked limits."""
import argparse
import csv
import sys
import tomllib
from collections import defaultdict

# benches whose circuit holds the drawn core, which is simulated from its extraction
CORE_BENCHES = {"function", "sensitivity", "pce", "stress", "rail", "core"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/harvester/spec/values.csv")
    parser.add_argument("--limits", default="signoff/harvester.limits.toml")
    parser.add_argument("--run", required=True, help="name of the run that made the figures")
    args = parser.parse_args(argv)

    with open(args.limits, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    figures = defaultdict(list)
    try:
        with open(args.values, newline="") as handle:
            for record in csv.DictReader(handle):
                figures[record["row"]].append(record)
    except OSError as error:
        sys.exit(f"results_table: {error}")

    print("| row | limit | figure | status | where | source | run |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        limit = (f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}") + f" {row['unit']}"
        if row.get("stretch"):
            limit += " (stretch)"
        records = [r for r in figures.get(row["name"], []) if r["value"] not in ("", "nan")]
        if not records:
            print(f"| {row['name']} | {limit} | not measured | open | | | see signoff/pending |")
            continue
        pick = min if "min" in row else max
        worst = pick(records, key=lambda r: float(r["value"]))
        value = float(worst["value"])
        met = value >= row["min"] if "min" in row else value <= row["max"]
        where = worst["where"]
        if len(records) > 1 and all(float(r["value"]) == value for r in records):
            where = "every corner"
        source = worst["netlist"]
        if row["figure"].split(".")[0] in CORE_BENCHES and source == "schematic":
            source = "extracted core, other blocks schematic"
        elif source == "layout":
            source = "extracted layout"
        print(f"| {row['name']} | {limit} | {value:.4g} | {'met' if met else 'missed'} | {where} | {source} | {args.run} |")


if __name__ == "__main__":
    main()
