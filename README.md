# Ammof

Ammof is a hard macro on IHP SG13G2 for a 3.3 V optical-transceiver controller. It takes one
monitor-photodiode current and gives, at the same time, a low-pass current for the average-power loop and a
band-pass current that picks out the bias pilot tone for the modulation loop. The filter is a current-mode
OTA-C biquad whose Q is set by a multi-output current-controlled current amplifier (MO-CCCA) built from
square-law square-root cells, after Li, Wang, Zhu and Hu, "Universal Current-Mode Filters Based on OTA and
MO-CCCA" (IETE Journal of Research, 2017), sections 2 and 3. It draws 13.3 to 14.7 uA from VDDA (supply bench
of the CI run below, schematic with the extracted core) and wakes from power-down on a fixed schedule set by a
small sequencer on the 1.2 V logic supply.

```
 IPD --> [regulated front 50:1] --> X --> [MO-CCCA, K] --> N1 (C1) --> [OTA1, Gm1] --+--> N2 (C2 + R) --> [OTA2, Gm2]
                                    ^                     ^                         |                      |
                                    +------ -Gm1 v1 ------|-------------------------+                      |
                                                          +------------------ -Gm2 v2 -------------------+
                   -Gm1 v1 --> [band-pass mirror x10, +2 uA] --> IBP
                   -Gm2 v2 --> [low-pass mirror x10, +3 uA]  --> ILP
 IREF --> [bias, VCM, power-down gating] --> every block
 CLK, PD, F0[1:0], Q[1:0] --> [sequencer] --> [level shifters] --> bias, integrator reset, outputs, codes; READY
```

The filter runs at 1/50 of the photodiode current and follows omega0 = sqrt(Gm1 Gm2 / C1 C2) and
Q = (1/K) sqrt(C1 Gm2 / C2 Gm1). With C1 = C2/2 and Gm1 = Gm2, Q = 0.707/K, so the Q code only changes K.
The f0 code switches capacitor units. doc/datasheet.md describes the pins, codes and sequence.

## Results

The figures below come from `.ci/run` (`make test`, that is `signoff run` on every configuration) on a clean
clone at commit 3d6068b, at the corners of the specification: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C) and
fast (ff, 3.6 V, 70 C). Every block ran as its hand-written schematic netlist except the MO-CCCA core, which
ran as its drawn and extracted layout (doc/mocca_core_layout.png), and the sequencer, which ran as its mapped
netlist's Liberty functions through d_cosim. signoff labels every row of the macro "met on the schematic",
because the other blocks are not drawn. The model row compares the Verilog-A model with the transistors. The
datasheet's row table (doc/datasheet.md, made by `make row-table` from the same run) holds every row of the
specification and of the project at every corner, with its source.

