# Ammof datasheet

Ammof filters one monitor-photodiode current into a low-pass current for the average-power loop and a
band-pass current for the pilot-tone loop. Both outputs sink current from the next stage's diode-connected
PMOS loads on the host's supply, so the output current is the load's and not VDDA's. The filter is a
current-mode OTA-C biquad whose Q is set by a MO-CCCA, and a small sequencer on the logic supply wakes it
from power-down on a fixed schedule.

Every figure below names the run that made it and its source. No figure comes from a model yet. In every
run each block is its hand-written transistor netlist with estimated wire loads, except the MO-CCCA core,
which is its drawn and extracted layout, and the sequencer, which runs as the Liberty functions of its
mapped netlist in Icarus with kit stdcell buffers on transistors at its pins. The runs are:

| Run | Command | Commit | Corners |
|---|---|---|---|
| CI run | `.ci/run` (`make test`, `signoff run signoff/ammof.toml`) on a clean clone | b2dadab | tt, slow, fast |
| codes run | `make codes` | 13f7773 | tt, slow, fast |
| pilot run | `make pilot-sweep` | 13f7773 | tt, slow, fast |
| curves run | `make curves` | 13f7773 | tt |

The circuits and the sequencer are the same at both commits. The corners are those of the specification:
tt (3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, 0 C, wcs passives) and fast (ff, 3.6 V, 1.32 V, 70 C,
bcs passives).

## Pins

The pin voltages in power-down come from the pdown bench of the CI run.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the sequencer and the level-shifter inputs |
| VSS | supply | 0 V | ground |
| IPD | input | current in, pin near 0.7 to 0.85 V | photodiode anode, 1 to 20 uA average plus pilot; the cathode goes to the host's own supply |
| IREF | input | 1 uA in, pin near 0.64 to 0.79 V | bias reference from the host's own supply; always takes its current, also in power-down |
| ILP | output | sinks current, 1.0 V to VDDA | low-pass output, 1 uA + K x IPD/5 at DC |
| IBP | output | sinks current, 1.0 V to VDDA | band-pass output, 2 uA + IPD/5 x H_BP(f), gain +1 at f0 at every Q code |
| CLK | input | VDDD | 1 MHz clock |
| PD | input | VDDD | power-down, active high, asynchronous |
| F0_1, F0_0 | input | VDDD | f0 code |
| Q_1, Q_0 | input | VDDD | Q code |
| READY | output | VDDD | high when the outputs are valid |

## Codes

| F0 code | Nominal f0 | C1 / C2 units on |
|---|---|---|
| 00 | 50 kHz | 4 |
| 01 | 100 kHz | 2 |
| 10, 11 | 200 kHz | 1 |

The Q code sets K = n IB / 2 IA of the MO-CCCA and nothing else. The measured K per code is within 0.8 to
1.5 % of nominal at tt and within 3.8 % at every corner (mocca_k bench of the CI run, ammof_bias and the
extracted core).

| Q code | Q | K | Nominal low-pass gain ILP/IPD at DC |
|---|---|---|---|
| 00 | 0.707 | 1.00 | 0.200 |
| 01 | 1 | 0.707 | 0.141 |
| 10, 11 | 3 | 0.236 | 0.047 |

The low-pass gain is K/5 and so changes with the Q code. The average-power loop must use the setpoint of the
code in force. Both codes are sampled while the integrators are held in reset after PD falls, from two equal
synchronised samples, and are held while READY is high. A new code therefore takes effect only through a
power-down cycle, and READY is low across every gain change.

### Low-pass gain and setpoint per Q code

From the transfer bench of the codes run, analog top at the 100 kHz code, schematic with the extracted
core. The gain is incremental between 8 and 12 uA. The setpoint is ILP at IPD = 10 uA, and the offset is ILP
with no photocurrent less its 1 uA, without mismatch.

