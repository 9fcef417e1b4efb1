# Pilot gain at 1 uA

Made by `make pilot-sweep (signoff sim signoff/datasheet/ammof_datasheet.toml pilot --corner tt,slow,fast -j 2 --out build/datasheet/pilot)` at commit 13f7773, from the pilot bench on the analog top (every block as
its schematic, the MO-CCCA core as its extracted layout).

The pilot is 20 % of a 1 uA average, at the f0 that an .ac run finds at 10 uA on the same code and
corner. The gain is the band-pass pilot amplitude over the input pilot amplitude, from a transient
run after seven envelope time constants, over four periods. In brackets is its change against the
small-signal gain at f0 at 10 uA. The nominal gain is 0.2 on every code.

| F0 code | Q code | tt | slow | fast |
|---|---|---|---|---|
| 00 (50 kHz) | 00 (0.707) | 0.1971 (-0.6 %) | 0.1968 (-0.5 %) | 0.1973 (-0.8 %) |
| 00 (50 kHz) | 01 (1) | 0.1970 (-0.6 %) | 0.1964 (-0.5 %) | 0.1975 (-0.8 %) |
| 00 (50 kHz) | 10, 11 (3) | 0.1973 (-0.6 %) | 0.1948 (-0.4 %) | 0.2001 (-0.9 %) |
| 01 (100 kHz) | 00 (0.707) | 0.1936 (-2.7 %) | 0.1934 (-2.1 %) | 0.1934 (-3.5 %) |
| 01 (100 kHz) | 01 (1) | 0.1934 (-2.7 %) | 0.1927 (-2.1 %) | 0.1938 (-3.6 %) |
| 01 (100 kHz) | 10, 11 (3) | 0.1944 (-2.7 %) | 0.1900 (-2.1 %) | 0.1993 (-3.5 %) |
| 10, 11 (200 kHz) | 00 (0.707) | 0.1817 (-9.5 %) | 0.1826 (-7.8 %) | 0.1799 (-12.0 %) |
| 10, 11 (200 kHz) | 01 (1) | 0.1816 (-9.6 %) | 0.1816 (-7.9 %) | 0.1809 (-12.1 %) |
| 10, 11 (200 kHz) | 10, 11 (3) | 0.1846 (-9.5 %) | 0.1778 (-7.7 %) | 0.1928 (-11.9 %) |

f0 at 10 uA, kHz:

| F0 code | Q code | tt | slow | fast |
|---|---|---|---|---|
| 00 (50 kHz) | 00 (0.707) | 50.0 | 47.0 | 51.9 |
| 00 (50 kHz) | 01 (1) | 50.2 | 47.2 | 52.0 |
| 00 (50 kHz) | 10, 11 (3) | 50.3 | 47.3 | 52.2 |
| 01 (100 kHz) | 00 (0.707) | 99.3 | 93.5 | 102.9 |
| 01 (100 kHz) | 01 (1) | 99.5 | 93.6 | 103.1 |
| 01 (100 kHz) | 10, 11 (3) | 99.5 | 93.7 | 103.2 |
| 10, 11 (200 kHz) | 00 (0.707) | 196.6 | 185.3 | 203.6 |
| 10, 11 (200 kHz) | 01 (1) | 196.0 | 184.7 | 202.8 |
| 10, 11 (200 kHz) | 10, 11 (3) | 195.4 | 184.2 | 202.2 |

The transient gain at 1 uA is within 0.2 % of the small-signal gain at 1 uA on every
code and corner.
