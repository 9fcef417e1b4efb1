#!/usr/bin/env python3
"""Plot the band-pass on every f0 and Q code from one ac bench run folder: plot_response.py RUN_FOLDER OUT.png."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ammof_meas.wrdata import column, read  # noqa: E402

Q_CODES = {"0707": ("Q 0.707", "-"), "1": ("Q 1", "--"), "3": ("Q 3", ":")}
F0_CODES = {"50": "C0", "100": "C1", "200": "C2"}


def main(folder, output):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for f0, colour in F0_CODES.items():
        for code, (label, style) in Q_CODES.items():
            data = read(Path(folder) / f"ac_f{f0}_q{code}.txt")
            frequency = column(data, "frequency")
            gain = np.abs(column(data, "i(vibp)"))
            axis.semilogx(frequency / 1e3, 20 * np.log10(gain), style, color=colour, label=f"{f0} kHz, {label}")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("IBP / IPD (dB)")
    axis.set_ylim(-60, -10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=3)
    axis.set_title(f"Band-pass response, every code, 10 uA, extracted core ({Path(folder).name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_response.py RUN_FOLDER OUT.png")
    main(*sys.argv[1:])