| Q code | Figure | tt | slow | fast |
|---|---|---|---|---|
| 00 (0.707) | gain | 0.2007 | 0.1981 | 0.2044 |
| 00 (0.707) | ILP at 10 uA | 3.018 uA | 2.990 uA | 3.049 uA |
| 00 (0.707) | offset less 1 uA | -2.1 nA | -1.7 nA | -10.0 nA |
| 01 (1) | gain | 0.1429 | 0.1407 | 0.1460 |
| 01 (1) | ILP at 10 uA | 2.417 uA | 2.397 uA | 2.437 uA |
| 01 (1) | offset less 1 uA | -15.6 nA | -11.8 nA | -27.2 nA |
| 10, 11 (3) | gain | 0.0477 | 0.0470 | 0.0488 |
| 10, 11 (3) | ILP at 10 uA | 1.476 uA | 1.467 uA | 1.481 uA |
| 10, 11 (3) | offset less 1 uA | -2.5 nA | -2.9 nA | -8.0 nA |

The gain lies within 3.5 % of K/5 on every Q code and corner. The setpoint follows as 1 uA plus the gain
times IPD.

## Wake-up sequence

PD is the sequencer's asynchronous reset. While PD is high the bias is off, the integrators are held at VCM,
the outputs and their offsets are off and READY is low. The host holds PD high while the supplies ramp.

| Phase | Clocks | What happens |
|---|---|---|
| synchronise | 2 to 3 | PD release passes two flip-flops |
| BIAS | 8 | bias and VCM settle, integrators held in reset, codes sampled |
| SETTLE | 9 to 68, by code | integrators released, filter settles, outputs still off |
| RUN | | outputs and offsets on, READY high |

SETTLE comes from a table of the codes in the sequencer. Each entry lets the band-pass envelope come within
5 % of its final value before READY at every corner, with 10 % and at least two clocks to spare. READY rises
8 + SETTLE + 3.5 clocks after PD falls when PD falls half a clock before a clock edge, and up to half a clock
earlier or later otherwise. The simulated times are from the supply_codes bench of the codes run (whole macro
with the sequencer, PD falling half a clock before an edge, READY crossing 0.5 V).

| F0 code | Q = 0.707 | Q = 1 | Q = 3 |
|---|---|---|---|
| 00 (50 kHz) | 28 clocks, 39.5 us | 36 clocks, 47.5 us | 68 clocks, 79.5 us |
| 01 (100 kHz) | 14 clocks, 25.5 us | 17 clocks, 28.5 us | 42 clocks, 53.5 us |
| 10, 11 (200 kHz) | 9 clocks, 20.5 us | 11 clocks, 22.5 us | 19 clocks, 30.5 us |

Each cell gives SETTLE and the READY time after PD falls. The simulated READY times agree with these within
4 ns on every code at tt, slow and fast.

Without a clock READY never rises.

## Supply current

Active VDDA current with READY high, 10 uA with a 10 % pilot, mean over 6 us, from the supply_codes bench of
the codes run (whole macro with the sequencer). The f0 code only switches capacitors, so the current depends
on the Q code alone. The specification's active-current row is held at tt only.

| Q code | tt | slow | fast |
|---|---|---|---|
| 00 (0.707) | 12.77 to 12.78 uA | 12.70 to 12.71 uA | 12.90 to 12.91 uA |
| 01 (1) | 13.78 to 13.81 uA | 13.71 to 13.74 uA | 13.90 to 13.92 uA |
| 10, 11 (3) | 12.43 to 12.46 uA | 12.36 to 12.39 uA | 12.55 to 12.57 uA |

Each range is over the three f0 codes. The Q = 1 code draws most. It is the only code with IA high and the
full output mirror ratio. Every code meets the specification's 30 uA and the stretch goal of 15 uA.

In power-down VDDA draws 3.4 nA (tt), 3.0 nA (slow) and 5.5 nA (fast) with 20 uA and a pilot on IPD (pdown
bench of the CI run). On wake the VCM buffer draws 75 to 165 uA for about 1 to 2 us while it charges the
integrator nodes (bias bench, schematic, Ammof design failures, section "VCM wake tail at the slow corners").

## Performance

