# Ammof datasheet

Ammof filters one monitor-photodiode current into a low-pass current for the average-power loop and a
band-pass current for the pilot-tone loop. Both outputs sink current from the next stage's diode-connected
PMOS loads on the host's supply, so the output current is the load's and not VDDA's. The filter is a
current-mode OTA-C biquad whose Q is set by a MO-CCCA, and a small sequencer on the logic supply wakes it
from power-down on a fixed schedule.

Every figure below names the run that made it and its source. In every transistor run each block is its
hand-written netlist with estimated wire loads, except the MO-CCCA core, which is its drawn and extracted
layout, and the sequencer, which runs as the Liberty functions of its mapped netlist in Icarus with kit
stdcell buffers on transistors at its pins. The model row compares the Verilog-A model with those
transistors. The runs are:

| Run | Command | Commit | Corners |
|---|---|---|---|
| CI run | `.ci/run` (`make test`, `signoff run` on every configuration) on a clean clone | 3d6068b | tt, slow, fast |
| codes run | `make codes` | df8e64f | tt, slow, fast |
| pilot run | `make pilot-sweep` | f9d21cb | tt, slow, fast |
| curves run | `make curves` | f9d21cb | tt |
| trim run | `make trim-samples` | 908ccc0 | slow, fast, 30 samples each |
| settle run | `make settle-offset` | f38986e | tt, slow, fast |
| crossings run | `make crossings` | f230fbe | the five crossings |

The records were made on the same circuits as the CI run. Between their commits and the CI run's only the
largest time step and the integration method of the wake_q3_50k bench, the records' own scripts and the
documents changed. The corners
are those of the specification: tt (3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, 0 C, wcs passives) and fast
(ff, 3.6 V, 1.32 V, 70 C, bcs passives).

## Pins

The pin voltages in power-down come from the pdown bench of the CI run.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the sequencer and the level-shifter inputs |
| VSS | supply | 0 V | ground |
| IPD | input | current in, pin near 1.5 to 1.8 V | photodiode anode, 1 to 20 uA average plus pilot; the cathode goes to the host's own supply |
| IREF | input | 1 uA in, pin near 0.64 to 0.79 V | bias reference from the host's own supply; always takes its current, also in power-down |
| ILP | output | sinks current, 1.0 V to VDDA | low-pass output, 3 uA + K x IPD/5 at DC |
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

The gain is incremental between 8 and 12 uA and the setpoint is ILP at IPD = 10 uA, both from the transfer
bench of the codes run (analog top at the 100 kHz code). The offset is ILP with no photocurrent less its
3 uA pedestal, without mismatch, from the lpgain bench of the CI run (rows lp_offset_nominal,
lp_offset_nominal_q1 and lp_offset_nominal_q3, each within 20 nA); the transfer bench gives the same to
0.1 nA.

| Q code | Figure | tt | slow | fast |
|---|---|---|---|---|
| 00 (0.707) | gain | 0.2005 | 0.1979 | 0.2042 |
| 00 (0.707) | ILP at 10 uA | 5.028 uA | 4.992 uA | 5.067 uA |
| 00 (0.707) | offset less 3 uA | +10.1 nA | +1.9 nA | +10.7 nA |
| 01 (1) | gain | 0.1428 | 0.1405 | 0.1459 |
| 01 (1) | ILP at 10 uA | 4.424 uA | 4.396 uA | 4.452 uA |
| 01 (1) | offset less 3 uA | -6.9 nA | -11.4 nA | -10.2 nA |
| 10, 11 (3) | gain | 0.0477 | 0.0469 | 0.0487 |
| 10, 11 (3) | ILP at 10 uA | 3.478 uA | 3.462 uA | 3.491 uA |
| 10, 11 (3) | offset less 3 uA | +0.7 nA | -7.8 nA | +3.0 nA |

The gain lies within 3.5 % of K/5 on every Q code and corner. The setpoint follows as 3 uA plus the gain
times IPD.

## Wake-up sequence

PD is the sequencer's asynchronous reset. While PD is high the bias is off, the integrators are held at VCM,
the outputs and their offsets are off and READY is low. The host holds PD high while the supplies ramp.

| Phase | Clocks | What happens |
|---|---|---|
| synchronise | 2 to 3 | PD release passes two flip-flops |
| BIAS | 8 | bias and VCM settle and codes are sampled; the integrators are released after the first 4 clocks |
| SETTLE | 9 to 112, by code | filter settles, outputs still off |
| RUN | | outputs and offsets on, READY high |

SETTLE comes from a table of the codes in the sequencer. Each entry lets the band-pass envelope come within
5 % of its final value before READY at every corner, with 10 % and at least two clocks to spare, at 10 uA.
The Q = 3 entries and the 50 kHz, Q = 1 entry are longer, because at 1 uA a 3-sigma mismatch offset at X
steps the integrators by about ten times the photocurrent's share when they are released (see READY with a
mismatch offset below). A code taken late in BIAS holds the integrators in reset until SETTLE, so every code
gets its whole SETTLE from reset.

READY rises 8 + SETTLE + 3.5 clocks after PD falls when PD falls half a clock before a clock edge, and up to
half a clock earlier or later otherwise. The simulated times are from the supply_codes bench of the codes run (whole macro
with the sequencer, PD falling half a clock before an edge, READY crossing 0.5 V).

| F0 code | Q = 0.707 | Q = 1 | Q = 3 |
|---|---|---|---|
| 00 (50 kHz) | 28 clocks, 39.5 us | 38 clocks, 49.5 us | 112 clocks, 123.5 us |
| 01 (100 kHz) | 14 clocks, 25.5 us | 17 clocks, 28.5 us | 56 clocks, 67.5 us |
| 10, 11 (200 kHz) | 9 clocks, 20.5 us | 11 clocks, 22.5 us | 28 clocks, 39.5 us |

Each cell gives SETTLE and the READY time after PD falls. The simulated READY times agree with these within
4 ns on every code at tt, slow and fast.

Without a clock READY never rises.

### READY with a mismatch offset

At release the integrators step to a DC point that carries the node offsets of the part. At 1 uA the
3-sigma offset, referred to X, is 151, 196 and 306 nA at the Q = 0.707, 1 and 3 codes (from the LP offset's
sigma over 30 samples, 504, 461 and 241 nA at the pin, divided by 10 K), about ten times the photocurrent's
20 nA share at X. The integrators are therefore released four clocks into BIAS, and the longer entries of
the table above let that step die out before READY.

The wake_offset bench (whole macro with the sequencer, 1 uA with a 20 % pilot, a current source at X in each
sign) holds the Q = 1 and Q = 3 codes of the 100 kHz code in CI: the envelope is within 5 % one pilot period
and 2 us after READY with 1.50 us to spare at tt, slow and fast, and the wake at Q = 1 takes 39 us. The record
READY with a 3-sigma offset at 1 uA (settle run, at a 10 ns step) holds the other codes: every Q code of the
50 kHz code, the Q = 0.707 code of the 100 kHz code, and the Q = 0.707 and Q = 3 codes of the 200 kHz code.
The margin is 1.50 to 2.00 us in every case, with READY 39.5, 49.5 and 123.5 us after PD falls on the 50 kHz
code, 25.5 us on the 100 kHz, Q = 0.707 code and 20.5 and 39.5 us on the 200 kHz, Q = 0.707 and Q = 3 codes. The 200 kHz, Q = 1 entry was
run once at slow (11 clocks, margin 1.50 us with the offset in either sign, before the deck took gear
integration) and is not in the record.

With these offsets the LP pin stays inside its one-quadrant range at 1 uA: at the Q = 1 code it reads 1.74 and
4.55 uA for the two signs, against 3.14 uA from the pedestal and the nominal gain (wake_offset runs of the CI run at tt, mean
of the last samples).

## Supply sequencing

The host holds PD high while the supplies ramp. A supply monitor on VDDA (ammof_supmon) covers the loss of
either supply while PD is low: its VDDD-absent latch forces the analog part into its power-down state, and
both its detectors drive SUPPLY_OK, a reset of the sequencer beside PD. While SUPPLY_OK is low the sequencer
is held in reset; once it rises, a three-stage synchroniser holds every other register in reset for three
more clocks, and the wake-up then reruns from its start with freshly sampled F0 and Q codes (doc/sequencer.md).

