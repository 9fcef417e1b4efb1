# Ammof datasheet

Ammof filters one monitor-photodiode current into a low-pass current for the average-power loop and a
band-pass current for the pilot-tone loop. Both outputs sink current from the next stage's diode-connected
PMOS loads on the host's supply, so the output current is the load's and not VDDA's. Every figure below
names the run that made it and its source. Every block runs as its hand-written transistor netlist with
estimated wire loads, except the MO-CCCA core, which runs as its drawn and extracted layout. No figure comes
from a model yet.

## Pins

The pin voltages in this table come from the pdown bench of the run named under Performance.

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

Nominal values, from K = n IB / 2 IA. The measured K per code is within 0.8 to 1.5 % of them at tt and within
3.8 % at every corner (mocca_k bench on ammof_bias and the extracted core, run named under Performance).

| Q code | Q | K | Low-pass gain ILP/IPD at DC | ILP at IPD = 10 uA |
|---|---|---|---|---|
| 00 | 0.707 | 1.00 | 0.200 | 3.0 uA |
| 01 | 1 | 0.707 | 0.141 | 2.4 uA |
| 10, 11 | 3 | 0.236 | 0.047 | 1.5 uA |

The low-pass gain is K/5 and so changes with the Q code. The average-power loop must use the setpoint of the
code in force. Both codes are sampled while the integrators are held in reset after PD falls, from two equal
synchronised samples, and are held while READY is high. A new code therefore takes effect only through a
power-down cycle, and READY is low across every gain change.

## Wake-up sequence

PD is the sequencer's asynchronous reset. While PD is high the bias is off, the integrators are held at VCM,
the outputs and their offsets are off and READY is low. The host holds PD high while the supplies ramp.

| Phase | Clocks | What happens |
|---|---|---|
| synchronise | 2 to 3 | PD release passes two flip-flops |
| BIAS | 8 | bias and VCM settle, integrators held in reset, codes sampled |
| SETTLE | 9 to 68, by code | integrators released, filter settles, outputs still off |
| RUN | | outputs and offsets on, READY high |

SETTLE is long enough for the band-pass envelope to come within 5 % of its final value before READY at every
corner, with 10 % and at least two clocks to spare.

| F0 code | Q = 0.707 | Q = 1 | Q = 3 |
|---|---|---|---|
| 00 | 28 | 36 | 68 |
| 01 | 14 | 17 | 42 |
| 10, 11 | 9 | 11 | 19 |

With a 1 MHz clock READY rises SETTLE plus 11.5 us after PD falls, from 20.5 us (200 kHz, Q = 0.707) to
79.5 us (50 kHz, Q = 3). Without a clock READY never rises.

## Performance

From `make test` (`signoff run signoff/ammof.toml`) at commit 685874a on a clean clone, 100 kHz code,
IPD = 10 uA unless stated. doc/results.md lists every row of that run at every corner and code.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band-pass f0 over the Q codes, 50 kHz code | 50.0 to 50.3 kHz | 47.0 to 47.3 kHz | 51.9 to 52.2 kHz |
| Band-pass f0 over the Q codes, 100 kHz code | 99.2 to 99.6 kHz | 93.4 to 93.7 kHz | 102.8 to 103.2 kHz |
| Band-pass f0 over the Q codes, 200 kHz code | 195.4 to 196.0 kHz | 184.1 to 184.8 kHz | 202.0 to 202.9 kHz |
| Q at codes 00, 01, 10 | 0.710, 1.001, 3.005 | 0.706, 0.995, 2.927 | 0.716, 1.009, 3.073 |
| Q over 30 mismatch samples at codes 00, 01, 10 | 0.555 to 0.760, 0.792 to 1.078, 2.403 to 3.228 | | |
| Band-pass THD, Q = 3, 20 % pilot at f0 | 0.43 % | 0.38 % | 0.49 % |
| Band-pass and low-pass gain error after READY, Q = 0.707 | 0.9 % | 1.8 % | 2.5 % |
| Same at 20 uA with IREF trimmed to 0.8 uA | | 6.7 % | 3.1 % |
| VDDA current, READY high, over the Q codes | 12.4 to 13.8 uA | | |
| VDDA current in power-down, 20 uA with pilot on IPD | 3.4 nA | 3.0 nA | 5.5 nA |
| READY after PD falls, Q = 1 | 28.5 us | 28.5 us | 28.5 us |
| Band-pass envelope within 5 % after PD falls, Q = 1 | 39 us | 39 us | 39 us |
| IPD pin in power-down at 20 uA | 0.78 V | 0.85 V | 0.70 V |
| IREF pin in power-down | 0.72 V | 0.79 V | 0.64 V |
| Low-pass offset at the pin, less its 1 uA, no mismatch | -1.1 nA | -0.8 nA | -8.9 nA |
| Low-pass gain spread, sigma/mean, 30 samples | 0.0275 | | |
| Low-pass offset at the pin, sigma, 30 samples | 539 nA | | |

The band-pass gain at f0 is about 0.2 (-14 dB) on every code. The band-pass response on every code (same
run, tt) is in bp_response.png. Above 2 f0 it lies at or below an ideal biquad of its own f0 and Q on every
code and corner (stopband row), so the damping loop adds no second resonance.

![Band-pass response](bp_response.png)

## Limits of use

- IREF moves every Gm together and so trims f0, but it also scales IB and IA of the MO-CCCA. Keep IREF
  between 0.8 and 1.2 uA. At 0.8 uA a 20 uA input with a 20 % pilot still meets the main-function limit at
  slow and fast (trim bench).
- Q varies by about 4 % (one sigma) over mismatch. The table above is from the run before OTA1's NMOS
  mirrors were enlarged, in which one of 30 samples lay 21 % low; after it the worst sample is 17 % low
  (signoff sim acq at tt, see doc/failures.md). OTA1's mirrors also give the low-pass offset its spread of
  about 540 nA at the pin, so the average-power loop must not rely on the 1 uA offset of an untrimmed part.
- The low-pass output mirror uses large devices for matching. A hand estimate from its gate capacitance puts
  its own pole between 100 and 300 kHz (not simulated on its own). This does not matter to an average-power
  loop, but the low-pass output is not a wideband copy of the filter's low-pass response.
- The band-pass output mirror uses small devices for speed. Its gain mismatch has not been simulated; a hand
  estimate from the unit area gives a few percent.