That run ended in SIGNOFF PASS for the macro and for the MO-CCCA core, in 17.6 minutes on 8 cores (with one
record's run at low priority beside it); the spec check took 921 s. A later run on a clean clone at 90178ef,
which changed only records and documents, passed in the same way in 19.3 minutes with the machine otherwise
idle (spec check 1015 s), so CI sits close to its 20-minute aim. Three printed goals are missed and
stand in signoff/pending: the LP offset sigma (440, 449 and 259 nA against 150 nA), the band-pass noise
density at 1 uA and Q = 3 (0.26 to 0.33 nA/sqrt(Hz) against 0.25), and the supply monitor's 15 nA from VDDA
while awake, where the plan asks for a detector with no static current. signoff/pending also holds one item of
the tool: the sequencer's transistor-level cells, which ngspice cannot run (doc/failures.md).

| Row of the specification | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band-pass f0, every Q code, 100 kHz code | 70 to 140 kHz | 99.5 to 99.6 | 93.6 to 93.7 | 103.2 to 103.2 |
| Band-pass Q, Q = 0.707 code | 0.566 to 0.848 | 0.708 | 0.703 | 0.713 |
| Band-pass Q, Q = 1 code | 0.8 to 1.2 | 1.000 | 0.994 | 1.008 |
| Band-pass Q, Q = 3 code | 2.4 to 3.6 | 3.015 | 2.936 | 3.084 |
| f0 across the Q codes (stretch) | at most 3 % | 0.13 % | 0.13 % | 0.05 % |
| Active VDDA current, READY high, per Q code | at most 30 uA (stretch 15 uA) | 13.3 to 14.7 uA | | |
| Power-down VDDA current | at most 100 nA | 0.07 nA | 0.03 nA | 6.0 nA |
| Output current while powered down | at most 10 nA | below 0.001 nA | below 0.001 nA | 0.003 nA |
| Output current from PD release until READY | at most 10 nA | 1.40 nA | 1.37 nA | 1.37 nA |
| Wake-up at Q = 1, release to envelope within 5 % | at most 50 us | 39 us | 39 us | 39 us |
| Band-pass THD, Q = 3, 20 % pilot at f0 | at most 1 % | 0.44 % | 0.38 % | 0.51 % |
| Ring-down 60 us after the pilot stops, Q = 3 | at most 5 % | 0.34 % | 0.48 % | 0.38 % |
| Low-pass gain spread, sigma/mean of 30 samples | at most 0.0333 | 0.0261 | | |
| Main function, gain error after READY, Q = 0.707 | at most 0.15 (tt), 0.3 | 0.014 | 0.013 | 0.034 |
| Model against transistors, band-pass f0, 16 codes | at most 5 % | 0.14 % | 0.07 % | 0.28 % |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Sequencer flow: setup and hold slack, routing violations | at least 0 ns, 0 | 797.7 ns, 0.113 ns, 0 | | |

| Row of the project | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band-pass f0, 50 kHz code | 35 to 70 kHz | 50.1 to 50.3 | 47.1 to 47.3 | 52.0 to 52.2 |
| Band-pass f0, 200 kHz code | 140 to 280 kHz | 195.5 to 197.5 | 184.2 to 186.1 | 202.1 to 204.7 |
| Band-pass above the ideal biquad beyond 2 f0, every code | at most 2 dB | -0.0001 dB | -0.0009 dB | +0.002 dB |
| Damping loop phase at 200 kHz, every Q code | within 35 mrad | -5.0 to 10.3 | -8.2 to 9.1 | -3.8 to 9.2 |
| Damping loop magnitude at 200 kHz, every Q code | within 3 % | -2.0 to -1.8 % | -1.8 to -1.6 % | -2.5 to -2.1 % |
| Q over 30 samples, Q = 0.707, 1 and 3 codes | within 20 % | 0.657 to 0.777, 0.933 to 1.095, 2.802 to 3.307 | | |
| Nominal LP offset at the pin, less its 3 uA, three Q codes | within 20 nA | -6.9 to +10.1 nA | -11.4 to +1.9 nA | -10.2 to +10.7 nA |
| LP offset sigma over 30 samples, three Q codes, against the 3 uA pedestal | at most 750 nA | 440, 449, 259 nA | | |
| LP offset sigma over 30 samples, three Q codes (goal) | at most 150 nA | 440, 449, 259 nA (missed) | | |
| Low-pass gain spread, Q = 1 and Q = 3 codes | at most 0.0333 | 0.0253, 0.0284 | | |
| Decay Q after a burst at f0, Q = 0.707, 1 and 3 codes | within 20 % | 0.706, 0.999, 3.027 | 0.701, 0.993, 2.952 | 0.710, 1.007, 3.119 |
| Pilot gain at 1 uA over 10 uA, 10 pF photodiode, Q = 3, 50, 100, 200 kHz codes | 0.9 to 1.1 | 1.016, 1.015, 0.993 | 1.010, 1.008, 0.994 | 1.028, 1.033, 0.991 |
| Front input loop peaking, 1 to 20 uA, 5 and 10 pF | at most 1 dB | 0.21 dB | 0.31 dB | 0.42 dB |
| READY margin at 1 uA with a 3-sigma offset at X, each sign, Q = 1 and Q = 3 | at least 0 us | 1.50 us | 1.50 us | 1.50 us |
| Wake at Q = 1, 1 uA, 3-sigma offset at X (goal) | at most 40 us | 39 us | 39 us | 39 us |
| Band-pass noise at f0 referred to IPD, 1 uA, Q = 3 (goal) | at most 0.25 nA/sqrt(Hz) | 0.28 (missed) | 0.33 (missed) | 0.26 (missed) |
| SNR of a 5 % pilot in the band-pass bandwidth, 1 uA, Q = 0.707, 1, 3 | printed | 2.1, 0.9, -2.1 dB | 1.1, 0.0, -3.5 dB | 2.3, 1.2, -1.6 dB |
| VDDA current 20 us after VDDD is lost while awake | at most 100 nA | 38 nA | 34 nA | 50 nA |
| Output current 20 us after VDDD is lost | at most 10 nA | 0.14 nA | 0.13 nA | 0.17 nA |
| Time to turn off after VDDD is lost | at most 10 us | 4.8 us | 4.5 us | 5.1 us |
| New READY after a 20 us VDDD dip, VDDA drop | 22 to 50 us | 28.5, 28.5 us | 28.5, 28.5 us | 27.5, 28.5 us |
| VCM overshoot, share of a load step | at most 20 % | 0.2 % | 3.5 % | 0.4 % |
| Gain error at 20 uA, IREF trimmed to 0.8 uA | at most 0.3 | | 0.063 | 0.025 |
| Envelope settled at READY, every wake bench, margin | at least 0 us | 1.50 | 1.50 | 1.50 |

The crossings of the specification's ranges (ss at 3.6 V and 0 C with 1.08 V logic, ff at 3.0 V and 70 C,
ss at 3.0 V and 70 C, ss with bcs passives, ff with wcs passives) are run outside CI by `make crossings`;
doc/crossings.md holds the last record.