| Event | What the macro does |
|---|---|
| VDDA ramps with VDDD absent | the latch sets as VDDA rises; the analog part stays off and SUPPLY_OK is low until VDDD arrives |
| VDDD absent while awake | the latch sets within a few microseconds: bias, outputs and offsets off, integrators held in reset, codes at their power-down state; READY falls with VDDD |
| VDDD returns, PD low | the latch clears, SUPPLY_OK rises, and the wake-up reruns; READY stays low until it ends |
| VDDA falls below 0.54 to 0.85 V with VDDD up | SUPPLY_OK falls and READY falls at once |
| VDDA back above 1.80 to 2.12 V | SUPPLY_OK rises, and the wake-up reruns |

The levels of the VDDA-absent flag come from a VDDA triangle over 100 us each way with VDDD up, in the
supmon bench (schematic of ammof_supmon, `signoff sim signoff/ammof.toml supmon --corner tt,slow,fast` at
commit 79f6305): it clears at 1.98, 1.80 and 2.12 V and sets at 0.69, 0.54 and 0.85 V at tt, slow and fast.
VDDA must therefore rise above about 2.1 V before SUPPLY_OK rises; a VDDA that rises slowly through the
range in which the filter does not work yet still needs PD held high, as at power-up. With VDDA up, the
flag draws under 1 nA from VDDD.

The figures below come from the vddd_loss, vddd_dip and vdda_drop benches (whole macro with the sequencer,
schematic with the extracted core, 10 uA with a 20 % pilot, awake at the Q = 1 code of the 100 kHz code;
`signoff sim signoff/ammof.toml vdda_drop vddd_dip vddd_loss --corner tt,slow,fast` at commit 79f6305). In
vddd_loss VDDD falls from its nominal to 0 V in 1 us at 40 us; in vddd_dip it falls in the same way, stays
absent for 20 us and comes back with PD low; in vdda_drop VDDA does so with VDDD up. In both of these the Q
code is changed to Q = 0.707 during the dip, and the rerun wake-up takes it.

| Figure | tt | slow | fast |
|---|---|---|---|
| VDDD lost: time until VDDA current is under 1 uA and each output under 10 nA | 4.30 us | 4.01 us | 4.64 us |
| VDDD lost: time until VDDA current is under 100 nA | 12.4 us | 11.7 us | 13.8 us |
| VDDD lost: mean VDDA current 20 to 25 us after the loss | 36.1 nA | 32.7 nA | 47.3 nA |
| VDDD lost: largest output current 20 to 25 us after the loss | 0.14 nA | 0.13 nA | 0.17 nA |
| VDDD dip: READY falls after the loss | 0.50 us | 0.50 us | 0.50 us |
| VDDD dip: new READY after VDDD is back | 28.5 us | 28.5 us | 27.5 us |
| VDDD dip: largest output current before the new READY (from 10 us after the loss) | 1.01 nA | 0.93 nA | 1.14 nA |
| VDDA drop: READY falls after the loss | 0.83 us | 0.88 us | 0.78 us |
| VDDA drop: new READY after VDDA is back | 28.5 us | 28.5 us | 28.5 us |
| VDDA drop: largest output current before the new READY (from 10 us after the loss) | 1.25 nA | 1.25 nA | 1.19 nA |

The same two decks were also run outside CI with the photocurrent at 1 uA (tt and slow, 0.2 uA pilot) and
20 uA (fast, 4 uA pilot), and from the 200 kHz, Q = 3 codes to the 50 kHz, Q = 0.707 codes at tt with a 50 kHz
pilot and a 200 us run (ngspice on copies of the run folders of commit 79f6305 with those parameters changed,
then the benches' own post; a first try of the code change at 140 us was too short for the post to judge the
settled envelope). In all eight runs READY fell within 0.9 us, no output passed 1.3 nA from 10 us after
the loss until the new READY, the new READY came 27.5 to 28.5 us after the supply's return (42.5 us on the
50 kHz, Q = 0.707 codes), and the envelope was settled at READY with 1.5 to 2.0 us to spare.

On mismatch samples at tt (the same decks with the kit's mismatch model sections, seeds 11 to 13 for the dip
and the drop, 11 and 12 for the VDDD loss, run the same way outside CI), READY fell within 0.84 us, no output
passed 1.25 nA before the new READY, the new READY came 28.5 us after the return with 1.5 us of envelope
margin, and with VDDD lost the macro turned off within 4.55 us and drew 36.0 and 36.4 nA 20 us after the loss.
The supmon deck on ten mismatch seeds at each of tt, slow and fast put the flag's clearing level between 1.75
and 2.22 V and its setting level between 0.53 and 0.86 V.

After each return the new READY leaves the band-pass envelope settled with 1.5 us to spare, and the Q code
set during the dip is the one in force. The VDDA current 20 us after VDDD is lost is the slow tail of the
bias turning off, as after PD rises, and is within the power-down limit of 100 nA.

Between the loss of a supply and the outputs turning off, about 3 to 4.6 us, the outputs are not valid.
With VDDD lost, the latch sets about 3 us after the loss (42.8 to 43.2 us in the vddd_dip runs), and the
outputs then turn off within a few tens of nanoseconds, the low-pass output spiking to 3.0 to 3.3 uA as they
do. READY is already low then.
While VDDD is below its range READY has no meaning; in the vddd_dip bench it rose to 0.66 to 0.70 V for a
moment while VDDD came back through about 0.55 V.

The VDDD-absent latch is set by a copy of the bias of about 15 nA, so it draws nothing in power-down and
15 nA from VDDA while awake (included in the active currents above).

The table above predates the regulated front, the 3 uA pedestal and the early integrator release. In the CI
run the rows that cover it read: turn-off after VDDD is lost 4.77, 4.47 and 5.15 us, VDDA current 20 us
after the loss 37.9, 34.4 and 49.6 nA, outputs then at most 0.17 nA, new READY 28.5, 28.5 and 27.5 us after a
VDDD dip and 28.5 us after a VDDA drop at every corner, outputs before it at most 1.27 nA, envelope margin
1.50 us. The vddd_dip, vddd_loss, func and trim benches step at 100 ns at most, and vdda_drop at 10 ns
(Ammof design failures, "Co-simulation stopped at a VDDA edge with a 100 ns step").

## Supply current

Active VDDA current with READY high, 10 uA with a 10 % pilot, mean over 6 us, from the supply_codes bench of
the codes run (whole macro with the sequencer). The f0 code only switches capacitors, so the current depends
on the Q code alone. The specification's active-current row is held at tt only.

| Q code | tt | slow | fast |
|---|---|---|---|
| 00 (0.707) | 13.62 to 13.64 uA | 13.44 to 13.46 uA | 14.02 to 14.04 uA |
| 01 (1) | 14.63 to 14.67 uA | 14.45 to 14.49 uA | 15.01 to 15.05 uA |
| 10, 11 (3) | 13.28 to 13.29 uA | 13.10 to 13.12 uA | 13.66 to 13.68 uA |

Each range is over the three f0 codes. The Q = 1 code draws most. It is the only code with IA high and the
full output mirror ratio. Every code meets the specification's 30 uA, and at tt the stretch goal of 15 uA; at
fast the Q = 1 code draws up to 15.05 uA. Against the first supply monitor's design the regulated front adds
0.52 uA, the two further pedestal units 0.2 uA and the quieter VCM string about 0.1 uA.

In power-down VDDA draws 0.07 nA (tt), 0.03 nA (slow) and 6.0 nA (fast) with 20 uA and a pilot on IPD (pdown
bench of the CI run). On wake the VCM buffer draws 75 to 165 uA for about 1 to 2 us while it charges the
integrator nodes (bias bench, schematic, Ammof design failures, section "VCM wake tail at the slow corners").

## Performance

