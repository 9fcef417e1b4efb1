# Wake-up sequencer

The sequencer (rtl/ammof_seq.sv) runs on the logic supply from the 1 MHz clock and is mapped to the kit's
standard cells by Yosys (build/seq/ammof_seq.v). PD is its asynchronous reset. While PD is high the bias is
off, the integrators are held in reset, the outputs are off and READY is low. After PD falls, two flip-flops
synchronise it, the bias turns on, the integrators are released after the bias phase, and READY rises once
the settle length of the held codes has passed.

## Phases

Every output is registered, so the table gives the rising clock edge at which each output changes, counted
from the first edge that sees PD low.

| Phase | Edges | bias_en | rst_int | out_en, READY |
|---|---|---|---|---|
| OFF | 1 and 2, PD in the synchroniser | 0 | 1 | 0 |
| BIAS | 3 to 11 | 1 | 1 | 0 |
| SETTLE | 12 to 11 + N_S | 1 | 0 | 0 |
| RUN | from 12 + N_S | 1 | 0 | 1 |

The phase register holds BIAS for eight clocks. bias_en is set one clock ahead of it, so the bias runs for
nine clock periods before rst_int falls. N_S comes from the settle length table in the RTL, which was set
from the wake runs. READY therefore rises 40 clocks after PD falls at the 50 kHz, Q = 0.707 code and 21
clocks after it at the 200 kHz, Q = 0.707 code.

F0 and Q are taken during BIAS only. At each edge e from 4 to 11 the code registers compare the synchronised
samples of edges e-3 and e-2 and take them when they are equal. A code must therefore be steady over two
consecutive edges among edges 1 to 9, and the last such pair wins. With no equal pair the codes keep their
reset value 00. From SETTLE on the codes are frozen until the next power-down, so the gain never steps while
READY is high.

| F0 code | f0 | cap_b1 | cap_b2 |
|---|---|---|---|
| 00 | 50 kHz | 1 | 1 |
| 01 | 100 kHz | 1 | 0 |
| 10, 11 | 200 kHz | 0 | 0 |

| Q code | Q | ia_hi | n_third |
|---|---|---|---|
| 00 | 0.707 | 0 | 0 |
| 01 | 1 | 1 | 0 |
| 10, 11 | 3 | 1 | 1 |

## Testbench

The testbench (tb/ammof_seq_tb.sv) holds a model of the sequence written as a count of clock edges since PD
fell, with the sampled codes kept in a short history. It shares no code with the RTL. All eight outputs are
compared with the model once every clock period, 750 ns after the rising edge, and at the same rate while
the clock is stopped. They are also compared 1 ns after every PD rise, which checks that the reset acts at
once. An unknown output counts as a mismatch. Stimulus changes 300 ns after a rising edge, so no input
change meets a clock edge.

| Case | What it shows |
|---|---|
| Every F0 and Q code, 16 in all with the 11 codes | READY after 12 + N_S clocks at the pin, and the selects of each code |
| PD pulses of one and four clocks at edges 1, 2, 6, 11, 20 and 60 | a restart from OFF in every phase |
| PD glitches of 1, 5 and 50 ns at the same edges | the reset acts on a pulse of any width |
| A 2 ns low glitch on PD while powered down | nothing starts |
| Codes changed several times while PD is high | the last code is taken |
| Codes changed at each edge from 1 to 12 | a lasting change, a one-clock glitch through code 11, and a 5 ns glitch between edges |
| Codes toggling every clock through BIAS | no pair of equal samples, so the reset code stays |
| Codes changed in SETTLE and in RUN | the codes hold until the next power-down and are taken after it |
| Clock stopped before PD falls | READY stays low for 300 us, and the sequence completes once the clock runs |
| Clock stopped in BIAS, SETTLE and RUN, held high or low | the outputs hold, and PD still resets them |
| 400 random steps with a fixed seed | PD pulses, glitches and code changes mixed |

The reset test (tb/ammof_seq_reset_tb.sv) runs on the mapped netlist. It holds two instances from unknown
registers, one with its clock stopped and one with its clock running, with codes unknown (x) on one and
floating (z) on the other. PD goes from unknown to high, stays high while the clocks are swapped, falls,
pulses with the clocks running, and is asserted and released with both clocks stopped. Every output is read
once a microsecond and 1 ns after each PD change, and each x or z counts.

`make seq-tb` and the bench seq_tb run both simulations of the testbench and the reset test. The bench adds
the mismatches of the RTL and of the mapped netlist into failures and prints the reset test's count as
x_after_reset. It fails when Icarus is missing, a compile fails or a count is not printed.

Note that the mapped netlist needs Icarus 13. Under Icarus 12 every register of the kit's flip-flop models
stays unknown, so the bench fails there.

| Figure | Value | Checks |
|---|---|---|
| seq_tb.failures | 0 | 93,048 on the RTL and 93,048 on the mapped netlist |
| seq_tb.x_after_reset | 0 | 3,008 |

These figures are from `signoff sim signoff/ammof.toml seq_tb --out build/run_seq_tb` at d815254. The
planted fault, READY raised at the start of SETTLE, gives 5,868 failures. Before the bench was entered we
also checked that it fails on these changes to a copy of the RTL:

- READY raised during SETTLE
- one clock less of settle at the 100 kHz, Q = 1 code
- the Q code taken without two equal samples
- the code registers left open after BIAS
- rst_int released at the start of BIAS
- bias_en without its early term
- PD passed through one synchroniser stage instead of two
- F0 code 11 decoded apart from 10 at Q = 1

## Place and route

scripts/flow_seq.sh takes the mapped netlist through the stock OpenROAD flow of the ihp-sg13g2 platform to
detailed routing, in build/flow with two threads. The netlist is given to the flow as a finished synthesis
result, so the placed cells are those that the benches simulate. The kit has no Liberty at the specification's
logic corners (1.08 V at 0 C, 1.32 V at 70 C), so the flow repairs its slow and fast views at the same
voltages, at 125 C and -40 C, together. After routing, OpenROAD extracts the block with the platform's RCX
rules, loads both corners in one session and prints the worst slack of each. `make flow` and the bench flow run the
same script.

The constraints (flow/ammof_seq.sdc) are:

- a 1 MHz clock with 1 ns of setup uncertainty
- a 5 % derate (0.95 early, 1.05 late)
- 200 ns of external delay on every output
- no timed path from PD, F0 or Q, because all three are asynchronous to the clock and synchronised inside

The clock tree uses clusters of 8 sinks to respect the kit's fanout limit, hold is repaired to 0.1 ns, and
the fill has no decap cells. The flow's `make lvs` fails as installed and is not used.

| Figure | Slow | Fast | Printed |
|---|---|---|---|
| flow.setup_slack_ns | 797.745 | 798.494 | 797.745 |
| flow.hold_slack_ns | 0.271 | 0.115 | 0.115 |
| flow.route_violations | | | 0 |

These figures are from `signoff sim signoff/ammof.toml flow --out build/run_flow` on the routed and
extracted block at d815254. The block has 172 instances on a core of 7,887 um2 at 35 % utilisation. The
flow took 77 s and the whole bench 78 s. The output delay sets the setup slack. The worst hold path is the
first synchroniser stage of F0, a flip-flop output straight into the next flip-flop, and needs no buffer.
