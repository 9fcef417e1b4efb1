#!/usr/bin/env python3
"""Write the datasheet's per-code tables from the run folders of the datasheet benches."""
import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ammof_meas import post  # noqa: E402
from ammof_meas.wrdata import MeasurementError  # noqa: E402

F0_NAMES = {"50": "00 (50 kHz)", "100": "01 (100 kHz)", "200": "10, 11 (200 kHz)"}
Q_NAMES = {"0707": "00 (0.707)", "1": "01 (1)", "3": "10, 11 (3)"}
RTL = Path(__file__).resolve().parent.parent / "rtl" / "ammof_seq.sv"


def sequencer_table(path=RTL):
    """BIAS clocks and the SETTLE clocks of every code, as the sequencer's RTL gives them."""
    text = Path(path).read_text()
    bias = re.search(r"localparam\s+int\s+BIAS_CLOCKS\s*=\s*(\d+)\s*;", text)
    if bias is None:
        raise SystemExit(f"{path}: no BIAS_CLOCKS")
    settle = {}
    for f0, code, clocks in re.findall(r"localparam\s+int\s+SETTLE_(\d+)K_Q(\w+)\s*=\s*(\d+)\s*;", text):
        settle[(f0, code)] = int(clocks)
    wanted = {(f0, code) for f0 in post.F0_CODES for code in post.Q_CODES}
    if set(settle) != wanted:
        raise SystemExit(f"{path}: SETTLE table has {sorted(settle)}, not every code")
    return int(bias.group(1)), settle


def ready_us(bias, settle):
    """READY after PD falls at 1 MHz, with PD falling half a clock before an edge as in the benches.

    Two edges synchronise PD, one leaves OFF, then BIAS and SETTLE run and one more edge registers READY.
    """
    return bias + settle + 3.5


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit("datasheet_tables: not in a git checkout")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def corner_folders(runs, corners):
    folders = {}
    for corner in corners:
        folder = Path(runs) / corner
        if not folder.is_dir():
            raise SystemExit(f"{folder}: missing")
        folders[corner] = folder
    return folders


def figures_of(function, folders):
    try:
        return {corner: dict(function(folder)) for corner, folder in folders.items()}
    except MeasurementError as error:
        raise SystemExit(f"datasheet_tables: {error}") from None


def logged_of(folders, names):
    try:
        return {corner: {name: post.logged(folder, name) for name in names} for corner, folder in folders.items()}
    except MeasurementError as error:
        raise SystemExit(f"datasheet_tables: {error}") from None


def pilot_table(runs, corners, command):
    figures = figures_of(post.pilot, corner_folders(runs, corners))
    out = ["# Pilot gain at 1 uA", "",
           f"Made by `{command}` at commit {commit()}, from the pilot bench on the analog top (every block as",
           "its schematic, the MO-CCCA core as its extracted layout).", "",
           "The pilot is 20 % of a 1 uA average, at the f0 that an .ac run finds at 10 uA on the same code and",
           "corner. The gain is the band-pass pilot amplitude over the input pilot amplitude, from a transient",
           "run after seven envelope time constants, over four periods. In brackets is its change against the",
           "small-signal gain at f0 at 10 uA. The nominal gain is 0.2 on every code.", "",
           "| F0 code | Q code | " + " | ".join(corners) + " |",
           "|---|---|" + "---|" * len(corners)]
    worst = 0.0
    for f0 in post.F0_CODES:
        for code in post.Q_CODES:
            tag = f"{f0}_{code}"
            cells = []
            for corner in corners:
                values = figures[corner]
                cells.append(f"{values[f'pilot_gain_{tag}']:.4f} ({100 * (values[f'pilot_ratio_{tag}'] - 1):+.1f} %)")
                worst = max(worst, abs(values[f"pilot_gain_{tag}"] / values[f"ac_gain_1ua_{tag}"] - 1))
            out.append(f"| {F0_NAMES[f0]} | {Q_NAMES[code]} | " + " | ".join(cells) + " |")
    out += ["", "f0 at 10 uA, kHz:", "",
            "| F0 code | Q code | " + " | ".join(corners) + " |",
            "|---|---|" + "---|" * len(corners)]
    for f0 in post.F0_CODES:
        for code in post.Q_CODES:
            cells = [f"{figures[corner][f'f0_khz_{f0}_{code}']:.1f}" for corner in corners]
            out.append(f"| {F0_NAMES[f0]} | {Q_NAMES[code]} | " + " | ".join(cells) + " |")
    out += ["", f"The transient gain at 1 uA is within {100 * worst:.1f} % of the small-signal gain at 1 uA on every",
            "code and corner."]
    return "\n".join(out) + "\n"