From the CI run, 100 kHz code, IPD = 10 uA unless stated, schematic with the extracted core.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band-pass f0 over the Q codes, 50 kHz code | 50.1 to 50.3 kHz | 47.1 to 47.3 kHz | 52.0 to 52.2 kHz |
| Band-pass f0 over the Q codes, 100 kHz code | 99.5 to 99.6 kHz | 93.6 to 93.7 kHz | 103.2 to 103.2 kHz |
| Band-pass f0 over the Q codes, 200 kHz code | 195.5 to 197.5 kHz | 184.2 to 186.1 kHz | 202.1 to 204.7 kHz |
| Q at codes 00, 01, 10 | 0.708, 1.000, 3.015 | 0.703, 0.994, 2.936 | 0.713, 1.008, 3.084 |
| Q from the ring-down's decay after a burst at f0, codes 00, 01, 10 | 0.706, 0.999, 3.027 | 0.701, 0.993, 2.952 | 0.710, 1.007, 3.119 |
| Q over 30 mismatch samples at codes 00, 01, 10 | 0.657 to 0.777, 0.933 to 1.095, 2.802 to 3.307 | | |
| Band-pass THD, Q = 3, 20 % pilot at f0 | 0.44 % | 0.38 % | 0.51 % |
| Ring-down 60 us after the pilot stops, Q = 3 | 0.34 % | 0.48 % | 0.38 % |
| Band-pass and low-pass gain error after READY, Q = 0.707 | 1.4 % | 1.3 % | 3.4 % |
| Same at 20 uA with IREF trimmed to 0.8 uA | | 6.3 % | 2.5 % |
| Band-pass gain at f0 at 1 uA over 10 uA, Q = 3, 10 pF photodiode, 50, 100, 200 kHz codes | 1.016, 1.015, 0.993 | 1.010, 1.008, 0.994 | 1.028, 1.033, 0.991 |
| Output current while powered down | below 0.001 nA | below 0.001 nA | 0.003 nA |
| Output current from PD release until READY, largest over the wake benches | 1.40 nA | 1.37 nA | 1.37 nA |
| Band-pass envelope within 5 % after PD falls, Q = 1 | 39 us | 39 us | 39 us |
| Same at 1 uA with a 3-sigma offset at X, either sign | 39 us | 39 us | 39 us |
| Envelope margin after READY plus a pilot period and 2 us, every wake bench | 1.50 us | 1.50 us | 1.50 us |
| Outputs within 5 % after READY, 10 uA (LP, BP) | 0.04, 0.18 us | 0.04, 0.13 us | 0.05, 0.19 us |
| Outputs within 5 % after READY, 1 uA, 200 kHz, Q = 0.707 (LP, BP) | 0.06, 0.20 us | 0.05, 0.11 us | 0.07, 0.19 us |
| Largest output glitch at the READY edge | 4.5 nA | 0.8 nA | 2.8 nA |
| IPD pin in power-down at 20 uA | 1.58 V | 1.73 V | 1.50 V |
| IREF pin in power-down | 0.72 V | 0.79 V | 0.64 V |
| Low-pass gain spread, sigma/mean, 30 samples, Q codes 00, 01, 10 | 0.0261, 0.0253, 0.0284 | | |

The band-pass gain at f0 is about 0.2 (-14 dB) on every code. Above 2 f0 the band-pass lies at or below an
ideal biquad of its own f0 and Q on every code and corner (stop-band row), so the damping loop adds no second
resonance.

## Model

The Verilog-A model (doc/model.md) takes its parameters from the block benches at each corner and runs over
the 16 codes. Its largest band-pass f0 error against the transistor ac bench at the same corner is
0.14 % at tt, 0.07 % at slow and 0.28 % at fast (model bench of the CI run, limit 5 %). In the CI run at
d6afaed its Q lay up to 5.5 % above the transistors' on the 200 kHz code at Q = 0.707; that comparison was
not repeated. Records of THD against pilot amplitude,
selectivity from 100 Hz to 100 MHz and the low-pass step from 1 to 20 uA come from the model (record Model
records). The THD record overstates the transistors' THD (0.64 % against 0.43 % at a 20 % pilot).

## Sequencer

The sequencer's self-checking testbench compares every output at every clock with a reference model of the
sequence, on the RTL and on the mapped netlist, over every code, PD pulses and glitches in every phase, code
changes in reset, in BIAS and while awake, and a stopped clock (doc/sequencer.md). After the kit's stock
OpenROAD flow, timed at the kit's slow and fast Liberty corners with a 5 % derate:

| Figure | CI run |
|---|---|
| Testbench failures | 0 |
| Unknown outputs after reset | 0 |
| Worst setup slack | 797.7 ns |
| Worst hold slack | 0.114 ns |
| Worst recovery slack of the two resets | 997.7 ns |
| Worst removal slack of the two resets | 0.267 ns |
| Detailed-routing violations | 0 |

## Curves

The band-pass response on every code, from the ac bench of the curves run at tt (schematic with the extracted
core):

![Band-pass response](bp_response.png)

The outputs against the average photodiode current, from the transfer bench of the curves run at tt, 100 kHz
code (schematic with the extracted core). The band-pass amplitude is the small-signal gain at the f0 found at
10 uA times a 20 % pilot, and a 10 % pilot gives half. At 1 uA the pilot run finds the gain of a transient
20 % pilot within 0.1 % of the small-signal gain.

![Outputs against the photodiode current](transfer.png)

A wake-up at Q = 1 on the 100 kHz code with 10 uA and a 20 % pilot, from the wake bench of the curves run at
tt (whole macro with the sequencer, schematic with the extracted core). The outputs stay off until READY, and
the band-pass envelope has settled by then.

![Wake-up](wake.png)

The drawn MO-CCCA core (`make layout-plot`):

![MO-CCCA core layout](mocca_core_layout.png)

## Pilot gain at 1 uA

The front holds its input with a regulated cascode: a source follower and a common-source stage with a PI
load drive a PMOS cascode between IPD and the 150 input units, so the photodiode no longer sees 1/gm of
those units at low current. IPD then sits at 1.5 to 1.8 V awake and in power-down, where the cascode becomes
a diode onto the input units. The loop peaks at most 0.42 dB from 1 to 20 uA on 5 and 10 pF photodiodes
(row front_loop_peak of the CI run) and costs 0.5 uA.

The small-signal band-pass gain at f0 at 1 uA over its 10 uA value, Q = 3, with a 10 pF photodiode, from the
pilot_ac bench of the CI run (rows pilot_1u_50, pilot_1u_100 and pilot_1u_200, each within 10 %):

| F0 code | tt | slow | fast |
|---|---|---|---|
| 00 (50 kHz) | 1.016 | 1.010 | 1.028 |
| 01 (100 kHz) | 1.015 | 1.008 | 1.033 |
| 10, 11 (200 kHz) | 0.993 | 0.994 | 0.991 |

The record Pilot gain at 1 uA (pilot run) drives a transient 20 % pilot at 1 uA on every code on the
fixture's 5 pF photodiode. There the gain lies within -1.0 to +1.6 % of the small-signal gain at f0
at 10 uA on every code and corner; before the regulated input it was 8 to 12 % low on the 200 kHz code.

The same gain against the photodiode average, from the pilot_ipd bench of the curves run at tt (AC, Q = 3,
10 pF photodiode):

![Band-pass gain at f0 against IPD](pilot_ipd.png)

## Noise

At 1 uA the filter runs on 20 nA, and its own noise sets how well the pilot can be seen. The noise bench
runs .noise on the analog top at 1 uA on the 100 kHz code (default solver, since KLU refuses .noise). The
density is the IBP pin's at f0 divided by the gain from IPD, the integrated noise is taken between the
-3 dB edges, and the SNR is that of a 5 % pilot (50 nA at the input) in that band. From the noise bench of
the CI run:

