# Model records

These records are too long for CI, so they run the Verilog-A model of the filter (doc/model.md) instead of
the transistors. Every section takes the parameters that one run of the model command wrote at tt, and names
that run and the commit of the code it ran at. `make model-thd`, `make model-selectivity` and
`make model-lpstep` each rewrite their own section, also when the run fails, and take the run from
`MODEL_RUN` (by default build/run_model_tt/spec/model/tt, which `signoff sim signoff/ammof.toml model
--corner tt --out build/run_model_tt` leaves).

The model is linear in its nodes apart from the tanh of each OTA pair and the exponential law of the two
output mirror diodes, so these records show those effects and no others. doc/model.md lists what it leaves
out.

## Band-pass THD against pilot amplitude

Run at commit bc0d47e with the parameters of the model command run in build/run_model_tt/spec/model/tt (corner tt).

The pilot is at the model's own band-pass peak of the 100 kHz and Q = 3 codes (99.54 kHz, Q = 3.03), on 10 uA, and THD is read over ten periods after thirty.

| Pilot, % of 10 uA | THD, % |
|---|---|
| 5 | 0.155 |
| 10 | 0.313 |
| 20 | 0.641 |
| 30 | 1 |
| 40 | 1.42 |

## Band-pass selectivity from 100 Hz to 100 MHz

Run at commit bc0d47e with the parameters of the model command run in build/run_model_tt/spec/model/tt (corner tt).

Each figure is the band-pass gain in dB below its own peak. The excess is the largest of the model's response over the ideal biquad of its own f0 and Q above 2 f0.

| F0, Q code | f0, kHz | Q | 100 Hz | 1 kHz | 10 kHz | 1 MHz | 10 MHz | 100 MHz | excess above 2 f0, dB |
|---|---|---|---|---|---|---|---|---|---|
| 00, 00 | 50.01 | 0.705 | -50.9 | -30.9 | -10.9 | -27.1 | -85.5 | -174.0 | -0.01 |
| 00, 01 | 50.16 | 0.992 | -53.9 | -33.9 | -13.7 | -29.9 | -88.1 | -177.1 | -0.02 |
| 00, 10 | 50.26 | 2.976 | -63.5 | -43.5 | -23.2 | -39.4 | -97.7 | -186.7 | -0.06 |
| 01, 00 | 99.39 | 0.716 | -56.9 | -36.9 | -16.9 | -21.4 | -80.1 | -169.1 | -0.05 |
| 01, 01 | 99.51 | 1.004 | -59.9 | -39.9 | -19.8 | -24.1 | -82.6 | -171.8 | -0.08 |
| 01, 10 | 99.56 | 3.014 | -69.5 | -49.5 | -29.4 | -33.6 | -92.0 | -181.1 | -0.17 |
| 10, 00 | 197.43 | 0.757 | -62.8 | -42.8 | -22.8 | -15.9 | -75.4 | -164.6 | -0.27 |
| 10, 01 | 196.39 | 1.047 | -65.8 | -45.8 | -25.8 | -18.5 | -77.7 | -166.9 | -0.40 |
| 10, 10 | 195.41 | 3.138 | -75.5 | -55.5 | -35.4 | -27.7 | -86.5 | -175.8 | -0.59 |

## Low-pass step response from 1 to 20 uA

Run at commit bc0d47e with the parameters of the model command run in build/run_model_tt/spec/model/tt (corner tt).

The photodiode current steps between 1 and 20 uA in 100 ns on the 100 kHz code. Levels are at the pin, overshoot is a share of the step, and settling runs from the edge.

| Q code | Step | From, uA | To, uA | Overshoot, % | Within 5 %, us | Within 1 %, us |
|---|---|---|---|---|---|---|
| 00 | up | 1.221 | 5.063 | 4.42 | 5.7 | 11.5 |
| 00 | down | 5.063 | 1.221 | 2.02 | 6.6 | 12.5 |
| 01 | up | 1.159 | 3.892 | 15.33 | 9.5 | 15.1 |
| 01 | down | 3.892 | 1.159 | 7.90 | 10.2 | 12.0 |
| 10 | up | 1.057 | 1.969 | 44.34 | 27.6 | 43.0 |
| 10 | down | 1.969 | 1.057 | 27.72 | 23.4 | 38.8 |
