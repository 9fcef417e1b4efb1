# Ammof

Ammof is a hard macro on IHP SG13G2 for a 3.3 V optical-transceiver controller. It takes one
monitor-photodiode current and gives, at the same time, a low-pass current for the average-power loop and a
band-pass current that picks out the bias pilot tone for the modulation loop. The filter is a current-mode
OTA-C biquad whose Q is set by a multi-output current-controlled current amplifier (MO-CCCA) built from
square-law square-root cells, after Li, Wang, Zhu and Hu, "Universal Current-Mode Filters Based on OTA and
MO-CCCA" (IETE Journal of Research, 2017), sections 2 and 3. It draws 12.5 to 13.8 uA from VDDA (supply bench of the CI run below, schematic with the extracted core) and wakes
from power-down on a fixed schedule set by a small sequencer on the 1.2 V logic supply.

```
 IPD --> [front 50:1] --> X --> [MO-CCCA, K] --> N1 (C1) --> [OTA1, Gm1] --+--> N2 (C2 + R) --> [OTA2, Gm2]
                          ^                     ^                         |                      |
                          +------ -Gm1 v1 ------|-------------------------+                      |
                                                +------------------ -Gm2 v2 -------------------+
                   -Gm1 v1 --> [band-pass mirror x10, +2 uA] --> IBP
                   -Gm2 v2 --> [low-pass mirror x10, +1 uA]  --> ILP
 IREF --> [bias, VCM, power-down gating] --> every block
 CLK, PD, F0[1:0], Q[1:0] --> [sequencer] --> [level shifters] --> bias, integrator reset, outputs, codes; READY
```

The filter runs at 1/50 of the photodiode current and follows omega0 = sqrt(Gm1 Gm2 / C1 C2) and
Q = (1/K) sqrt(C1 Gm2 / C2 Gm1). With C1 = C2/2 and Gm1 = Gm2, Q = 0.707/K, so the Q code only changes K.
The f0 code switches capacitor units. doc/datasheet.md describes the pins, codes and sequence.

## Results

The figures below come from `.ci/run` (`make test`, that is `signoff run` on every configuration) on a clean
clone at commit 390dae1, at the corners of the specification: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C) and
fast (ff, 3.6 V, 70 C). Every block ran as its hand-written schematic netlist except the MO-CCCA core, which
ran as its drawn and extracted layout (doc/mocca_core_layout.png), and the sequencer, which ran as its mapped
netlist's Liberty functions through d_cosim. signoff labels every row of the macro "met on the schematic",
because the other blocks are not drawn. The model row compares the Verilog-A model with the transistors. The
datasheet's row table (doc/datasheet.md, made by `make row-table` from the same run) holds every row of the
specification and of the project at every corner, with its source.

That run ended in SIGNOFF PASS for the macro and for the MO-CCCA core. The LP offset sigma, a printed goal,
missed at every Q code, and signoff/pending lists it. signoff/pending also holds the supply monitor's 15 nA
from VDDA while awake, where the plan asks for a detector with no static current, and one item of the tool:
the sequencer's transistor-level cells, which ngspice cannot run (doc/failures.md).

| Row of the specification | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band-pass f0, every Q code, 100 kHz code | 70 to 140 kHz | 99.3 to 99.6 | 93.5 to 93.7 | 102.9 to 103.2 |
| Band-pass Q, Q = 0.707 code | 0.566 to 0.848 | 0.710 | 0.705 | 0.715 |
| Band-pass Q, Q = 1 code | 0.8 to 1.2 | 1.002 | 0.995 | 1.009 |
| Band-pass Q, Q = 3 code | 2.4 to 3.6 | 3.015 | 2.937 | 3.084 |
| f0 across the Q codes (stretch) | at most 3 % | 0.30 % | 0.25 % | 0.28 % |
| Active VDDA current, READY high, per Q code | at most 30 uA (stretch 15 uA) | 12.5 to 13.8 uA | | |
| Power-down VDDA current | at most 100 nA | 0.07 nA | 0.03 nA | 5.8 nA |
| Output current while powered down | at most 10 nA | below 0.001 nA | below 0.001 nA | 0.003 nA |
| Output current from PD release until READY | at most 10 nA | 1.24 nA | 1.42 nA | 1.33 nA |
| Wake-up at Q = 1, release to envelope within 5 % | at most 50 us | 39 us | 39 us | 39 us |
| Band-pass THD, Q = 3, 20 % pilot at f0 | at most 1 % | 0.43 % | 0.38 % | 0.49 % |
| Ring-down 60 us after the pilot stops, Q = 3 | at most 5 % | 0.35 % | 0.48 % | 0.38 % |
| Low-pass gain spread, sigma/mean of 30 samples | at most 0.0333 | 0.0231 | | |
| Main function, gain error after READY, Q = 0.707 | at most 0.15 (tt), 0.3 | 0.016 | 0.016 | 0.032 |
| Model against transistors, band-pass f0, 16 codes | at most 5 % | 0.43 % | 0.42 % | 0.60 % |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Sequencer flow: setup and hold slack, routing violations | at least 0 ns, 0 | 797.7 ns, 0.114 ns, 0 | | |