| Figure | Q code | tt | slow | fast |
|---|---|---|---|---|
| Noise at f0 referred to IPD | 00 (0.707) | 0.081 nA/sqrt(Hz) | 0.092 nA/sqrt(Hz) | 0.078 nA/sqrt(Hz) |
| | 01 (1) | 0.113 nA/sqrt(Hz) | 0.128 nA/sqrt(Hz) | 0.108 nA/sqrt(Hz) |
| | 10, 11 (3) | 0.281 nA/sqrt(Hz) | 0.333 nA/sqrt(Hz) | 0.264 nA/sqrt(Hz) |
| Noise at the IBP pin, -3 dB band | 00 (0.707) | 5.6 nA rms | 6.2 nA rms | 5.6 nA rms |
| | 01 (1) | 6.4 nA rms | 7.0 nA rms | 6.4 nA rms |
| | 10, 11 (3) | 9.2 nA rms | 10.3 nA rms | 9.1 nA rms |
| SNR of a 5 % pilot | 00 (0.707) | 2.1 dB | 1.1 dB | 2.3 dB |
| | 01 (1) | 0.9 dB | 0.0 dB | 1.2 dB |
| | 10, 11 (3) | -2.1 dB | -3.5 dB | -1.6 dB |

The poly resistors make noise in .noise (each C2 series rppd gives 1.34 pA/sqrt(Hz) at the pin at Q = 3). A
20 % pilot has 12 dB more. The pilot detector must therefore integrate over many pilot periods at 1 uA.
The noise scales about as the square root of the photocurrent's share, so it matters at the low end only.
The VCM reference string gave about 40 % of the noise power at Q = 3 and tt, and it now runs at four times
its first current; the error amplifier and OTA2 give most of the rest. The goal of 0.25 nA/sqrt(Hz) at
Q = 3 is missed (Ammof design failures, "Capacitor return to VCM moved Q").

## Limits of use

- IREF moves every Gm together and so trims f0, but it also scales IB and IA of the MO-CCCA and the pedestals.
  Keep IREF between 0.8 and 1.2 uA. At 0.8 uA a 20 uA input with a 20 % pilot meets the main-function limit at
  slow and fast on the nominal part (trim bench of the CI run) and on every one of 30 mismatch samples at each
  (record IREF trim over mismatch, trim run: worst gain error 0.242 at slow and 0.210 at fast, against 0.3).
  The worst samples owe most of that to their low-pass offset, which the gain error carries.
- Q varies over mismatch. In the CI run the 30 samples lie between 7.0 % below and 10.2 % above their code
  (acq bench).
- The low-pass pedestal is 3 uA, and the offset's sigma over mismatch is 440 to 450 nA at the Q = 0.707 and
  Q = 1 codes (see Low-pass offset below). The average-power loop must not rely on the pedestal of an untrimmed
  part, but the output stays one-quadrant down to no light on a part at six sigma.
- The low-pass output mirror uses large devices for matching. Its own pole at 0.3 uA is 191 kHz (outmirror
  bench, `signoff sim` at tt), and higher with the signal's share on top. This does not matter to an
  average-power loop, but the low-pass output is not a wideband copy of the filter's low-pass response.
- The band-pass output mirror uses small devices for speed. Its gain mismatch has not been simulated; a hand
  estimate from the unit area gives a few percent.
- At 1 uA the pilot lies close to the filter's own noise (see Noise above).

## Low-pass offset

The low-pass output carries a fixed 3 uA pedestal, three VBP units into the mirror's input, so that it never
clips at low input. Without mismatch the offset at the pin less its 3 uA lies between -11.4 and +10.7 nA over
the three Q codes and corners, within the project's 20 nA on each code (lpgain bench of the CI run). The
MO-CCCA core's own output with no input grows by about 1.3 nA at the Q = 1 code, where IA is high and the
output ratio full, and the IB units of its input follower are set 1.5 nA short to centre the three codes
(Ammof design failures, "Low-pass offset at the Q = 1 code", which gives why the core is not cured yet). Over
30 mismatch samples at tt the sigma is 440, 449 and 259 nA at the Q = 0.707, 1 and 3 codes (lpgain bench of
the CI run), a sixth of the pedestal or less (rows lp_offset_pedestal, at most a quarter), against a printed
goal of 150 nA, which is missed. OTA1's output mirrors give most of this spread.

## Checks not met, skipped or waived

