# Ammof

Ammof is a hard macro on IHP SG13G2 for a 3.3 V optical-transceiver controller. It takes one
monitor-photodiode current and gives, at the same time, a low-pass current for the average-power loop and a
band-pass current that picks out the bias pilot tone for the modulation loop. The filter is a current-mode
OTA-C biquad whose Q is set by a multi-output current-controlled current amplifier (MO-CCCA) built from
square-law square-root cells, after Li, Wang, Zhu and Hu, "Universal Current-Mode Filters Based on OTA and
MO-CCCA" (IETE Journal of Research, 2017), sections 2 and 3. It draws 13.7 to 15.1 uA from VDDA and wakes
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

Figures from `signoff run signoff/ammof.toml` on the schematic (every block as hand-written transistors, the
sequencer as its mapped netlist in Icarus), at the corners of the specification: tt (3.3 V, 27 C),
slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V, 70 C). No block is drawn yet, so no figure comes from an extracted
layout, and no figure comes from a model.

The figures come from one run of `signoff run signoff/ammof.toml` at commit f29f604 (verdict SIGNOFF OPEN,
5.5 minutes on 8 cores). Every row above is marked "met on the schematic" there; the rows of the drawn core,
the model and the sequencer's own checks wait on parts that are not built, as signoff/pending lists.
signoff notes that the benches with the sequencer (supply, pdown, wake, func) and the OTA bench reached their
operating point only through ngspice's transient fallback. The sequenced benches start with PD high, so the
sequencer and the level shifters begin from their reset state. The sequencer runs as its mapped netlist in
Icarus inside ngspice, with the kit's buffers on transistors at its pins, for the reason given in
doc/failures.md.

| Row of the specification | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band-pass f0, every Q code | 70 to 140 kHz | 100.4 to 104.6 | 93.9 to 95.5 | 105.1 to 114.2 |
| Band-pass Q, Q = 0.707 code | 0.566 to 0.848 | 0.603 | 0.622 | 0.577 |
| Band-pass Q, Q = 1 code | 0.8 to 1.2 | 0.908 | 0.919 | 0.894 |
| Band-pass Q, Q = 3 code | 2.4 to 3.6 | 2.83 to 2.86 | 2.77 | 2.97 |
| f0 across the Q codes (stretch) | at most 3 % | 4.1 % | 1.8 % | 8.3 % |
| Active VDDA current, READY high, per Q code | at most 30 uA | 13.7 to 15.1 uA | | |
| Active VDDA current (stretch) | at most 15 uA | 15.1 uA (missed) | | |
| Power-down VDDA current | at most 100 nA | 3.1 nA | 2.9 nA | 5.1 nA |
| Output current while powered down | at most 10 nA | 0.003 nA | 0.003 nA | 0.006 nA |
| Output current from PD release until READY | at most 10 nA | 0.48 nA | 0.30 nA | 0.64 nA |
| Wake-up at Q = 1, release to envelope within 5 % | at most 50 us | 47 us | 47 us | 47 us |
| Band-pass THD, Q = 3, 20 % pilot at f0 | at most 1 % | 0.42 % | 0.37 % | 0.49 % |
| Ring-down 60 us after the pilot stops, Q = 3 | at most 5 % | 0.24 % | 0.35 % | 0.27 % |
| Low-pass gain spread, sigma/mean of 30 seeds | at most 0.0333 | 0.0259 | | |
| Main function, gain error after READY, Q = 0.707 | at most 0.15 (tt), 0.3 | 0.036 | 0.022 | 0.056 |
| Model against transistors, band-pass f0 | at most 5 % | not built | | |
| Sequencer bench, reset test, flow slack and routing | 0 failures, 0 ns | not built | | |

## Set-up

Two commands do all the set-up on a machine with the kit, ngspice, Yosys, Icarus and signoff installed:

```
make demo    # the whole macro at the typical corner: the func bench through signoff sim
make test    # measurement tests, then signoff run on every configuration, then the pending list
```

`make sim BENCH=ac CORNER=slow` runs one bench at one corner.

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
| sim/ | the one-vector wrapper that ngspice's d_cosim loads around the mapped sequencer |
| bench/ | plain ngspice decks, one a bench, with the shared fixtures |
| ammof_meas/ | the Python measurements (f0, Q, THD, wake time, ring-down, gains) that the decks' post steps run |
| tests/ | tests of the measurements; their inputs are in tests/cases/ |
| scripts/ | generators of the sequencer's netlists (build/ only) |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | datasheet, design review, design failures |
