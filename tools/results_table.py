#!/usr/bin/env python3
"""Prints the README's results table from a sign-off run's spec/values.csv: one line a row of
signoff/dac8.toml (the specification's rows first, then the project's own), one column a
corner, each cell the worst figure signoff judged there (over samples and repeated prints) ('-' where the row is not judged or the
bench printed nothing). Usage: python3 tools/results_table.py build/signoff/dac8/spec/values.csv

With --datasheet RUN it prints the datasheet's table instead: per row, the least and the
largest figure over every corner and sample judged, the typical one (tt, no mismatch sample)
and how many figures there were; RUN names the run in each line (commit and command).
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def rows():
    """(name, about, bound, unit) of every [[spec]] row, the locked file's first."""
    found = []
    for path in ["signoff/dac8.limits.toml", "signoff/dac8.toml", *sorted(map(str, Path("signoff/blocks").glob("*.toml")))]:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            bound = " ".join(f"{'>=' if key == 'min' else '<='} {row[key]:g}" for key in ("min", "max") if key in row)
            found.append((row["name"], bound + (" (stretch)" if row.get("stretch") else ""), row.get("unit", ""),
                          "max" in row))
    return found


def datasheet(values_csv, run):
    figures = {}
    for line in csv.DictReader(open(values_csv)):
        figures.setdefault(line["row"], []).append((line["where"].strip(), float(line["value"])))
    print("| Row | Limit | Min | Typ (tt) | Max | Figures | Run |")
    print("|---|---|---|---|---|---|---|")
    for name, bound, unit, _ in rows():
        got = figures.get(name)
        if not got:
            print(f"| {name} | {bound} {unit} | - | - | - | 0 | not judged in this run |")
            continue
        values = [v for _, v in got]
        typ = next((f"{v:.4g}" for where, v in got if where == "tt"), "-")
        print(f"| {name} | {bound} {unit} | {min(values):.4g} | {typ} | {max(values):.4g} | {len(values)} | {run} |")


def main(values_csv):
    judged = {}
    for line in csv.DictReader(open(values_csv)):
        corner = line["where"].split(",")[0].strip()
        judged.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    print("| Row | Bound | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name, bound, unit, upper in rows():
        # the worst value at each corner (over samples, or over a bench's several prints)
        got = {c: (max if upper else min)(v) for c, v in judged.get(name, {}).items()}
        shown = [f"{got[c]:.4g}" if c in got else "-" for c in CORNERS]
        print(f"| {name} | {bound} {unit} | " + " | ".join(shown) + " |")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[2] == "--datasheet":
        datasheet(sys.argv[1], sys.argv[3])
    elif len(sys.argv) == 2:
        main(sys.argv[1])
    else:
        sys.exit("usage: tools/results_table.py VALUES_CSV [--datasheet RUN]")
