#!/usr/bin/env python3
"""Plot the band-pass and its Q codes from one ac bench run folder: plot_response.py RUN_FOLDER OUT.png."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ammof_meas.wrdata import column, read  # noqa: E402

LABELS = {"0707": "Q code 00 (0.707)", "1": "Q code 01 (1)", "3": "Q code 10 (3)"}


def main(folder, output):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code, label in LABELS.items():
        data = read(Path(folder) / f"ac_q{code}.txt")
        frequency = column(data, "frequency")
        gain = np.abs(column(data, "i(vibp)"))
        axis.semilogx(frequency / 1e3, 20 * np.log10(gain), label=label)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("IBP / IPD (dB)")
    axis.set_ylim(-60, -10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Band-pass response, 100 kHz code, 10 uA, schematic ({Path(folder).name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_response.py RUN_FOLDER OUT.png")
    main(*sys.argv[1:])
