# IREF trim over mismatch

Made by `make trim-samples (signoff sim signoff/datasheet/ammof_datasheet.toml trim_steady --corner slow,fast --samples 30 -j 2 --out build/datasheet/trim)` at commit 908ccc0, from the trim_steady bench on the analog top (every block
as its schematic, the MO-CCCA core as its extracted layout), with fixed-seed mismatch samples.

IREF is trimmed to 0.8 uA. The photodiode carries 20 uA with a 20 % pilot at 100 kHz on the Q = 0.707
and 100 kHz codes, with the controls static. The gain error is the larger relative error of the
band-pass pilot gain and the low-pass gain (its pedestal scaled with the trim) against 0.2, measured
from 30 us over four or more periods. The func limit is 0.3. The low-pass gain is taken from
the output less its pedestal, as the func row takes it, so it carries each sample's low-pass offset.

| Corner | Samples | Within the limit | Gain error, median | Gain error, worst | Worst sample | Band-pass gain, least and most |
|---|---|---|---|---|---|---|
| slow | 30 | 30 | 0.075 | 0.242 | 30 | 0.1686 to 0.2054 |
| fast | 30 | 30 | 0.057 | 0.210 | 9 | 0.1810 to 0.2148 |