From the CI run, 100 kHz code, IPD = 10 uA unless stated. The band-pass rows of the specification run on the
extracted core as it sits in the analog top.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band-pass f0 over the Q codes, 50 kHz code | 50.0 to 50.3 kHz | 47.0 to 47.3 kHz | 51.9 to 52.2 kHz |
| Band-pass f0 over the Q codes, 100 kHz code | 99.3 to 99.6 kHz | 93.5 to 93.7 kHz | 102.9 to 103.2 kHz |
| Band-pass f0 over the Q codes, 200 kHz code | 195.5 to 196.6 kHz | 184.2 to 185.3 kHz | 202.1 to 203.5 kHz |
| Q at codes 00, 01, 10 | 0.710, 1.002, 3.015 | 0.706, 0.995, 2.937 | 0.715, 1.009, 3.084 |
| Q over 30 mismatch samples at codes 00, 01, 10 | 0.587 to 0.743, 0.840 to 1.048, 2.543 to 3.158 | | |
| Band-pass THD, Q = 3, 20 % pilot at f0 | 0.43 % | 0.38 % | 0.49 % |
| Ring-down 60 us after the pilot stops, Q = 3 | 0.35 % | 0.48 % | 0.38 % |
| Band-pass and low-pass gain error after READY, Q = 0.707 | 0.9 % | 1.7 % | 2.5 % |
| Same at 20 uA with IREF trimmed to 0.8 uA | | 6.6 % | 3.1 % |
| Output current while powered down | 0.003 nA | 0.003 nA | 0.003 nA |
| Output current from PD release until READY, largest over the wake benches | 1.42 nA | 1.33 nA | 1.33 nA |
| Band-pass envelope within 5 % after PD falls, Q = 1 | 39 us | 39 us | 39 us |
| Outputs within 5 % after READY, 10 uA (LP, BP) | 0.07, 0.13 us | 0.06, 0.11 us | 0.08, 0.18 us |
| Outputs within 5 % after READY, 1 uA, 200 kHz, Q = 0.707 (LP, BP) | 0.50, 0.17 us | 0.12, 0.14 us | 0.61, 0.20 us |
| IPD pin in power-down at 20 uA | 0.78 V | 0.85 V | 0.70 V |
| IREF pin in power-down | 0.72 V | 0.79 V | 0.64 V |
| Low-pass gain spread, sigma/mean, 30 samples | 0.0279 | | |

The band-pass gain at f0 is about 0.2 (-14 dB) on every code. Above 2 f0 the band-pass lies at or below an
ideal biquad of its own f0 and Q on every code and corner (stop-band row), so the damping loop adds no second
resonance.

## Curves

The band-pass response on every code, from the ac bench of the curves run at tt (schematic with the extracted
core):

![Band-pass response](bp_response.png)

The outputs against the average photodiode current, from the transfer bench of the curves run at tt, 100 kHz
code (schematic with the extracted core). The band-pass amplitude is the small-signal gain at the f0 found at
10 uA times a 20 % pilot, and a 10 % pilot gives half. At 1 uA the pilot run finds the gain of a transient
20 % pilot within 0.2 % of the small-signal gain.

![Outputs against the photodiode current](transfer.png)

A wake-up at Q = 1 on the 100 kHz code with 10 uA and a 20 % pilot, from the wake bench of the curves run at
tt (whole macro with the sequencer, schematic with the extracted core). The outputs stay off until READY, and
the band-pass envelope has settled by then.

![Wake-up](wake.png)

The drawn MO-CCCA core (`make layout-plot`):

![MO-CCCA core layout](mocca_core_layout.png)

## Pilot gain at 1 uA

At 1 uA the front mirror's input device has about 27 uS at most, and with the 5 pF photodiode and the
mirror's own gate capacitance its pole comes near the 200 kHz code. The pilot gain at 1 uA is therefore given
per code. The pilot run drives a 20 % pilot at the f0 found at 10 uA on the same code and corner, and reads
the band-pass amplitude after seven envelope time constants (analog top, schematic with the extracted core).
The record Pilot gain at 1 uA holds every code at every corner.

| F0 code | tt | slow | fast |
|---|---|---|---|
| 00 (50 kHz) | 0.1970 to 0.1973 (-0.6 %) | 0.1948 to 0.1968 (-0.4 to -0.5 %) | 0.1973 to 0.2001 (-0.8 to -0.9 %) |
| 01 (100 kHz) | 0.1934 to 0.1944 (-2.7 %) | 0.1900 to 0.1934 (-2.1 %) | 0.1934 to 0.1993 (-3.5 to -3.6 %) |
| 10, 11 (200 kHz) | 0.1816 to 0.1846 (-9.5 to -9.6 %) | 0.1778 to 0.1826 (-7.7 to -7.9 %) | 0.1799 to 0.1928 (-11.9 to -12.1 %) |