## Set-up

Two commands do all the set-up on a machine with the kit, ngspice, OpenVAF, Yosys, Icarus, OpenROAD with its
flow scripts ($FLOW_HOME) and signoff installed:

```
make demo    # the whole macro at the typical corner: the func bench through signoff sim
make test    # measurement tests, then signoff run on every configuration, then the pending list
```

`make sim BENCH=ac CORNER=slow` runs one bench at one corner. `make seq-tb` and `make flow` run the
sequencer's testbench and its stock OpenROAD flow alone.

Records too long for CI are make targets, each writing its record under doc/ with the command and commit
that made it:

| Target | Record |
|---|---|
| `make crossings` | doc/crossings.md, each block's shortest bench at the crossings of the specification's ranges |
| `make codes` | doc/codes.md, READY time, active current and LP gain and offset per code |
| `make pilot-sweep` | doc/pilot_sweep.md, the band-pass pilot gain at 1 uA on every code |
| `make curves` | doc/transfer.png, doc/wake.png, doc/pilot_ipd.png and doc/bp_response.png |
| `make trim-samples` | doc/trim_samples.md, the main function at the lowest IREF trim over 30 samples at slow and fast |
| `make settle-offset` | doc/settle_offset.md, READY at 1 uA with a 3-sigma offset on the 50 and 200 kHz codes |
| `make model-thd`, `model-selectivity`, `model-lpstep` | doc/model_records.md, from the Verilog-A model |
| `make row-table` | the datasheet's row table, from the figures of a `make test` run |

## Sign-off

The project needs the `signoff` command, which runs the benches at every corner and holds each figure to
the locked rows of the specification (signoff/ammof.limits.toml, an unchanged copy). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its
reason, and that list also names every part of the specification not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the parents ammof_analog.spice and ammof.spice |
| rtl/ | the sequencer in SystemVerilog |
| tb/ | the sequencer's self-checking testbench and its reset test, for Icarus |
| sim/ | the one-vector wrapper that ngspice's d_cosim loads around the mapped sequencer |
| flow/ | the stock OpenROAD flow's configuration and constraints for the sequencer |
| model/ | the Verilog-A model of the filter, for OpenVAF |
| bench/ | plain ngspice decks, one a bench, with the shared fixtures |
| ammof_meas/ | the Python measurements (f0, Q, THD, wake time, ring-down, gains) and the model command |
| tests/ | tests of the measurements, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| scripts/ | the layout script of the MO-CCCA core, generators of the sequencer's netlists, the flow and testbench scripts, plots and tables |
| signoff/ | the sign-off configurations, the locked rows, the pending list, and the configurations run outside CI (crossings/, datasheet/) |
| doc/ | datasheet, design review, design failures, model, sequencer and the records |
