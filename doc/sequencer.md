# Wake-up sequencer

The sequencer (rtl/ammof_seq.sv) runs on the logic supply from the 1 MHz clock and is mapped to the kit's
standard cells by Yosys (build/seq/ammof_seq.v). It has two asynchronous resets, PD from the host and
supply_ok from the macro's supply monitors. While PD is high the bias is off, the integrators are held in
reset, the outputs are off and READY is low. After PD falls, two flip-flops synchronise it, the bias turns
on, the integrators are released four clocks later while the bias phase still runs, and READY rises once the
settle length of the held codes has passed after the bias phase.

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz clock |
| pd | in | power-down, asynchronous, active high |
| f0[1:0] | in | f0 code, taken during BIAS |
| q[1:0] | in | Q code, taken during BIAS |
| supply_ok | in | supply reset, asynchronous, active low: low while a supply is absent or has just returned |
| bias_en | out | bias on |
| rst_int | out | integrator reset |
| out_en | out | output mirrors on |
| ready | out | READY |
| cap_b1, cap_b2 | out | capacitor unit selects of the f0 code |
| ia_hi, n_third | out | MO-CCCA and output mirror selects of the Q code |

The mapped netlist keeps this port order, which both SPICE views (build/seq/ammof_seq.spice and
build/seq/ammof_seq_cosim.spice) follow after VDDD and VSS. In the d_cosim wrapper (sim/ammof_seq_cosim.v)
supply_ok is bit 6 of the input vector.

## Phases

Every output is registered, so the table gives the rising clock edge at which each output changes, counted
from the first edge that sees PD low after any supply reset has been released.

| Phase | Edges | bias_en | rst_int | out_en, READY |
|---|---|---|---|---|
| OFF | 1 and 2, PD in the synchroniser | 0 | 1 | 0 |
| BIAS | 3 to 6 | 1 | 1 | 0 |
| BIAS, early release | 7 to 11 | 1 | 0 | 0 |
| SETTLE | 12 to 11 + N_S | 1 | 0 | 0 |
| RUN | from 12 + N_S | 1 | 0 | 1 |

The phase register holds BIAS for eight clocks. bias_en is set one clock ahead of it, so the bias runs for
four clock periods before rst_int falls, which is longer than VCM needs to settle (1.5 to 3.8 us in the bias
bench). The integrators then run for five clocks of BIAS at the held codes before SETTLE starts. With steady
codes these are the final codes, because the first equal pair is taken at edge 4. N_S comes from the settle
length table in the RTL, which was set from the wake runs. READY therefore rises 40 clocks after PD falls at
the 50 kHz, Q = 0.707 code and 21 clocks after it at the 200 kHz, Q = 0.707 code.

The early release gives the integrators five clocks more to reach the DC point that the input and the
mismatch offsets set. At 1 uA the 3-sigma offset at X is ten times the photocurrent's share at X, so the step
that the integrators take after their release is set by the offset, not by the signal. The wake_offset
bench holds this case at the 100 kHz, Q = 1 and Q = 3 codes in CI. The same bench was run outside CI at the
50 and 200 kHz codes (Q = 0.707, 1 and 3 at 50 kHz, Q = 3 at 200 kHz), and its READY margin set the 50 kHz,
Q = 1 and Q = 3 entries (38 and 112 clocks) and the 200 kHz, Q = 3 entry (28 clocks); the other entries held
there as they were.

## Codes

F0 and Q are taken during BIAS only. At each edge e from 4 to 11 the code registers compare the synchronised
samples of edges e-3 and e-2 and take them when they are equal. A code must therefore be steady over two
consecutive edges among edges 1 to 9, and the last such pair wins. With no equal pair the codes keep their
reset value 00. From SETTLE on the codes are frozen until the next power-down or supply reset, so the gain
never steps while READY is high.

A code register that takes a new value at edge 7 or later, when the integrators already run, puts them back in
reset at the same edge and keeps them there until SETTLE (rst_int falls at edge 12, as without the early
release). A late code change therefore never shortens the settling from reset below N_S clocks, and the
capacitor units and K are switched while the integrators are in reset only.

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

## Supply reset

