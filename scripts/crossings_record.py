#!/usr/bin/env python3
"""Write doc/crossings.md from one `signoff sim` run over the crossing corners."""
import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

def configuration(path, seen=()):
    """Corners, stretch rows and rows bound to named corners, of a configuration and every file it includes."""
    path = Path(path)
    if path in seen:
        raise SystemExit(f"{path}: included twice")
    data = tomllib.loads(path.read_text())
    corners = list(data.get("corner", []))
    stretch = {row["name"] for row in data.get("spec", []) if row.get("stretch")}
    bound = {row["name"]: row["corners"] for row in data.get("spec", []) if row.get("corners")}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_stretch, more_bound = configuration(name, (*seen, path))
        corners = more_corners + corners
        stretch |= more_stretch
        bound = more_bound | bound
    return corners, stretch, bound


def git(*words):
    return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", required=True, help="the corner names the run used, with commas")
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--status", type=int, required=True, help="signoff sim's exit status")
    parser.add_argument("--spec", required=True, help="the run's spec folder")
    parser.add_argument("--command", required=True)
    args = parser.parse_args()

    spec = Path(args.spec)
    log = Path(args.log).read_text().splitlines()
    table = (spec / "table.md").read_text().strip() if (spec / "table.md").is_file() else ""
    values = list(csv.DictReader((spec / "values.csv").open())) if (spec / "values.csv").is_file() else []
    names = args.corners.split(",")
    corners, stretch, bound = configuration(args.config)
    corners = {corner["name"]: corner for corner in corners}
    if missing := [name for name in names if name not in corners]:
        raise SystemExit(f"no corner {', '.join(missing)} in {args.config}")

    commit = git("rev-parse", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    out = []
    write = out.append

    write("# Crossings\n")
    write("The block benches and the analog top's ac bench are run once at the crossings of the specification's")
    write("supply, temperature and passive ranges, outside CI. The benches and rows are those of the sign-off")
    write("configuration. Every block runs as its schematic netlist except the MO-CCCA core, which runs as its")
    write("extracted layout. `make crossings` makes the run with `signoff sim` and writes this file, so the")
    write("record below is that of the last run.\n")
    write("Both supplies sit at their low ends in fast_hot_low_supply and slow_hot, and the logic supply stays")
    write("at 1.08 V in the slow and cold crossing at high VDDA, where the level shifters have the least drive.")
    write("The sequencer gets no run of its own here, because the benches run it as its Liberty functions in")
    write("Icarus. The level shifters that it drives are in the ls bench.\n")
    write("| Crossing | MOS | VDDA, V | VDDD, V | Temperature, C | Resistors | Capacitors |")
    write("|---|---|---|---|---|---|---|")
    for name in names:
        corner = corners[name]
        write(f"| {name} | {corner.get('process', '')} | {corner.get('vdd', '')} | "
              f"{corner.get('params', {}).get('vddd', '')} | {corner.get('temp', '')} | "
              f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    write("")

    write("## Run\n")
    state = "a clean worktree" if not changed else "local changes to tracked files"
    write(f"The run was made on commit {commit} with {state}, by `{args.command}`.")
    verdict = "every run finished and every binding row was met" if args.status == 0 else \
        "a run failed or a row listed below was missed at a crossing that the run named"
    write(f"signoff sim exited with status {args.status}, so {verdict}.\n")

    write("## Misses and failures\n")
    misses = [line for line in log if (line.startswith("row ") and not line.split(", ", 1)[-1].startswith("met"))
              or "runs failed" in line or "failed:" in line or line.startswith("SIGNOFF")]
    if misses:
        for line in misses:
            name = line.split(",", 1)[0].removeprefix("row ").strip()
            note = ""
            if line.startswith("row ") and name in stretch:
                note = " (stretch row, gates nothing)"
            elif line.startswith("row ") and name in bound:
                note = f" (the row binds only at {', '.join(bound[name])}; a crossing prints it for information)"
            write(f"- {line}{note}")
    elif args.status == 0:
        write("None.")
    else:
        write("signoff sim failed without a row or run line; its output follows.")
    write("")

    write("## Rows over the crossings\n")
    write(table or "signoff sim wrote no table.")
    write("")

    write("## Row figures at each crossing\n")
    rows = list(dict.fromkeys(value["row"] for value in values))
    if rows:
        write("| Row | Unit | " + " | ".join(names) + " |")
        write("|---|---|" + "---|" * len(names))
        for row in rows:
            mine = [value for value in values if value["row"] == row]
            cells = [", ".join(f"{float(value['value']):.4g}" for value in mine if value["where"] == name) for name in names]
            write(f"| {row} | {mine[0]['unit']} | " + " | ".join(cells) + " |")
    else:
        write("signoff sim wrote no figures.")
    write("")

    write("## Bench output\n")
    write("Each bench's first 30 figures at each crossing, as signoff sim printed them.\n")
    write("```text")
    out.extend(log)
    write("```")
    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
