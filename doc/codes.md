# Figures per code

Made by `make codes (signoff sim signoff/datasheet/ammof_datasheet.toml supply_codes --corner tt,slow,fast -j 2 --out build/datasheet/supply_codes; signoff sim signoff/datasheet/ammof_datasheet.toml transfer --corner tt,slow,fast -j 2 --out build/datasheet/transfer)` at commit 13f7773. The supply_codes bench runs the whole macro with its
sequencer, nine wake-ups at 10 uA with a 10 % pilot, one on each code. The transfer bench runs the
analog top at the 100 kHz code. Every block runs as its schematic, the MO-CCCA core as its extracted
layout.

## Sequence timing

BIAS lasts 8 clocks on every code. SETTLE and the READY time at 1 MHz follow from the sequencer's
RTL, with PD falling half a clock before an edge. The simulated READY time is from PD falling to READY
crossing 0.5 V.

| F0 code | Q code | SETTLE, clocks | READY, us | simulated, tt | simulated, slow | simulated, fast |
|---|---|---|---|---|---|---|
| 00 (50 kHz) | 00 (0.707) | 28 | 39.5 | 39.50 | 39.50 | 39.50 |
| 00 (50 kHz) | 01 (1) | 36 | 47.5 | 47.50 | 47.50 | 47.50 |
| 00 (50 kHz) | 10, 11 (3) | 68 | 79.5 | 79.50 | 79.50 | 79.50 |
| 01 (100 kHz) | 00 (0.707) | 14 | 25.5 | 25.50 | 25.50 | 25.50 |
| 01 (100 kHz) | 01 (1) | 17 | 28.5 | 28.50 | 28.50 | 28.50 |
| 01 (100 kHz) | 10, 11 (3) | 42 | 53.5 | 53.50 | 53.50 | 53.50 |
| 10, 11 (200 kHz) | 00 (0.707) | 9 | 20.5 | 20.50 | 20.50 | 20.50 |
| 10, 11 (200 kHz) | 01 (1) | 11 | 22.5 | 22.50 | 22.50 | 22.50 |
| 10, 11 (200 kHz) | 10, 11 (3) | 19 | 30.5 | 30.50 | 30.50 | 30.50 |

## Active VDDA current

Mean VDDA current over the 6 us before PD rises again, READY high, uA.

| F0 code | Q code | tt | slow | fast |
|---|---|---|---|---|
| 00 (50 kHz) | 00 (0.707) | 12.78 | 12.71 | 12.91 |
| 00 (50 kHz) | 01 (1) | 13.81 | 13.74 | 13.92 |
| 00 (50 kHz) | 10, 11 (3) | 12.45 | 12.39 | 12.57 |
| 01 (100 kHz) | 00 (0.707) | 12.78 | 12.71 | 12.90 |
| 01 (100 kHz) | 01 (1) | 13.79 | 13.73 | 13.90 |
| 01 (100 kHz) | 10, 11 (3) | 12.43 | 12.36 | 12.55 |
| 10, 11 (200 kHz) | 00 (0.707) | 12.77 | 12.70 | 12.90 |
| 10, 11 (200 kHz) | 01 (1) | 13.78 | 13.71 | 13.90 |
| 10, 11 (200 kHz) | 10, 11 (3) | 12.46 | 12.39 | 12.57 |

## Low-pass gain and setpoint

Incremental gain ILP/IPD between 8 and 12 uA, ILP at 10 uA, and ILP with no photocurrent less its
1 uA offset, no mismatch.

| Q code | Figure | tt | slow | fast |
|---|---|---|---|---|
| 00 (0.707) | gain | 0.2007 | 0.1981 | 0.2044 |
| 00 (0.707) | ILP at 10 uA, uA | 3.018 | 2.990 | 3.049 |
| 00 (0.707) | offset, nA | -2.1 | -1.7 | -10.0 |
| 01 (1) | gain | 0.1429 | 0.1407 | 0.1460 |
| 01 (1) | ILP at 10 uA, uA | 2.417 | 2.397 | 2.437 |
| 01 (1) | offset, nA | -15.6 | -11.8 | -27.2 |
| 10, 11 (3) | gain | 0.0477 | 0.0470 | 0.0488 |
| 10, 11 (3) | ILP at 10 uA, uA | 1.476 | 1.467 | 1.481 |
| 10, 11 (3) | offset, nA | -2.5 | -2.9 | -8.0 |