A low supply_ok clears a three-stage synchroniser (supply_sync) at once, and its last stage holds every other
register in reset, exactly as PD high does. The outputs therefore reach the powered-down state (bias_en 0,
rst_int 1, out_en 0, READY 0, the selects of code 00) within a few gate delays of supply_ok falling, whatever
the registers held, and with or without a clock. After supply_ok rises, the synchroniser fills on the next
three rising edges and releases the reset after the third. The sequence then runs from OFF as after a PD
release, with the PD synchroniser, BIAS with freshly sampled codes, SETTLE and RUN. With PD already low, READY
therefore rises 3 + 12 + N_S edges after supply_ok rises. With PD high the supply reset changes nothing that
PD does not already hold, and with the clock stopped the reset is never released, so READY stays low.

Only the three synchroniser stages see the raw supply_ok. A release close to a clock edge can leave the
first stage metastable, and the two stages behind it resolve it, so the release may come one clock later.

## Testbench

The testbench (tb/ammof_seq_tb.sv) holds a model of the sequence written as a count of clock edges since PD
fell, with the sampled codes kept in a short history. The model flags a held code that changes at edge 7 or
later and then expects rst_int high until edge 12. The model starts counting only once three edges have
passed since supply_ok rose. It shares no code with the RTL. All eight outputs are compared with the model
once every clock period, 750 ns after the rising edge, and at the same rate while the clock is stopped.
They are also compared 1 ns after every PD rise and every supply_ok fall, which checks that both resets act
at once. An unknown output counts as a mismatch. Stimulus changes 300 ns after a rising edge, so no input
change meets a clock edge. The supply cases also count the clocks to READY at the pin and compare the
selects with those of the new code, apart from the model.

| Case | What it shows |
|---|---|
| Every F0 and Q code, 16 in all with the 11 codes | READY after 12 + N_S clocks at the pin, and the selects of each code |
| PD pulses of one and four clocks at edges 1, 2, 6, 11, 20 and 60 | a restart from OFF in every phase |
| PD glitches of 1, 5 and 50 ns at the same edges | the reset acts on a pulse of any width |
| A 2 ns low glitch on PD while powered down | nothing starts |
| Codes changed several times while PD is high | the last code is taken |
| Codes changed at each edge from 1 to 12 | a lasting change, a one-clock glitch through code 11, and a 5 ns glitch between edges; a change taken from edge 7 on holds the integrators in reset until edge 12 |
| Codes toggling every clock through BIAS | no pair of equal samples, so the reset code stays |
| Codes changed in SETTLE and in RUN | the codes hold until the next power-down and are taken after it |
| Clock stopped before PD falls | READY stays low for 300 us, and the sequence completes once the clock runs |
| Clock stopped in BIAS, SETTLE and RUN, held high or low | the outputs hold, and PD still resets them |
| supply_ok low for one to three clocks at edges 1, 2, 6, 11, 20 and 60, with new codes set while it is low | every output is powered down 1 ns after supply_ok falls, READY rises 3 + 12 + N_S clocks after it rises, with the selects of the new codes |
| supply_ok glitches of 1, 5 and 50 ns at the same edges | the supply reset acts on a pulse of any width and the wake-up reruns from OFF |
| supply_ok low while PD is high | PD alone sets the wake-up |
| PD released 0 to 4 edges after supply_ok rises | the wake-up starts only once both resets are released |
| supply_ok low when PD falls, held 10 clocks | nothing starts until three clocks after supply_ok rises |
| Clock stopped in RUN through a supply_ok pulse | READY stays low for 300 us, and the wake-up completes once the clock runs |
| supply_ok pulse with the clock stopped in BIAS, SETTLE and RUN | the outputs reset at once, and the wake-up reruns once the clock runs |
| 500 random steps with a fixed seed | PD and supply_ok pulses, glitches and code changes mixed |

The reset test (tb/ammof_seq_reset_tb.sv) runs on the mapped netlist. It holds two instances from unknown
registers, one with its clock stopped and one with its clock running, with codes unknown (x) on one and
floating (z) on the other, and supply_ok high. PD goes from unknown to high, stays high while the clocks are
swapped, falls, pulses with the clocks running, and is asserted and released with both clocks stopped. A
second pair, also from unknown registers, keeps PD low and takes its reset from supply_ok alone. supply_ok
goes from unknown to low, stays low while the clocks are swapped, and is released with one clock stopped
and one running. The stopped clock is then started, and supply_ok pulses with both clocks running and with
both stopped. Every output is read once a microsecond and 1 ns after each PD or supply_ok change, from the
first assertion of that pair's reset on, and each x or z counts.