| Row of the project | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band-pass f0, 50 kHz code | 35 to 70 kHz | 50.0 to 50.3 | 47.0 to 47.3 | 51.9 to 52.2 |
| Band-pass f0, 200 kHz code | 140 to 280 kHz | 195.4 to 196.6 | 184.2 to 185.3 | 202.0 to 203.6 |
| Band-pass above the ideal biquad beyond 2 f0, every code | at most 2 dB | -0.004 dB | -0.004 dB | -0.005 dB |
| Damping loop phase at 200 kHz, every Q code | within 35 mrad | -5.0 to 10.3 | -8.2 to 9.1 | -3.8 to 9.2 |
| Damping loop magnitude at 200 kHz, every Q code | within 3 % | -2.0 to -1.8 % | -1.8 to -1.6 % | -2.5 to -2.1 % |
| Q over 30 samples, Q = 0.707, 1 and 3 codes | within 20 % | 0.648 to 0.783, 0.912 to 1.099, 2.766 to 3.268 | | |
| Nominal LP offset at the pin, less its 1 uA, three Q codes | within 20 nA | -5.5 to +12.2 nA | -2.1 to +12.1 nA | -16.5 to +5.1 nA |
| LP offset sigma over 30 samples, Q = 0.707, 1 and 3 codes (goal) | at most 150 nA | 504, 461, 241 nA (missed) | | |
| Low-pass gain spread, Q = 1 and Q = 3 codes | at most 0.0333 | 0.0228, 0.0256 | | |
| Decay Q after a burst at f0, Q = 0.707, 1 and 3 codes | within 20 % | 0.705, 0.998, 3.027 | 0.701, 0.993, 2.952 | 0.709, 1.005, 3.118 |
| VDDA current 20 us after VDDD is lost while awake | at most 100 nA | 36 nA | 33 nA | 47 nA |
| Output current 20 us after VDDD is lost | at most 10 nA | 0.14 nA | 0.13 nA | 0.17 nA |
| Time to turn off after VDDD is lost | at most 10 us | 4.3 us | 4.0 us | 4.6 us |
| New READY after a 20 us VDDD dip, VDDA drop | 22 to 50 us | 28.5, 28.5 us | 28.5, 28.5 us | 27.5, 28.5 us |
| Output current from 10 us after a dip or drop until the new READY | at most 10 nA | 1.25 nA | 1.25 nA | 1.19 nA |
| Supply monitor: VDDA at which SUPPLY_OK rises, falls | at most 2.7 V, at least 0.3 V | 1.98, 0.69 V | 1.80, 0.54 V | 2.12, 0.85 V |
| VCM overshoot, share of a load step | at most 20 % | 0.4 % | 10.9 % | 0.4 % |
| Gain error at 20 uA, IREF trimmed to 0.8 uA | at most 0.3 | | 0.066 | 0.029 |
| Envelope settled at READY, every wake bench, margin | at least 0 us | 1.50 | 1.50 | 1.50 |

The crossings of the specification's ranges (ss at 3.6 V and 0 C with 1.08 V logic, ff at 3.0 V and 70 C,
ss at 3.0 V and 70 C, ss with bcs passives, ff with wcs passives) are run outside CI by `make crossings`;
doc/crossings.md holds the last record, made before the last two circuit changes (doc/datasheet.md names
them), in which every binding row was met.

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
| `make curves` | doc/transfer.png, doc/wake.png and doc/bp_response.png |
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
