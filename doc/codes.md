# Figures per code

Made by `make codes (signoff sim signoff/datasheet/ammof_datasheet.toml supply_codes --corner tt,slow,fast -j 2 --out build/datasheet/supply_codes; signoff sim signoff/datasheet/ammof_datasheet.toml transfer --corner tt,slow,fast -j 2 --out build/datasheet/transfer)` at commit df8e64f. The supply_codes bench runs the whole macro with its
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
| 00 (50 kHz) | 01 (1) | 38 | 49.5 | 49.50 | 49.50 | 49.50 |
| 00 (50 kHz) | 10, 11 (3) | 112 | 123.5 | 123.50 | 123.50 | 123.50 |
| 01 (100 kHz) | 00 (0.707) | 14 | 25.5 | 25.50 | 25.50 | 25.50 |
| 01 (100 kHz) | 01 (1) | 17 | 28.5 | 28.50 | 28.50 | 28.50 |
| 01 (100 kHz) | 10, 11 (3) | 56 | 67.5 | 67.50 | 67.50 | 67.50 |
| 10, 11 (200 kHz) | 00 (0.707) | 9 | 20.5 | 20.50 | 20.50 | 20.50 |
| 10, 11 (200 kHz) | 01 (1) | 11 | 22.5 | 22.50 | 22.50 | 22.50 |
| 10, 11 (200 kHz) | 10, 11 (3) | 28 | 39.5 | 39.50 | 39.50 | 39.50 |

## Active VDDA current

Mean VDDA current over the 6 us before PD rises again, READY high, uA.

| F0 code | Q code | tt | slow | fast |
|---|---|---|---|---|
| 00 (50 kHz) | 00 (0.707) | 13.64 | 13.46 | 14.03 |
| 00 (50 kHz) | 01 (1) | 14.67 | 14.49 | 15.05 |
| 00 (50 kHz) | 10, 11 (3) | 13.28 | 13.10 | 13.66 |
| 01 (100 kHz) | 00 (0.707) | 13.62 | 13.44 | 14.02 |
| 01 (100 kHz) | 01 (1) | 14.64 | 14.46 | 15.02 |
| 01 (100 kHz) | 10, 11 (3) | 13.29 | 13.12 | 13.68 |
| 10, 11 (200 kHz) | 00 (0.707) | 13.64 | 13.46 | 14.04 |
| 10, 11 (200 kHz) | 01 (1) | 14.63 | 14.45 | 15.01 |
| 10, 11 (200 kHz) | 10, 11 (3) | 13.29 | 13.11 | 13.68 |

## Low-pass gain and setpoint

Incremental gain ILP/IPD between 8 and 12 uA, ILP at 10 uA, and ILP with no photocurrent less its
3 uA pedestal, no mismatch.

| Q code | Figure | tt | slow | fast |
|---|---|---|---|---|
| 00 (0.707) | gain | 0.2005 | 0.1979 | 0.2042 |
| 00 (0.707) | ILP at 10 uA, uA | 5.028 | 4.992 | 5.067 |
| 00 (0.707) | offset, nA | 10.1 | 1.9 | 10.7 |
| 01 (1) | gain | 0.1428 | 0.1405 | 0.1459 |
| 01 (1) | ILP at 10 uA, uA | 4.424 | 4.396 | 4.452 |
| 01 (1) | offset, nA | -6.9 | -11.4 | -10.2 |
| 10, 11 (3) | gain | 0.0477 | 0.0469 | 0.0487 |
| 10, 11 (3) | ILP at 10 uA, uA | 3.478 | 3.462 | 3.491 |
| 10, 11 (3) | offset, nA | 0.7 | -7.8 | 3.0 |