`make seq-tb` and the bench seq_tb run both simulations of the testbench and the reset test. The bench adds
the mismatches of the RTL and of the mapped netlist into failures and prints the reset test's count as
x_after_reset. It fails when Icarus is missing, a compile fails or a count is not printed.

Note that the mapped netlist needs Icarus 13. Under Icarus 12 every register of the kit's flip-flop models
stays unknown, so the bench fails there.

| Figure | Value | Checks |
|---|---|---|
| seq_tb.failures | 0 | 125,863 on the RTL and 125,863 on the mapped netlist |
| seq_tb.x_after_reset | 0 | 6,512 |

These figures are from `signoff sim signoff/ammof.toml seq_tb --out build/runs/seq_tb` at ec0f29b,
on the RTL and on the mapped netlist in Icarus. The planted fault, READY raised at the start of SETTLE,
gives 9,380 failures (scripts/seq_tb.sh on a patched copy at fbccb75). Before the bench was entered we also
checked that it fails on these changes to a copy of the RTL:

- READY raised during SETTLE
- one clock less of settle at the 100 kHz, Q = 1 code
- the Q code taken without two equal samples
- the code registers left open after BIAS
- rst_int released at the start of BIAS
- bias_en without its early term
- PD passed through one synchroniser stage instead of two
- F0 code 11 decoded apart from 10 at Q = 1

The early release was checked the same way on the RTL at f60b345, where the testbench gave 22 mismatches
with a code taken after the release left running without the hold to SETTLE, and 1,568 with every code
taken during BIAS counted as late, which keeps the integrators in reset until SETTLE as before.

The supply reset was checked the same way, with both simulations run on the RTL copy at d6047c6. The
testbench's mismatches are given first and the reset test's unknown outputs second.

| Change | Mismatches | Unknown |
|---|---|---|
| two synchroniser stages instead of three | 821 | 0 |
| four synchroniser stages | 660 | 0 |
| synchroniser cleared at the clock, not at once | 7,866 | 184 |
| supply_ok straight into the reset, with no synchroniser | 2,185 | 0 |
| output register reset by PD alone | 1,887 | 92 |
| phase register reset by PD alone | 13,863 | 0 |
| PD synchroniser reset by PD alone | 1,517 | 0 |
| code registers not cleared by the reset | 3,585 | 440 |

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
- no timed path from PD, F0, Q or supply_ok, because all four are asynchronous to the clock and
  synchronised inside
- the release of every reset pin from the last supply_sync stage timed as recovery and removal, because it
  is a clocked path

The raw releases are not timed. The registers that PD releases keep their reset value until the
synchronised PD falls, and supply_ok releases only the synchroniser, whose first stage alone loads a new
value. After the two corners are loaded, flow/report_timing.tcl lists every RESET_B and SET_B pin. Each must
end a recovery and a removal check at both corners, unless its whole fan-in is the supply_ok port (the three
synchroniser stages). Any other pin without a check, or no recovery or removal path at all, stops the report
with a plain message and the script prints no figures. setup_slack_ns and hold_slack_ns are the worst slack
of every max and min check, the reset pins included. The project's rows flow_recovery and flow_removal
(signoff/ammof.toml) require recovery_slack_ns and removal_slack_ns to be at least 0 ns.

The clock tree uses clusters of 8 sinks to respect the kit's fanout limit, hold is repaired to 0.1 ns, and
the fill has no decap cells. The flow's `make lvs` fails as installed and is not used.

| Figure | Slow | Fast | Printed |
|---|---|---|---|
| flow.setup_slack_ns | 797.676 | 798.465 | 797.676 |
| flow.hold_slack_ns | 0.264 | 0.113 | 0.113 |
| flow.recovery_slack_ns | 997.682 | 998.484 | 997.682 |
| flow.removal_slack_ns | 0.638 | 0.255 | 0.255 |
| flow.route_violations | | | 0 |

These figures are from `signoff sim signoff/ammof.toml flow --out build/runs/flow` on the routed and
extracted block at ec0f29b. Recovery and removal were checked on 31 reset pins at each corner, and the
3 pins of the supply synchroniser were left untimed. The block has 203 instances after the clock tree on a
core of 9,344 um2 at 35 % utilisation. The stock flow took 102 s. The output delay sets the setup slack.
The worst hold path is a flip-flop output straight into the next flip-flop, and needs no buffer. The worst
removal path starts at the last supply_sync stage.
