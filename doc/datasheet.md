# Ammof datasheet

Ammof filters one monitor-photodiode current into a low-pass current for the average-power loop and a
band-pass current for the pilot-tone loop. Both outputs sink current from the next stage's diode-connected
PMOS loads on the host's supply, so the output current is the load's and not VDDA's. Every figure below
names the run that made it and its source. All come from the schematic (hand-written transistor netlists
with estimated wire loads); nothing here is extracted or from a model yet.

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

Nominal values, from K = n IB / 2 IA; the measured K per code is within 3 % of them (mocca_k bench, which biases the MO-CCCA from its own
stand-in lines rather than ammof_bias, same run).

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

From `signoff run signoff/ammof.toml` at commit f29f604, schematic, 100 kHz code, IPD = 10 uA unless stated.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band-pass f0 over the Q codes | 100.4 to 104.6 kHz | 93.9 to 95.5 kHz | 105.1 to 114.2 kHz |
| Q at codes 00, 01, 10 | 0.603, 0.908, 2.83 to 2.86 | 0.622, 0.919, 2.77 | 0.577, 0.894, 2.97 |
| Band-pass gain IBP/IPD at f0 | 0.198 | 0.190 | 0.208 |
| Band-pass THD, Q = 3, 20 % pilot at f0 | 0.42 % | 0.37 % | 0.49 % |
| Band-pass and low-pass gain error after READY, Q = 0.707 | 3.6 % | 2.2 % | 5.6 % |
| VDDA current, READY high, over the Q codes | 13.7 to 15.1 uA | | |
| VDDA current in power-down, 20 uA with pilot on IPD | 3.1 nA | 2.9 nA | 5.1 nA |
| READY after PD falls | 35.5 us | 35.5 us | 35.5 us |
| Band-pass envelope within 5 % after PD falls, Q = 1 | 47 us | 47 us | 47 us |
| IPD pin in power-down at 20 uA | 0.78 V | 0.85 V | 0.70 V |
| IREF pin in power-down | 0.72 V | 0.79 V | 0.64 V |
| Low-pass gain spread, sigma/mean, 30 seeds | 0.0259 | | |
| Low-pass offset at the pin, sigma, 30 seeds | 275 nA | | |

The band-pass response at each Q code (same run, tt) is in bp_response.png. Above about 300 kHz the response
at the Q = 0.707 code flattens near -20 dB (6 dB below the peak) before it falls steeply beyond 1 MHz. The
shelf comes from the lead that the MO-CCCA uses to cancel its own delay.

![Band-pass response](bp_response.png)

## Limits of use

- IREF moves every Gm together and so trims f0, but it also scales IB and IA of the MO-CCCA. Below about
  0.8 uA of IREF the MO-CCCA clips inside the 20 uA input range. Keep IREF between 0.8 and 1.2 uA; the trim
  range has not been characterised.
- The low-pass output mirror uses large devices for matching. A hand estimate from its gate capacitance puts
  its own pole between 100 and 300 kHz (not simulated on its own). This does not matter to an average-power
  loop, but the low-pass output is not a wideband copy of the filter's low-pass response.
- The band-pass output mirror uses small devices for speed. Its gain mismatch has not been simulated; a hand
  estimate from the unit area gives a few percent.