def codes_table(supply_runs, transfer_runs, corners, command):
    bias, settle = sequencer_table()
    names = [f"{kind}_f{f0}_q{code}" for kind in ("idd_ua", "ready_us")
             for f0 in post.F0_CODES for code in post.Q_CODES]
    supply = logged_of(corner_folders(supply_runs, corners), names)
    transfer = figures_of(post.transfer, corner_folders(transfer_runs, corners))

    out = ["# Figures per code", "",
           f"Made by `{command}` at commit {commit()}. The supply_codes bench runs the whole macro with its",
           "sequencer, nine wake-ups at 10 uA with a 10 % pilot, one on each code. The transfer bench runs the",
           "analog top at the 100 kHz code. Every block runs as its schematic, the MO-CCCA core as its extracted",
           "layout.", "",
           "## Sequence timing", "",
           f"BIAS lasts {bias} clocks on every code. SETTLE and the READY time at 1 MHz follow from the sequencer's",
           "RTL, with PD falling half a clock before an edge. The simulated READY time is from PD falling to READY",
           "crossing 0.5 V.", "",
           "| F0 code | Q code | SETTLE, clocks | READY, us | " + " | ".join(f"simulated, {c}" for c in corners) + " |",
           "|---|---|---|---|" + "---|" * len(corners)]
    for f0 in post.F0_CODES:
        for code in post.Q_CODES:
            clocks = settle[(f0, code)]
            cells = [f"{supply[corner][f'ready_us_f{f0}_q{code}']:.2f}" for corner in corners]
            out.append(f"| {F0_NAMES[f0]} | {Q_NAMES[code]} | {clocks} | {ready_us(bias, clocks):.1f} | "
                       + " | ".join(cells) + " |")

    out += ["", "## Active VDDA current", "",
            "Mean VDDA current over the 6 us before PD rises again, READY high, uA.", "",
            "| F0 code | Q code | " + " | ".join(corners) + " |",
            "|---|---|" + "---|" * len(corners)]
    for f0 in post.F0_CODES:
        for code in post.Q_CODES:
            cells = [f"{supply[corner][f'idd_ua_f{f0}_q{code}']:.2f}" for corner in corners]
            out.append(f"| {F0_NAMES[f0]} | {Q_NAMES[code]} | " + " | ".join(cells) + " |")

    out += ["", "## Low-pass gain and setpoint", "",
            "Incremental gain ILP/IPD between 8 and 12 uA, ILP at 10 uA, and ILP with no photocurrent less its",
            "3 uA pedestal, no mismatch.", "",
            "| Q code | Figure | " + " | ".join(corners) + " |",
            "|---|---|" + "---|" * len(corners)]
    for code in post.Q_CODES:
        for label, name, form in (("gain", f"lp_gain_{code}", "{:.4f}"), ("ILP at 10 uA, uA", f"lp_ua_{code}", "{:.3f}"),
                                  ("offset, nA", f"lp_offset_na_{code}", "{:.1f}")):
            cells = [form.format(transfer[corner][name]) for corner in corners]
            out.append(f"| {Q_NAMES[code]} | {label} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def sample_folders(runs, corner, count):
    folders = {}
    for sample in range(1, count + 1):
        folder = Path(runs) / f"{corner}_sample_{sample}"
        if not folder.is_dir():
            raise SystemExit(f"{folder}: missing")
        folders[sample] = folder
    return folders


def trim_table(runs, corners, count, command, limit=0.3):
    out = ["# IREF trim over mismatch", "",
           f"Made by `{command}` at commit {commit()}, from the trim_steady bench on the analog top (every block",
           "as its schematic, the MO-CCCA core as its extracted layout), with fixed-seed mismatch samples.", "",
           "IREF is trimmed to 0.8 uA. The photodiode carries 20 uA with a 20 % pilot at 100 kHz on the Q = 0.707",
           "and 100 kHz codes, with the controls static. The gain error is the larger relative error of the",
           "band-pass pilot gain and the low-pass gain (its pedestal scaled with the trim) against 0.2, measured",
           f"from 30 us over four or more periods. The func limit is {limit}. The low-pass gain is taken from",
           "the output less its pedestal, as the func row takes it, so it carries each sample's low-pass offset.", "",
           "| Corner | Samples | Within the limit | Gain error, median | Gain error, worst | Worst sample "
           "| Band-pass gain, least and most |",
           "|---|---|---|---|---|---|---|"]
    for corner in corners:
        figures = figures_of(post.steady, sample_folders(runs, corner, count))
        errors = {sample: named["gain_err"] for sample, named in figures.items()}
        worst = max(errors, key=errors.get)
        within = sum(1 for error in errors.values() if error <= limit)
        median = statistics.median(errors.values())
        bp_gains = [named["bp_gain"] for named in figures.values()]
        out.append(f"| {corner} | {count} | {within} | {median:.3f} | {errors[worst]:.3f} | {worst} "
                   f"| {min(bp_gains):.4f} to {max(bp_gains):.4f} |")
    return "\n".join(out) + "\n"


OFFSET_RUN = re.compile(r"^(?P<corner>[a-z]+)_f0_khz_(?P<f0>[\d.]+)(?:_max_step_\w+?)?_q_nominal_(?P<q>[\d.]+)"
                        r"_sign_(?P<sign>-?[\d.]+)$")


def settle_table(runs, cases, corners, command):
    """READY margin of the wake_offset bench for each (f0 in kHz, Q) case, both signs, at every corner."""
    found = {}
    for root in runs:
        for folder in sorted(Path(root).iterdir()):
            match = OFFSET_RUN.match(folder.name)
            if match:
                key = (match["corner"], float(match["f0"]), float(match["q"]), float(match["sign"]))
                found[key] = folder
    out = ["# READY with a 3-sigma offset at 1 uA", "",
           f"Made by `{command}` at commit {commit()}, from the wake_offset bench (whole macro with the",
           "sequencer, every block as its schematic, the MO-CCCA core as its extracted layout) on the codes that CI",
           "does not run. The photodiode carries 1 uA with a 20 % pilot at the code's nominal f0, and a current",
           "source at X carries the 3-sigma offset referred to X in each sign (151, 196 and 306 nA at the Q = 0.707,",
           "1 and 3 codes). The margin is what is left when the band-pass envelope must be within 5 % one pilot",
           "period and 2 us after READY, the worse of the two signs. READY is counted from PD's fall.", "",
           "| F0 code | Q code | " + " | ".join(f"{corner}: READY, margin" for corner in corners) + " |",
           "|---|---|" + "---|" * len(corners)]
    for f0, quality in cases:
        cells = []
        for corner in corners:
            figures = []
            for sign in (-1.0, 1.0):
                folder = found.get((corner, float(f0), float(quality), sign))
                if folder is None:
                    raise SystemExit(f"settle: no run at {corner}, {f0} kHz, Q = {quality}, sign {sign:+g}")
                figures.append(figures_of(post.wake, {corner: folder})[corner])
            margin = min(named["ready_margin_us"] for named in figures)
            cells.append(f"{figures[0]['t_ready_us']:.1f} us, {margin:.2f} us")
        out.append(f"| {f0} kHz | {quality} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", choices=["pilot", "codes", "trim", "settle"])
    parser.add_argument("--pilot", help="folder of the pilot bench's corner folders")
    parser.add_argument("--supply", help="folder of the supply_codes bench's corner folders")
    parser.add_argument("--transfer", help="folder of the transfer bench's corner folders")
    parser.add_argument("--trim", help="folder of the trim_steady bench's sample folders")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--offset", nargs="+", help="folders of the wake_offset bench's runs")
    parser.add_argument("--cases", help="f0:Q pairs, for example 50:0.707,200:3")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    args = parser.parse_args()
    corners = args.corners.split(",")
    if args.table == "pilot":
        if not args.pilot:
            parser.error("pilot needs --pilot")
        sys.stdout.write(pilot_table(args.pilot, corners, args.command))
    elif args.table == "settle":
        if not (args.offset and args.cases):
            parser.error("settle needs --offset and --cases")
        cases = [tuple(case.split(":")) for case in args.cases.split(",")]
        sys.stdout.write(settle_table(args.offset, cases, corners, args.command))
    elif args.table == "trim":
        if not args.trim:
            parser.error("trim needs --trim")
        sys.stdout.write(trim_table(args.trim, corners, args.samples, args.command))
    else:
        if not (args.supply and args.transfer):
            parser.error("codes needs --supply and --transfer")
        sys.stdout.write(codes_table(args.supply, args.transfer, corners, args.command))


if __name__ == "__main__":
    main()