Each cell gives the band-pass pilot gain at 1 uA over the three Q codes, and in brackets its change against
the small-signal gain at f0 at 10 uA on the same code.

The loss does not depend on the Q code. It comes from the input pole, so a modulation loop that runs at 1 uA
on the 200 kHz code sees up to 12 % less pilot than at 10 uA.

## Limits of use

- IREF moves every Gm together and so trims f0, but it also scales IB and IA of the MO-CCCA. Keep IREF
  between 0.8 and 1.2 uA. At 0.8 uA a 20 uA input with a 20 % pilot still meets the main-function limit at
  slow and fast (trim bench of the CI run).
- Q varies by about 4 % (one sigma) over mismatch. The worst of 30 samples lies 17 % low at the Q = 0.707
  code (acq bench of the CI run).
- Without mismatch the low-pass offset lies within 30 nA of its 1 uA on every code and corner, but its spread
  over mismatch is large (see Low-pass offset below). The average-power loop must not rely on the 1 uA offset of
  an untrimmed part.
- The low-pass output mirror uses large devices for matching. A hand estimate from its gate capacitance puts
  its own pole between 100 and 300 kHz (not simulated on its own). This does not matter to an average-power
  loop, but the low-pass output is not a wideband copy of the filter's low-pass response.
- The band-pass output mirror uses small devices for speed. Its gain mismatch has not been simulated; a hand
  estimate from the unit area gives a few percent.
- The pilot gain falls at 1 uA on the 200 kHz code, as shown above.

## Low-pass offset

The low-pass output carries a fixed 1 uA offset, so that it never clips at low input. Without mismatch the
offset at the pin less its 1 uA is -2.1 nA (tt), -1.7 nA (slow) and -10.0 nA (fast) at the Q = 0.707 code,
within the project's 20 nA (lpgain bench of the CI run). The project's row holds only this code. On the
Q = 1 code the codes run gives -15.6 nA (tt), -11.8 nA (slow) and -27.2 nA (fast), so the fast corner lies
outside 20 nA there. Over 30 mismatch samples at tt the sigma is 467 nA (lpgain bench of the CI run, Q = 0.707
code), against a printed goal of 150 nA, which is missed. OTA1's mirrors give most of this spread, which is
more than ten times the nominal offset of any code.

## Checks not met, skipped or waived

- The LP offset sigma over 30 samples (467 nA) misses its goal of 150 nA. The row is printed and gates
  nothing.
- The nominal LP offset row is held on the Q = 0.707 code only. On the Q = 1 code the offset at fast is
  -27.2 nA, outside the row's 20 nA (codes run). No row covers it.
- The pilot gain at 1 uA, the per-code current at slow and fast, and the per-code LP figures are records of
  runs outside CI. No row holds them.
- The Verilog-A model and its bench are not built, so the model row (band-pass f0 of the model against the
  transistors within 5 %) has no figure, and no figure in this datasheet comes from a model.
- The sequencer's self-checking bench, its Icarus reset test and its OpenROAD flow (setup, hold, routing) are
  not built and have no figure.
- The sequencer runs in every bench as the Liberty functions of its mapped netlist, not as the kit's
  transistor-level cells, because those stop ngspice with "timestep too small" at clock edges (Ammof design
  failures, the section on the sequencer transient).
- The benches of the whole macro reach their first operating point at some corners only through ngspice's
  transient fallback, starting from power-down. Their figures are read from steady windows.
- The active current row is held at tt only, as the specification states it. The codes run adds slow and
  fast for information.
- The rows that centre Q within 5 % are held at tt only. At the crossing fast_hot_low_supply the Q = 0.707
  and Q = 1 codes on the 200 kHz code lie outside them (0.752 and 1.071), and inside the 20 % rows (record
  Crossings).
- The IREF trim row is held at slow and fast only, where f0 and headroom are at their extremes.
- Apart from the MO-CCCA core, no block is drawn, so the rows run on schematics with estimated wire loads.

## Row table

The table of every row of the specification and of the project, with its limit, its figure at each corner,
its source and its run, is made from the final CI run by

```
make test
make row-table RUN="make test (signoff run signoff/ammof.toml) at commit COMMIT on a clean clone"
```

which writes the record Row table. It is not filled yet. A row to which the run gives no figure shows "no
figure" and is listed under the table.
