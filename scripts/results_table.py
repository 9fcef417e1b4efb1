#!/usr/bin/env python3
"""Write the table of every row at every corner from one signoff run's values.csv."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path


def rows_of(path, seen=()):
    """Every [[spec]] row of a configuration and the files it includes, by name, the including file last."""
    path = Path(path)
    if path in seen:
        raise SystemExit(f"{path}: included twice")
    data = tomllib.loads(path.read_text())
    rows = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows |= rows_of(name, (*seen, path))
    for row in data.get("spec", []):
        rows[row["name"]] = rows.get(row["name"], {}) | row
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise SystemExit(f"row {row['name']} has no limit")


def figure_text(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--values", required=True, help="values.csv of a signoff run")
    parser.add_argument("--corners", default="tt,slow,fast")
    args = parser.parse_args()

    rows = rows_of(args.config)
    corners = args.corners.split(",")
    found = {}
    with open(args.values, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SystemExit(f"{args.values}: not a values table")
        for line in reader:
            name = line["row"]
            if name not in rows:
                raise SystemExit(f"{args.values}: row {name} is not in {args.config}")
            where = line["where"].replace(",", " ").split()[0]
            if where not in corners:
                raise SystemExit(f"{args.values}: row {name} at an unknown corner {line['where']!r}")
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"{args.values}: row {name} has no number: {line['value']!r}")
            entry = found.setdefault(name, {"unit": line["unit"], "statistic": "", "values": {}})
            if "sigma" in line["where"]:
                entry["statistic"] = line["where"].split(",", 1)[1].strip()
            entry["values"].setdefault(where, []).append(value)
    if not found:
        raise SystemExit(f"{args.values}: no figures")

    out = ["| Row | About | Limit | Unit | " + " | ".join(corners) + " |",
           "|---|---|---|---|" + "---|" * len(corners)]
    for name, row in rows.items():
        entry = found.get(name)
        if entry is None:
            continue
        about = row.get("about", "").replace("|", "/")
        if row.get("stretch"):
            about += " (stretch)"
        if entry["statistic"]:
            about += f" ({entry['statistic']})"
        cells = [figure_text(entry["values"][corner]) if corner in entry["values"] else "" for corner in corners]
        out.append(f"| {name} | {about} | {limit_text(row)} | {entry['unit']} | " + " | ".join(cells) + " |")
    missing = [name for name in rows if name not in found]
    sys.stdout.write("\n".join(out) + "\n")
    if missing:
        sys.stdout.write("\nRows with no figure in this run: " + ", ".join(missing) + ".\n")


if __name__ == "__main__":
    main()
