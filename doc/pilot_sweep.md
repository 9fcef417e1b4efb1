# Pilot gain at 1 uA

Made by `make pilot-sweep (signoff sim signoff/datasheet/ammof_datasheet.toml pilot --corner tt,slow,fast -j 2 --out build/datasheet/pilot)` at commit f9d21cb, from the pilot bench on the analog top (every block as
its schematic, the MO-CCCA core as its extracted layout).

The pilot is 20 % of a 1 uA average, at the f0 that an .ac run finds at 10 uA on the same code and
corner. The gain is the band-pass pilot amplitude over the input pilot amplitude, from a transient
run after seven envelope time constants, over four periods. In brackets is its change against the
small-signal gain at f0 at 10 uA. The nominal gain is 0.2 on every code.

| F0 code | Q code | tt | slow | fast |
|---|---|---|---|---|
| 00 (50 kHz) | 00 (0.707) | 0.2008 (+0.8 %) | 0.1994 (+0.5 %) | 0.2030 (+1.4 %) |
| 00 (50 kHz) | 01 (1) | 0.2007 (+0.8 %) | 0.1990 (+0.6 %) | 0.2032 (+1.4 %) |
| 00 (50 kHz) | 10, 11 (3) | 0.2010 (+0.9 %) | 0.1974 (+0.6 %) | 0.2059 (+1.4 %) |
| 01 (100 kHz) | 00 (0.707) | 0.2015 (+0.7 %) | 0.1990 (+0.3 %) | 0.2057 (+1.6 %) |
| 01 (100 kHz) | 01 (1) | 0.2014 (+0.6 %) | 0.1984 (+0.3 %) | 0.2062 (+1.5 %) |
| 01 (100 kHz) | 10, 11 (3) | 0.2024 (+0.6 %) | 0.1956 (+0.4 %) | 0.2121 (+1.5 %) |
| 10, 11 (200 kHz) | 00 (0.707) | 0.2012 (-0.9 %) | 0.1978 (-0.8 %) | 0.2064 (-0.6 %) |
| 10, 11 (200 kHz) | 01 (1) | 0.2010 (-1.0 %) | 0.1966 (-0.9 %) | 0.2074 (-0.8 %) |
| 10, 11 (200 kHz) | 10, 11 (3) | 0.2042 (-0.9 %) | 0.1925 (-0.8 %) | 0.2210 (-0.7 %) |

f0 at 10 uA, kHz:

| F0 code | Q code | tt | slow | fast |
|---|---|---|---|---|
| 00 (50 kHz) | 00 (0.707) | 50.1 | 47.1 | 52.0 |
| 00 (50 kHz) | 01 (1) | 50.2 | 47.2 | 52.1 |
| 00 (50 kHz) | 10, 11 (3) | 50.3 | 47.3 | 52.2 |
| 01 (100 kHz) | 00 (0.707) | 99.5 | 93.6 | 103.2 |
| 01 (100 kHz) | 01 (1) | 99.5 | 93.7 | 103.3 |
| 01 (100 kHz) | 10, 11 (3) | 99.5 | 93.7 | 103.2 |
| 10, 11 (200 kHz) | 00 (0.707) | 197.5 | 186.1 | 204.7 |
| 10, 11 (200 kHz) | 01 (1) | 196.4 | 185.1 | 203.3 |
| 10, 11 (200 kHz) | 10, 11 (3) | 195.4 | 184.2 | 202.2 |

The transient gain at 1 uA is within 0.1 % of the small-signal gain at 1 uA on every
code and corner.
