# READY with a 3-sigma offset at 1 uA

Made by `make settle-offset (signoff sim signoff/ammof.toml wake_offset --corner tt,slow,fast --at max_step=10n -j 4 --at f0_khz=50 --at q_nominal=0.707,1,3 --at sign=-1,1 --out build/datasheet/offset_50; signoff sim signoff/ammof.toml wake_offset --corner tt,slow,fast --at max_step=10n -j 4 --at f0_khz=200 --at q_nominal=3 --at sign=-1,1 --out build/datasheet/offset_200; signoff sim signoff/ammof.toml wake_offset --corner tt,slow,fast --at max_step=10n -j 4 --at f0_khz=100,200 --at q_nominal=0.707 --at sign=-1,1 --out build/datasheet/offset_0707)` at commit f38986e, from the wake_offset bench (whole macro with the
sequencer, every block as its schematic, the MO-CCCA core as its extracted layout) on the codes that CI
does not run. The photodiode carries 1 uA with a 20 % pilot at the code's nominal f0, and a current
source at X carries the 3-sigma offset referred to X in each sign (151, 196 and 306 nA at the Q = 0.707,
1 and 3 codes). The margin is what is left when the band-pass envelope must be within 5 % one pilot
period and 2 us after READY, the worse of the two signs. READY is counted from PD's fall.

| F0 code | Q code | tt: READY, margin | slow: READY, margin | fast: READY, margin |
|---|---|---|---|---|
| 50 kHz | 0.707 | 39.5 us, 1.50 us | 39.5 us, 1.50 us | 39.5 us, 1.50 us |
| 50 kHz | 1 | 49.5 us, 1.50 us | 49.5 us, 1.50 us | 49.5 us, 1.50 us |
| 50 kHz | 3 | 123.5 us, 2.00 us | 123.5 us, 1.50 us | 123.5 us, 2.00 us |
| 100 kHz | 0.707 | 25.5 us, 1.50 us | 25.5 us, 1.50 us | 25.5 us, 1.50 us |
| 200 kHz | 0.707 | 20.5 us, 1.50 us | 20.5 us, 1.50 us | 20.5 us, 1.50 us |
| 200 kHz | 3 | 39.5 us, 1.50 us | 39.5 us, 1.50 us | 39.5 us, 1.50 us |