- The VDDD-absent latch draws about 15 nA from VDDA while the macro is awake, where the plan asks for no
  static current; a pull-up from leakage alone would set it too slowly (Ammof design failures, "Level
  shifters held their state after VDDD was lost"). It stands in the pending list.
- The LP offset sigma over 30 samples (440, 449 and 259 nA at the three Q codes) misses its goal of 150 nA.
  The rows are printed and gate nothing, and the pending list holds the goal.
- The band-pass noise at f0 referred to IPD at 1 uA and Q = 3 misses its goal of 0.25 nA/sqrt(Hz) at every
  corner (0.26 to 0.33). The row is printed and gates nothing, and the pending list holds the goal.
- The pilot gain in a transient at 1 uA, the per-code current at slow and fast, the per-code LP gain and
  setpoint, the trim over mismatch samples, READY with the offset on the 50 and 200 kHz codes and the
  model's THD, selectivity and step records are records of runs outside CI. No row holds them.
- The wake benches stop the clock 3 us after READY, and the sequencer holds RUN without it, because the
  clock's edges took most of the time steps; the supply and function benches keep it running.
- The sequencer runs in every bench as the Liberty functions of its mapped netlist, not as the kit's
  transistor-level cells, because those stop ngspice with "timestep too small" at clock edges (Ammof design
  failures, the section on the sequencer transient). This stands in the pending list as a limit of the tool.
- The flow times the kit's slow and fast Liberty views, whose temperatures (125 C and -40 C) lie outside the
  specification's range, because the kit has no views at 0 C and 70 C. PD, F0 and Q are asynchronous and
  untimed; the flow checks recovery and removal of the two asynchronous resets, PD and the supply reset.
- The model leaves out the front's input loop, the MO-CCCA's range and nonlinearity, the output
  compliance, power-down and the sequencer, noise and mismatch (doc/model.md).
- The active current row is held at tt only, as the specification states it. The codes run adds slow and
  fast for information.
- The rows that centre Q within 5 % are held at tt only. At fast the 200 kHz, Q = 3 code reads 3.33, and at
  the crossing fast_hot_low_supply the 200 kHz codes read 0.743, 1.065 and 3.380 (record Crossings); all stay
  inside the 20 % rows.
- The IREF trim row is held at slow and fast only, where f0 and headroom are at their extremes.
- Apart from the MO-CCCA core, no block is drawn, so the rows run on schematics with estimated wire loads, and
  signoff labels the macro's rows "met on the schematic".

## Row table

Every row of the specification and of the project, with its limit, its figure at each corner, its source and
its run. Written by `make row-table RUN="..."` from the values of the CI run.

<!-- row table: written by make row-table -->
Figures of .ci/run (make test: signoff run signoff/ammof.toml) on a clean clone at commit 3d6068b, SIGNOFF PASS. A range is the least and greatest figure over the codes, or over the mismatch
samples, that the row takes. An empty cell is a corner that the row does not take.

Rows of the specification:

| Row | About | Limit | Unit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|---|
| bp_f0 | Band-pass f0 at every Q code, extracted core | 70 to 140 | kHz | 99.45 to 99.59 | 93.59 to 93.72 | 103.2 to 103.2 | schematic, extracted ammof_mocca_core |
| bp_q_0707 | Band-pass Q at the Q = 0.707 code, within 20%, extracted core | 0.5656 to 0.8484 |  | 0.7078 | 0.7034 | 0.7132 | schematic, extracted ammof_mocca_core |
| bp_q_1 | Band-pass Q at the Q = 1 code, within 20%, extracted core | 0.8 to 1.2 |  | 1 | 0.9938 | 1.008 | schematic, extracted ammof_mocca_core |
| bp_q_3 | Band-pass Q at the Q = 3 code, within 20%, extracted core | 2.4 to 3.6 |  | 3.015 | 2.936 | 3.084 | schematic, extracted ammof_mocca_core |
| f0_across_q | Stretch: f0 moves less than 3% across the Q codes | at most 3 | % | 0.1334 | 0.1301 | 0.05401 | schematic, extracted ammof_mocca_core |
| idd_active | Active VDDA current at every Q code, transistors with the sequencer, READY high | at most 30 | uA | 13.3 to 14.65 |  |  | schematic, extracted ammof_mocca_core |
| idd_active_stretch | Stretch: active VDDA current of at most 15 uA | at most 15 | uA | 13.3 to 14.65 |  |  | schematic, extracted ammof_mocca_core |
| idd_pd | Power-down VDDA current | at most 100 | nA | 0.07152 | 0.03483 | 6.021 | schematic, extracted ammof_mocca_core |
| out_off_pd | Largest output current, either output, while powered down | at most 10 | nA | 5.839e-05 | 4.517e-05 | 0.003318 | schematic, extracted ammof_mocca_core |
| out_off_wake | Largest output current, either output, from power-down release until READY | at most 10 | nA | 1.4 | 1.37 | 1.371 | schematic, extracted ammof_mocca_core |
| wake | Q = 1: power-down release to a band-pass envelope within 5% of its settled value, with the sequencer | at most 50 | us | 39 | 39 | 39 | schematic, extracted ammof_mocca_core |
| thd_bp | Band-pass THD at the Q = 3 code, 20% pilot at the measured f0 | at most 1 | % | 0.4385 | 0.3842 | 0.5129 | schematic, extracted ammof_mocca_core |
| ringdown | Stability of the filter loop at the Q = 3 code: band-pass amplitude 60 us after the pilot stops, share of its amplitude when it stopped | at most 5 | % | 0.3448 | 0.4815 | 0.379 | schematic, extracted ammof_mocca_core |
| lp_gain_spread | Low-pass DC gain, photodiode to output, incremental between 8 and 12 uA: 3-sigma spread within 10% (sigma/mean at most 1/30) (sigma/mean of 30 samples) | at most 0.03333 |  | 0.02615 |  |  | schematic, extracted ammof_mocca_core |
| func_tt | Larger relative error of the band-pass pilot gain and the low-pass gain after READY, Q = 0.707 code | at most 0.15 |  | 0.01377 |  |  | schematic, extracted ammof_mocca_core |
| func | Larger relative error of the band-pass pilot gain and the low-pass gain after READY, Q = 0.707 code | at most 0.3 |  | 0.01377 | 0.01259 | 0.03384 | schematic, extracted ammof_mocca_core |
| model_f0 | Model against transistors: largest band-pass f0 error over the grid of named f0 and Q codes | at most 5 | % | 0.1378 | 0.07063 | 0.2799 | model against transistors |
| seq_bench | Self-checking sequencer bench against its reference model: failures | at most 0 |  | 0 |  |  | logic |
| seq_reset | Icarus reset test: outputs unknown after reset | at most 0 |  | 0 |  |  | logic |
| flow_setup | Sequencer after the stock OpenROAD flow: worst setup slack, slow and fast corners | at least 0 | ns | 797.7 |  |  | logic |
| flow_hold | Sequencer after the stock OpenROAD flow: worst hold slack, slow and fast corners | at least 0 | ns | 0.113 |  |  | logic |
| flow_route | Sequencer after the stock OpenROAD flow: detailed-routing violations | at most 0 |  | 0 |  |  | logic |

Rows of the project:

| Row | About | Limit | Unit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|---|
| flow_recovery | Sequencer after the stock OpenROAD flow: worst recovery slack of the reset pins, slow and fast corners | at least 0 | ns | 997.7 |  |  | logic |
| flow_removal | Sequencer after the stock OpenROAD flow: worst removal slack of the reset pins, slow and fast corners | at least 0 | ns | 0.279 |  |  | logic |
| k_err_0707 | MO-CCCA K against n IB/2IA at the Q = 0.707 code, incremental at i_x = -200 nA | -8 to 8 | % | 0.7615 | -0.5899 | 2.658 | schematic, extracted ammof_mocca_core |
| k_err_1 | MO-CCCA K against n IB/2IA at the Q = 1 code | -8 to 8 | % | 1.481 | -0.1545 | 3.717 | schematic, extracted ammof_mocca_core |
| k_err_3 | MO-CCCA K against n IB/2IA at the Q = 3 code | -8 to 8 | % | 1.423 | -0.2277 | 3.706 | schematic, extracted ammof_mocca_core |
| ia_margin | MO-CCCA core headroom: how far its supply can fall below the corner's before K at -200 nA moves 1 %, least over the Q codes | at least 50 | mV | 941.5 to 966.6 | 939.9 to 981.2 | 951.9 to 979.4 | schematic, extracted ammof_mocca_core |
| ipd_pin_pd | Photodiode input pin voltage in power-down with 20 uA, inside the supply range | 0 to 3 | V | 1.579 | 1.732 | 1.505 | schematic, extracted ammof_mocca_core |
| iref_pin_pd | IREF pin voltage in power-down, inside the supply range | 0 to 3 | V | 0.7196 | 0.7881 | 0.635 | schematic, extracted ammof_mocca_core |
| gm_ratio | Gm2/Gm1, the Q budget's ratio term | 0.96 to 1.04 |  | 0.9967 | 0.9766 | 1.027 | schematic |
| front_gain | Front mirror incremental gain between 8 and 12 uA against 1/50 | -2 to 2 | % | -0.02863 | -0.089 | 0.0435 | schematic |
| ls_delay | Level shifter rising delay | at most 200 | ns | 3.554 | 4.919 | 2.925 | schematic |
| ls_powerup | Level shifter output while VDDA ramps with VDDD absent | at most 0.3 | V | 0.001716 | 0.002058 | 0.001387 | schematic |
| supmon_clear | Supply monitor: VDDA level at which SUPPLY_OK rises on a VDDA ramp with VDDD up, at most VDDA's lowest 3.0 V less 0.3 V | at most 2.7 | V | 1.981 to 1.981 | 1.799 to 1.799 | 2.124 to 2.124 | schematic |
| supmon_set | Supply monitor: VDDA level at which SUPPLY_OK falls as VDDA falls with VDDD up | at least 0.3 | V | 0.6852 to 0.6852 | 0.539 | 0.8546 to 0.8546 | schematic |
| supmon_latch | Supply monitor: OFF as a share of VDDA after VDDA ramps up with VDDD absent | at least 0.9 |  | 1 | 1 | 1 | schematic |
| supmon_latch_clear | Supply monitor: OFF 20 us after VDDD arrives | at most 0.1 | V | 8.035e-10 | 1.434e-11 to 1.434e-11 | 4.769e-08 to 4.769e-08 | schematic |
| gm1 | OTA1 transconductance (stretch) | 3.9 to 5 | uS | 4.586 | 4.778 | 4.235 | schematic |
| gm2 | OTA2 transconductance (stretch) | 3.9 to 5 | uS | 4.57 | 4.666 | 4.348 | schematic |
| lag_ota1_n2 | OTA1 output to N2, lag at 100 kHz (stretch) | at most 60 | mrad | 19.6 | 18.75 | 21.21 | schematic |
| lag_ota2_n1 | OTA2 output to N1, lag at 100 kHz (stretch) | at most 60 | mrad | 21.49 | 20.41 | 23.37 | schematic |
| c2_100k | C2 at the 100 kHz code from an admittance run (stretch) | 9 to 11.5 | pF | 10.1 | 11.09 | 9.116 | schematic |
| lp_offset | Low-pass output offset at the pin with no photocurrent, sigma over 30 samples (node-1 offset budget 15 nA times 10) (stretch) (sigma of 30 samples) | at most 150 | nA | 440.5 |  |  | schematic, extracted ammof_mocca_core |
| lp_offset_q1 | Low-pass output offset at the pin with no photocurrent, sigma over 30 samples, Q = 1 code (stretch) (sigma of 30 samples) | at most 150 | nA | 449 |  |  | schematic, extracted ammof_mocca_core |
| lp_offset_q3 | Low-pass output offset at the pin with no photocurrent, sigma over 30 samples, Q = 3 code (stretch) (sigma of 30 samples) | at most 150 | nA | 259.4 |  |  | schematic, extracted ammof_mocca_core |
| lp_offset_pedestal | Low-pass output offset at the pin with no photocurrent, sigma over 30 samples, at most a quarter of the 3 uA pedestal, so the output stays one-quadrant down to no light (sigma of 30 samples) | at most 750 | nA | 440.5 |  |  | schematic, extracted ammof_mocca_core |
| lp_offset_pedestal_q1 | Low-pass output offset at the pin with no photocurrent, sigma over 30 samples, Q = 1 code, at most a quarter of the 3 uA pedestal (sigma of 30 samples) | at most 750 | nA | 449 |  |  | schematic, extracted ammof_mocca_core |
| lp_offset_pedestal_q3 | Low-pass output offset at the pin with no photocurrent, sigma over 30 samples, Q = 3 code, at most a quarter of the 3 uA pedestal (sigma of 30 samples) | at most 750 | nA | 259.4 |  |  | schematic, extracted ammof_mocca_core |
| lp_gain_spread_q1 | Low-pass DC gain, photodiode to output, incremental between 8 and 12 uA, Q = 1 code: sigma/mean over 30 samples at most 1/30 (sigma/mean of 30 samples) | at most 0.03333 |  | 0.02531 |  |  | schematic, extracted ammof_mocca_core |
| lp_gain_spread_q3 | Low-pass DC gain, photodiode to output, incremental between 8 and 12 uA, Q = 3 code: sigma/mean over 30 samples at most 1/30 (sigma/mean of 30 samples) | at most 0.03333 |  | 0.02836 |  |  | schematic, extracted ammof_mocca_core |
| vcm_settle | VCM within 5 mV of final after EN rises, with the capacitor bank at its 50 kHz code and the node-1 trim at its Q = 0.707 code held in reset on it | at most 6 | us | 2.25 | 1.658 | 3.031 | schematic |
| vcm_reset_step | VCM step when the integrator reset opens at the 50 kHz code, where only the MIM, the wire and the gates stay on VCM | at most 3 | mV | 1.319 | 0.976 | 1.896 | schematic |
| vbnc_settle | VBNC within 2 mV of final after EN rises | at most 7 | us | 4.561 | 2.024 | 4.981 | schematic |
| vbp_settle | VBP within 2 mV of final after EN rises | at most 7 | us | 3.531 | 2.254 | 3.961 | schematic |
| vbpc_settle | VBPC within 2 mV of final after EN rises | at most 7 | us | 4.321 | 4.018 | 4.701 | schematic |
| lp_mirror_ratio | Low-pass output mirror ratio at 0.3 uA (stretch) | 9.9 to 10.1 |  | 9.996 | 9.996 | 9.995 | schematic |
| vcm_loop | VCM buffer loop: overshoot on a 0.3 uA load step, at the 50 kHz code in reset and at the 200 kHz and 50 kHz codes out of reset | at most 5 | mV | 0.013 | 0.164 | 0.035 | schematic |
| loop_phase | Damping loop with its trim, phase against K Gm1 at 50 kHz, every Q code | -35 to 35 | mrad | -1.068 to 2.202 | -1.829 to 2.031 | -0.917 to 1.928 | schematic, extracted ammof_mocca_core |
| loop_phase_100k | Damping loop with its trim, phase against K Gm1 at 100 kHz, every Q code | -35 to 35 | mrad | -2.176 to 4.748 | -3.738 to 4.322 | -1.748 to 4.021 | schematic, extracted ammof_mocca_core |
| loop_phase_200k | Damping loop with its trim, phase against K Gm1 at 200 kHz, every Q code | -35 to 35 | mrad | -5.012 to 10.33 | -8.184 to 9.122 | -3.849 to 9.171 | schematic, extracted ammof_mocca_core |
| loop_mag | Damping loop with its trim, magnitude against K Gm1 at 50 kHz, every Q code | -3 to 3 | % | -0.1389 to -0.1096 | -0.124 to -0.09782 | -0.1578 to -0.1305 | schematic, extracted ammof_mocca_core |
| loop_mag_100k | Damping loop with its trim, magnitude against K Gm1 at 100 kHz, every Q code | -3 to 3 | % | -0.5277 to -0.4354 | -0.4686 to -0.3916 | -0.6299 to -0.5251 | schematic, extracted ammof_mocca_core |
| loop_mag_200k | Damping loop with its trim, magnitude against K Gm1 at 200 kHz, every Q code | -3 to 3 | % | -1.994 to -1.759 | -1.794 to -1.597 | -2.498 to -2.149 | schematic, extracted ammof_mocca_core |
| loop_peaking | Damping loop alone (core output held at VCM, OTA1 driven), largest gain over its DC value up to 3 MHz, every Q code | at most 1 | dB | 0.06138 to 0.1928 | 0.05753 to 0.1858 | 0.04671 to 0.1795 | schematic, extracted ammof_mocca_core |
| ringdown_q_0707 | Q = 0.707 code: Q of the band-pass free response after a burst at f0, from its fitted decay rate and ringing frequency, within 20% | 0.5656 to 0.8484 |  | 0.7055 | 0.7015 | 0.7102 | schematic, extracted ammof_mocca_core |
| ringdown_q_1 | Q = 1 code: Q of the band-pass free response after a burst at f0, from its fitted decay rate and ringing frequency, within 20% | 0.8 to 1.2 |  | 0.9991 | 0.993 | 1.007 | schematic, extracted ammof_mocca_core |
| ringdown_q_3 | Q = 3 code: Q of the band-pass free response after a burst at f0, from its fitted decay rate and ringing frequency, within 20% | 2.4 to 3.6 |  | 3.027 | 2.952 | 3.119 | schematic, extracted ammof_mocca_core |
| bp_f0_50k | Band-pass f0 on the 50 kHz code, every Q code, 0.7 to 1.4 of nominal | 35 to 70 | kHz | 50.08 to 50.27 | 47.08 to 47.27 | 52.04 to 52.19 | schematic, extracted ammof_mocca_core |
| bp_f0_200k | Band-pass f0 on the 200 kHz code, every Q code, 0.7 to 1.4 of nominal | 140 to 280 | kHz | 195.5 to 197.5 | 184.2 to 186.1 | 202.1 to 204.7 | schematic, extracted ammof_mocca_core |
| bp_q_0707_50k | Band-pass Q on the 50 kHz code, Q = 0.707 code, within 20% | 0.5656 to 0.8484 |  | 0.7035 | 0.7024 | 0.7041 | schematic, extracted ammof_mocca_core |
| bp_q_1_50k | Band-pass Q on the 50 kHz code, Q = 1 code, within 20% | 0.8 to 1.2 |  | 0.9912 | 0.9912 | 0.9911 | schematic, extracted ammof_mocca_core |
| bp_q_3_50k | Band-pass Q on the 50 kHz code, Q = 3 code, within 20% | 2.4 to 3.6 |  | 2.983 | 2.953 | 2.996 | schematic, extracted ammof_mocca_core |
| bp_q_0707_200k | Band-pass Q on the 200 kHz code, Q = 0.707 code, within 20% | 0.5656 to 0.8484 |  | 0.7188 | 0.7078 | 0.7332 | schematic, extracted ammof_mocca_core |
| bp_q_1_200k | Band-pass Q on the 200 kHz code, Q = 1 code, within 20% | 0.8 to 1.2 |  | 1.025 | 1.006 | 1.05 | schematic, extracted ammof_mocca_core |
| bp_q_3_200k | Band-pass Q on the 200 kHz code, Q = 3 code, within 20% | 2.4 to 3.6 |  | 3.104 | 2.937 | 3.331 | schematic, extracted ammof_mocca_core |
| stopband | Band-pass over the ideal biquad of its own measured f0 and Q, above 2 f0, largest excess, every code | at most 2 | dB | -0.2263 to -0.0001073 | -0.1948 to -0.0009448 | -0.2735 to 0.002357 | schematic, extracted ammof_mocca_core |
| f0_across_q_50k | f0 spread across the Q codes on the 50 kHz code (stretch) | at most 3 | % | 0.3709 | 0.4103 | 0.3006 | schematic, extracted ammof_mocca_core |
| f0_across_q_200k | f0 spread across the Q codes on the 200 kHz code (stretch) | at most 3 | % | 1.033 | 0.9955 | 1.256 | schematic, extracted ammof_mocca_core |
| q_centre_0707_50k | Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 0.707 code | 0.6716 to 0.7423 |  | 0.7035 |  |  | schematic, extracted ammof_mocca_core |
| q_centre_1_50k | Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 1 code | 0.95 to 1.05 |  | 0.9912 |  |  | schematic, extracted ammof_mocca_core |
| q_centre_3_50k | Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 3 code | 2.85 to 3.15 |  | 2.983 |  |  | schematic, extracted ammof_mocca_core |
| q_centre_0707_100k | Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 0.707 code | 0.6716 to 0.7423 |  | 0.7078 |  |  | schematic, extracted ammof_mocca_core |
| q_centre_1_100k | Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 1 code | 0.95 to 1.05 |  | 1 |  |  | schematic, extracted ammof_mocca_core |
| q_centre_3_100k | Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 3 code | 2.85 to 3.15 |  | 3.015 |  |  | schematic, extracted ammof_mocca_core |
| q_centre_0707_200k | Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 0.707 code | 0.6716 to 0.7423 |  | 0.7188 |  |  | schematic, extracted ammof_mocca_core |
| q_centre_1_200k | Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 1 code | 0.95 to 1.05 |  | 1.025 |  |  | schematic, extracted ammof_mocca_core |
| q_centre_3_200k | Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 3 code | 2.85 to 3.15 |  | 3.104 |  |  | schematic, extracted ammof_mocca_core |
| q_mismatch_0707 | Band-pass Q at the Q = 0.707 code, 100 kHz code, every one of 30 fixed-seed mismatch samples within 20% | 0.5656 to 0.8484 |  | 0.6575 to 0.7768 |  |  | schematic, extracted ammof_mocca_core |
| q_mismatch_1 | Band-pass Q at the Q = 1 code, 100 kHz code, every one of 30 fixed-seed mismatch samples within 20% | 0.8 to 1.2 |  | 0.9332 to 1.095 |  |  | schematic, extracted ammof_mocca_core |
| q_mismatch_3 | Band-pass Q at the Q = 3 code, 100 kHz code, every one of 30 fixed-seed mismatch samples within 20% | 2.4 to 3.6 |  | 2.802 to 3.307 |  |  | schematic, extracted ammof_mocca_core |
| vcm_loop_share | VCM buffer loop: overshoot past the settled level as a share of the step, 0.3 uA load steps at the 50 kHz code in reset and at the 200 kHz and 50 kHz codes out of reset | at most 20 | % | 0.2063 | 3.47 | 0.4286 | schematic |
| iref_trim_range | Larger relative error of the band-pass pilot gain and the low-pass gain after READY at the lowest IREF trim (0.8 uA), 20 uA with a 20% pilot, Q = 0.707 code | at most 0.3 |  |  | 0.06288 | 0.02501 | schematic, extracted ammof_mocca_core |
| ready_margin_q3 | Q = 3 code: band-pass envelope within 5 % one pilot period and 2 us after READY, margin left | at least 0 | us | 1.503 | 1.504 | 2.003 | schematic, extracted ammof_mocca_core |
| ready_margin_q3_50k | Q = 3 and 50 kHz codes: band-pass envelope within 5 % one pilot period and 2 us after READY, margin left | at least 0 | us | 1.503 | 1.504 | 1.503 | schematic, extracted ammof_mocca_core |
| ready_margin_q1 | Q = 1 code: band-pass envelope within 5 % one pilot period and 2 us after READY, margin left | at least 0 | us | 1.504 | 1.504 | 1.503 | schematic, extracted ammof_mocca_core |
| ready_margin_1ua | 1 uA, 200 kHz and Q = 0.707 codes: band-pass envelope within 5 % one pilot period and 2 us after READY, margin left | at least 0 | us | 1.504 | 1.504 | 1.503 | schematic, extracted ammof_mocca_core |
| lp_turn_on | Low-pass output within 5 % of its final value from this long after READY, 10 uA | at most 2 | us | 0.0427 | 0.04272 | 0.04912 | schematic, extracted ammof_mocca_core |
| bp_turn_on | Band-pass output within 5 % of its final value from this long after READY, 10 uA | at most 2 | us | 0.1825 | 0.1282 | 0.1885 | schematic, extracted ammof_mocca_core |
| lp_turn_on_1ua | Low-pass output within 5 % of its final value from this long after READY, 1 uA on the shortest settle | at most 2 | us | 0.05994 | 0.04907 | 0.06647 | schematic, extracted ammof_mocca_core |
| bp_turn_on_1ua | Band-pass output within 5 % of its final value from this long after READY, 1 uA on the shortest settle | at most 2 | us | 0.1968 | 0.1112 | 0.1854 | schematic, extracted ammof_mocca_core |
| lp_ready_glitch | Low-pass output at the READY edge: largest excursion above its final value or below zero, 20 ns average, 10 uA | at most 50 | nA | 0 | 0 | 0 | schematic, extracted ammof_mocca_core |
| bp_ready_glitch | Band-pass output at the READY edge: largest excursion above its final value or below zero, 20 ns average, 10 uA | at most 50 | nA | 4.465 | 0 | 2.802 | schematic, extracted ammof_mocca_core |
| lp_ready_glitch_1ua | Low-pass output at the READY edge: largest excursion above its final value or below zero, 20 ns average, 1 uA | at most 50 | nA | 0 | 0 | 0 | schematic, extracted ammof_mocca_core |
| bp_ready_glitch_1ua | Band-pass output at the READY edge: largest excursion above its final value or below zero, 20 ns average, 1 uA | at most 50 | nA | 1.047 | 0.8248 | 1.309 | schematic, extracted ammof_mocca_core |
| out_off_wake_q3 | Largest output current, either output, from power-down release until READY, Q = 3 code | at most 10 | nA | 1.4 | 1.37 | 1.371 | schematic, extracted ammof_mocca_core |
| out_off_wake_q3_50k | Largest output current, either output, from power-down release until READY, Q = 3 and 50 kHz codes | at most 10 | nA | 1.22 | 1.12 | 1.354 | schematic, extracted ammof_mocca_core |
| out_off_wake_1ua | Largest output current, either output, from power-down release until READY, 1 uA on the shortest settle | at most 10 | nA | 1.348 | 1.113 | 1.353 | schematic, extracted ammof_mocca_core |
| lp_offset_nominal | Low-pass output with no photocurrent, less its 3 uA pedestal, no mismatch | -20 to 20 | nA | 10.05 | 1.932 | 10.68 | schematic, extracted ammof_mocca_core |
| lp_offset_nominal_q1 | Low-pass output with no photocurrent, less its 3 uA pedestal, no mismatch, Q = 1 code | -20 to 20 | nA | -6.881 | -11.43 | -10.16 | schematic, extracted ammof_mocca_core |
| lp_offset_nominal_q3 | Low-pass output with no photocurrent, less its 3 uA pedestal, no mismatch, Q = 3 code | -20 to 20 | nA | 0.7384 | -7.752 | 3.039 | schematic, extracted ammof_mocca_core |
| c_n1_50k | Node 1 capacitance at the 50 kHz code from an admittance run, every Q code, with the trim: drawn MIM within 10 % plus parasitics (stretch) | 9 to 12.2 | pF | 10.54 to 11.09 | 11.53 to 12.06 | 9.546 to 10.12 | schematic, extracted ammof_mocca_core |
| c_n1_100k | Node 1 capacitance at the 100 kHz code from an admittance run, every Q code, with the trim: drawn MIM within 10 % plus parasitics (stretch) | 4.5 to 6.7 | pF | 5.433 to 5.989 | 5.926 to 6.462 | 4.938 to 5.516 | schematic, extracted ammof_mocca_core |
| c_n1_200k | Node 1 capacitance at the 200 kHz code from an admittance run, every Q code, with the trim: drawn MIM within 10 % plus parasitics (stretch) | 2.25 to 3.95 | pF | 2.881 to 3.437 | 3.127 to 3.663 | 2.634 to 3.211 | schematic, extracted ammof_mocca_core |
| c_n2_50k | Node 2 capacitance at the 50 kHz code from an admittance run, every Q code: drawn MIM within 10 % plus parasitics (stretch) | 18 to 22.5 | pF | 20.28 | 22.26 | 18.3 | schematic, extracted ammof_mocca_core |
| c_n2_100k | Node 2 capacitance at the 100 kHz code from an admittance run, every Q code: drawn MIM within 10 % plus parasitics (stretch) | 9 to 11.5 | pF | 10.19 | 11.18 | 9.204 | schematic, extracted ammof_mocca_core |
| c_n2_200k | Node 2 capacitance at the 200 kHz code from an admittance run, every Q code: drawn MIM within 10 % plus parasitics (stretch) | 4.5 to 6 | pF | 5.136 | 5.617 to 5.617 | 4.65 | schematic, extracted ammof_mocca_core |
| vddd_loss_idd | VDDA current 20 us after VDDD falls from an awake macro, VDDA held, at most the power-down limit | at most 100 | nA | 37.9 | 34.36 | 49.57 | schematic, extracted ammof_mocca_core |
| vddd_loss_out | Largest output current, either output, 20 us after VDDD falls from an awake macro | at most 10 | nA | 0.1423 | 0.1284 | 0.1651 | schematic, extracted ammof_mocca_core |
| vddd_loss_off | From the start of VDDD's fall until the VDDA current stays below 1 uA (under a tenth of its awake value) and both outputs below 10 nA | at most 10 | us | 4.774 | 4.468 | 5.146 | schematic, extracted ammof_mocca_core |
| vddd_dip_ready_fall | VDDD dip of 20 us with PD low: READY low this long after the supply starts to fall | at most 2 | us | 0.5002 | 0.5002 | 0.5002 | schematic, extracted ammof_mocca_core |
| vddd_dip_out_absent | VDDD dip of 20 us with PD low: largest output current, either output, from 10 us after the loss until the supply is back | at most 10 | nA | 0.3486 | 0.3096 | 0.4117 | schematic, extracted ammof_mocca_core |
| vddd_dip_out_off | VDDD dip of 20 us with PD low: largest output current, either output, from the supply's return until the new READY | at most 10 | nA | 1.02 | 0.9264 | 1.149 | schematic, extracted ammof_mocca_core |
| vddd_dip_rewake | VDDD dip of 20 us with PD low: supply's return to the new READY, at least BIAS and SETTLE of the new code (a wake-up from its start) and at most the wake limit | 22 to 50 | us | 28.5 | 28.5 | 27.5 | schematic, extracted ammof_mocca_core |
| vddd_dip_settled | VDDD dip of 20 us with PD low: band-pass envelope within 5 % one pilot period and 2 us after the new READY, margin left | at least 0 | us | 1.504 | 1.504 | 1.503 | schematic, extracted ammof_mocca_core |
| vddd_dip_new_code | VDDD dip of 20 us with PD low: IA_HI after the new READY, low because the Q = 0.707 code set during the loss was sampled afresh | -0.1 to 0.3 | V | 6.721e-08 | 3.938e-09 | 2.706e-06 | schematic, extracted ammof_mocca_core |
| vdda_drop_ready_fall | VDDA drop of 20 us with VDDD up: READY low this long after the supply starts to fall | at most 2 | us | 0.8262 | 0.8815 | 0.7811 | schematic, extracted ammof_mocca_core |
| vdda_drop_out_absent | VDDA drop of 20 us with VDDD up: largest output current, either output, from 10 us after the loss until the supply is back | at most 10 | nA | 0.3014 | 0.4359 | 0.3975 | schematic, extracted ammof_mocca_core |
| vdda_drop_out_off | VDDA drop of 20 us with VDDD up: largest output current, either output, from the supply's return until the new READY | at most 10 | nA | 1.267 | 1.236 | 1.2 | schematic, extracted ammof_mocca_core |
| vdda_drop_rewake | VDDA drop of 20 us with VDDD up: supply's return to the new READY, at least BIAS and SETTLE of the new code (a wake-up from its start) and at most the wake limit | 22 to 50 | us | 28.5 | 28.5 | 28.5 | schematic, extracted ammof_mocca_core |
| vdda_drop_settled | VDDA drop of 20 us with VDDD up: band-pass envelope within 5 % one pilot period and 2 us after the new READY, margin left | at least 0 | us | 1.504 | 1.504 | 1.503 | schematic, extracted ammof_mocca_core |
| vdda_drop_new_code | VDDA drop of 20 us with VDDD up: IA_HI after the new READY, low because the Q = 0.707 code set during the loss was sampled afresh | -0.1 to 0.3 | V | 6.721e-08 | 3.938e-09 | 2.706e-06 | schematic, extracted ammof_mocca_core |
| front_loop_peak | Front input loop: peak of the current gain to X over its 1 kHz value, 1, 10 and 20 uA, on 5 and 10 pF photodiodes | at most 1 | dB | 0.03756 to 0.2088 | 0.02467 to 0.3128 | 0.06914 to 0.418 | schematic |
| pilot_1u_50 | Band-pass gain at 1 uA over its value at 10 uA, at the f0 found at 10 uA, 10 pF photodiode, Q = 3 and 50 kHz codes | 0.9 to 1.1 |  | 1.016 | 1.01 | 1.028 | schematic, extracted ammof_mocca_core |
| pilot_1u_100 | Band-pass gain at 1 uA over its value at 10 uA, at the f0 found at 10 uA, 10 pF photodiode, Q = 3 and 100 kHz codes | 0.9 to 1.1 |  | 1.015 | 1.008 | 1.033 | schematic, extracted ammof_mocca_core |
| pilot_1u_200 | Band-pass gain at 1 uA over its value at 10 uA, at the f0 found at 10 uA, 10 pF photodiode, Q = 3 and 200 kHz codes | 0.9 to 1.1 |  | 0.9926 | 0.9936 | 0.9911 | schematic, extracted ammof_mocca_core |
| noise_in_q3 | Band-pass output noise density at f0 referred to IPD (density at the IBP pin over the IPD-to-IBP gain at f0), 1 uA, Q = 3 code (stretch) | at most 0.25 | nA/sqrt(Hz) | 0.2807 | 0.3335 | 0.2643 | schematic, extracted ammof_mocca_core |
| noise_snr_0707 | SNR of a 5 % pilot at f0 (50 nA at 1 uA) at the band-pass pin, against the output noise integrated between the -3 dB edges, Q = 0.707 code (stretch) | printed | dB | 2.08 | 1.139 | 2.338 | schematic, extracted ammof_mocca_core |
| noise_snr_1 | SNR of a 5 % pilot at f0 (50 nA at 1 uA) at the band-pass pin, against the output noise integrated between the -3 dB edges, Q = 1 code (stretch) | printed | dB | 0.9104 | -0.02726 | 1.187 | schematic, extracted ammof_mocca_core |
| noise_snr_3 | SNR of a 5 % pilot at f0 (50 nA at 1 uA) at the band-pass pin, against the output noise integrated between the -3 dB edges, Q = 3 code (stretch) | printed | dB | -2.143 | -3.488 | -1.647 | schematic, extracted ammof_mocca_core |
| ready_margin_offset_q1 | 1 uA and a 3-sigma offset at X (196 nA) in each sign, Q = 1 code: band-pass envelope within 5 % one pilot period and 2 us after READY, margin left | at least 0 | us | 1.503 to 1.503 | 1.504 to 1.504 | 1.503 to 1.503 | schematic, extracted ammof_mocca_core |
| ready_margin_offset_q3 | 1 uA and a 3-sigma offset at X (306 nA) in each sign, Q = 3 code: band-pass envelope within 5 % one pilot period and 2 us after READY, margin left | at least 0 | us | 1.503 to 1.503 | 1.504 to 1.504 | 1.504 to 1.504 | schematic, extracted ammof_mocca_core |
| wake_offset_q1 | 1 uA and a 3-sigma offset at X in each sign, Q = 1 code: PD release to the band-pass envelope within 5 % (stretch) | at most 40 | us | 39 to 39 | 39 to 39 | 39 to 39 | schematic, extracted ammof_mocca_core |
<!-- end of row table -->
