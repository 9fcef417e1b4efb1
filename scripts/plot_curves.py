#!/usr/bin/env python3
"""Plot the datasheet's curves from the transfer and wake run folders at tt."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ammof_meas import post  # noqa: E402
from ammof_meas.wrdata import column, read  # noqa: E402

Q_LABELS = {"0707": ("Q 0.707", "-"), "1": ("Q 1", "--"), "3": ("Q 3", ":")}


def transfer(folder, output, source):
    figures = dict(post.transfer(folder))
    figure, (lp_axis, bp_axis, gain_axis) = plt.subplots(1, 3, figsize=(9, 3.2), dpi=100)
    for code, (label, style) in Q_LABELS.items():
        sweep, lp = post.lp_transfer(folder, code)
        keep = sweep >= 1e-6 - 1e-12
        lp_axis.plot(sweep[keep] * 1e6, lp[keep] * 1e6, style, color="C0", label=label)
        currents = np.array(post.TRANSFER_CURRENTS_UA, dtype=float)
        gains = np.array([figures[f"bp_gain_{current}ua_{code}"] for current in post.TRANSFER_CURRENTS_UA])
        bp_axis.plot(currents, post.PILOT_SHARE * currents * gains * 1e3, style, marker="o", markersize=3,
                     color="C1", label=label)
        gain_axis.plot(currents, gains, style, marker="o", markersize=3, color="C2", label=label)
    lp_axis.set_xlabel("IPD average (uA)")
    lp_axis.set_ylabel("ILP at DC (uA)")
    lp_axis.set_title("Low-pass output", fontsize=9)
    bp_axis.set_xlabel("IPD average (uA)")
    bp_axis.set_ylabel("IBP pilot amplitude (nA)")
    bp_axis.set_title("Band-pass, 20 % pilot at f0", fontsize=9)
    gain_axis.set_xlabel("IPD average (uA)")
    gain_axis.set_ylabel("IBP / IPD at f0")
    gain_axis.set_title("Band-pass gain at f0", fontsize=9)
    for axis in (lp_axis, bp_axis, gain_axis):
        axis.set_xlim(0, 20.5)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"100 kHz code, tt, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def wake(folder, output, source):
    data = read(Path(folder) / "wake.txt")
    time = column(data, "time")
    release = post.logged(folder, "release_s")
    vddd = post.logged(folder, "vddd_v")
    pd = np.where(time < release, vddd, 0.0)

    figure, (logic_axis, output_axis) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=100, sharex=True,
                                                     gridspec_kw={"height_ratios": [1, 2.4]})
    logic_axis.plot(time * 1e6, pd, color="C3", label="PD")
    logic_axis.plot(time * 1e6, column(data, "v(ready)"), color="C2", label="READY")
    logic_axis.set_ylabel("V")
    logic_axis.legend(fontsize=7, loc="center right")
    output_axis.plot(time * 1e6, column(data, "i(vilp)") * 1e6, color="C0", linewidth=0.8, label="ILP")
    output_axis.plot(time * 1e6, column(data, "i(vibp)") * 1e6, color="C1", linewidth=0.8, label="IBP")
    output_axis.set_ylabel("output current (uA)")
    output_axis.set_xlabel("time (us)")
    output_axis.legend(fontsize=7, loc="upper left")
    for axis in (logic_axis, output_axis):
        axis.grid(True, linewidth=0.3)
    logic_axis.set_title(f"Wake-up, Q = 1, 100 kHz code, 10 uA with a 20 % pilot, tt\n{source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def pilot_ipd(folder, output, source):
    figures = dict(post.pilot_ipd(folder))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    currents = np.array(post.TRANSFER_CURRENTS_UA, dtype=float)
    for f0_code, style in zip(post.F0_CODES, ("-", "--", ":")):
        ratios = [figures[f"gain_ratio_{current}ua_{f0_code}"] for current in post.TRANSFER_CURRENTS_UA]
        axis.plot(currents, ratios, style, marker="o", markersize=3,
                  label=f"{f0_code} kHz code, f0 {figures[f'f0_khz_{f0_code}']:.1f} kHz")
    axis.axhspan(0.9, 1.1, color="0.9", zorder=0)
    axis.set_xlim(0, 20.5)
    axis.set_xlabel("IPD average (uA)")
    axis.set_ylabel("gain at f0 over its 10 uA value")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Band-pass gain at f0, Q = 3, 10 pF photodiode, tt\n{source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transfer", required=True, help="run folder of the transfer bench")
    parser.add_argument("--wake", required=True, help="run folder of the wake bench")
    parser.add_argument("--pilot-ipd", required=True, help="run folder of the pilot_ipd bench")
    parser.add_argument("--source", default="schematic with the extracted MO-CCCA core")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    try:
        transfer(args.transfer, Path(args.out) / "transfer.png", args.source)
        wake(args.wake, Path(args.out) / "wake.png", args.source)
        pilot_ipd(args.pilot_ipd, Path(args.out) / "pilot_ipd.png", args.source)
    except post.MeasurementError as error:
        sys.exit(f"plot_curves: {error}")


if __name__ == "__main__":
    main()
