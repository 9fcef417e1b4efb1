Design review of the Ammof plan
===============================

The plan was read by reviewers who had no part in it, with only the requirements and the plan in hand.
They worked concrete cases by hand (headroom, range, stability, start-up, logic sequences and run time)
and reported the faults they could show. Nothing was simulated in the review itself. The plan was fixed
before the circuits were written, and each case below names the bench or row that now covers it.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 17

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - NMOS square-root cells in the common substrate see body effect, so the law becomes
       sqrt(Iu) + (1 + eta) sqrt(Il) = const and K moves by up to 0.18. Q = 3 lands anywhere
       between 1.6 and 30.
     - serious
     - The cells and their IA stack are sg13_hv_pmos, each with its body tied to its own source.
     - mocca_k bench (K error per code); rows bp_q_0707, bp_q_1, bp_q_3
   * - R2
     - At slow (ss, 3.0 V, 0 C) an IA of 1.06 uA at W/L = 0.05 needs 2.65 to 2.87 V for two stacked
       diodes, so the IA source starves and Q = 3 falls to about 2.
     - serious
     - IA is at most 0.424 uA. Q = 3 uses n = 1/3 in the output mirrors instead of a larger IA.
       Cells at W/L about 0.15.
     - mocca_k bench (IA source margin, own row at every corner); rows bp_q_3, thd_bp, ringdown
   * - R3
     - Mirror poles of the OTAs lag the two-integrator loop by 0.05 to 0.10 rad at f0, which pushes
       Q = 3 to 3.5 to 4.3.
     - serious
     - An rppd in series with each C2 unit gives a lead that cancels the measured lag. R times C is
       fixed per unit, so the lead tracks f0 across codes. Nothing is in series with C1.
     - ota bench (lag of each output); rows bp_q_3, ringdown
   * - R4
     - With the front input and the IREF diode gated in power-down, the photocurrent and IREF have no
       path and the pins head for breakdown.
     - serious
     - The front input and the IREF diode stay diode-connected in power-down, and only their copies
       are gated. Benches feed the photodiode cathode and IREF from their own sources.
     - pdown bench (pin voltages, own rows); rows idd_pd, out_off_pd
   * - R5
     - The front draws current out of node X, so the positive OTA copies would sink current and the
       NMOS output mirrors would receive none.
     - serious
     - Both outputs are taken from the negative OTA copies, which push current into the NMOS output
       diodes.
     - rows func_tt, func, lp_gain_spread
   * - R6
     - Drawn C1 and C2 miss the capacitor corner and the node parasitics, so the model would miss f0
       by up to 17 %.
     - serious
     - The model takes each integrator node's capacitance per f0 code from the cnode admittance bench,
       with every device on the node biased, and each OTA output's lag at f0 from the ota bench, both
       run by the model command at the same corner.
     - cnode bench (stretch rows c_n1 and c_n2 per f0 code); model command bench, row model_f0 at
       every corner
   * - R7
     - NMOS cell mismatch and the MO-CCCA mirrors bring the LP gain spread to 3.4 % against 3.33 %.
     - serious
     - PMOS cells with W times L of at least 15 um2, IB = 0.6 uA, and a design target of 2.5 % for the
       whole chain.
     - row lp_gain_spread (30 fixed-seed samples)
   * - R8
     - At Q = 3 the node-1 offset is close to the LP signal, and a one-quadrant output mirror clips it.
     - serious
     - n = 1/3 cuts the cell currents seen at node 1 threefold, and ILP carries a fixed offset of
       1 uA at the pin, gated with the outputs.
     - lpgain bench (LP offset per sample)
   * - M1
     - Releasing the integrator reset applies the DC as a step, and at Q = 1 and 70 kHz the ringing
       needs 22 us to fall to 5 %.
     - minor
     - The settle phase is 24 clocks, so READY rises about 36 us after PD falls.
     - row wake
   * - M2
     - At 1 uA the front input pole cannot stay above 5 f0 on the 200 kHz code.
     - minor
     - The rule holds at 10 uA on the 100 kHz code. The datasheet gives the pilot gain at 1 uA for
       each code, up to 12 % below the 10 uA gain on the 200 kHz code at fast.
     - make pilot-sweep (record Pilot gain at 1 uA, tt, slow and fast)
   * - M3
     - Bit-by-bit synchronisation can show a wrong Q code for one clock.
     - minor
     - Codes are loaded only from two equal synchronised samples, and only while the integrators are
       held in reset. Codes 11 repeat codes 10.
     - seq_tb bench (row seq_bench): code changes while PD is high, at every clock of BIAS with
       one-clock glitches, and while awake, on the RTL and the mapped netlist, every code 11 included
   * - M4
     - The cells run in moderate inversion, so K is about 5 % high at K = 1.
     - minor
     - IA unit counts are set from a transistor-level K sweep at tt.
     - mocca_k bench
   * - M5
     - Plain long-channel mirrors on nodes 1 and 2 lower Q = 3 by 5 to 10 %.
     - minor
     - Every output onto nodes 1 and 2 is cascoded.
     - ota bench (Rout); row bp_q_3
   * - M6
     - The stretch current of 15 uA was not met by the first current table.
     - minor
     - The n = 1/3 change brings the table to about 16, 17 and 15 uA. The stretch row stays a goal.
     - stretch row idd_active_stretch
   * - M7
     - Lag in the MO-CCCA damping path moves f0 with K by up to 7 %.
     - minor
     - The plan kept the MO-CCCA pole above 20 f0, which the first MO-CCCA could not reach (about 330 ns
       of delay at 100 kHz). The damping loop is now faster (about 140 ns) and its remaining lag is
       cancelled by gate capacitance on node 1 switched with the Q code (see F1 to F4).
     - loop bench (rows loop_phase, loop_mag, loop_peaking); ac bench (f0 per code); stretch rows
       f0_across_q, f0_across_q_50k, f0_across_q_200k

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 17

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A live change of the Q code changes the LP gain K while READY stays high, so the average-power
       loop chases a new setpoint and can drive the laser to its limit.
     - serious
     - The Q code is sampled with the f0 code while the integrators are held in reset after PD falls,
       and held while awake. A new code takes effect only through a power-down cycle, with READY low
       across it. The datasheet gives the LP gain of each Q code.
     - rtl/ammof_seq.sv; seq_tb bench (row seq_bench), code changes while awake held until the next
       power-down
   * - S2
     - Trimming f0 down with IREF also lowers IB and IA, so the MO-CCCA clips below 20 uA.
     - serious
     - IB and IA keep the common reference. A run at 20 uA with a 20 % pilot at IREF = 0.8 uA holds the
       func limit at slow and fast (see F9), so the datasheet gives 0.8 to 1.2 uA as the trim range.
     - trim bench (row iref_trim_range)

Review of the first transistor cut
----------------------------------

The first cut was read netlist by netlist, its CI run was repeated on a clean clone, and its benches were run
again at the 50 and 200 kHz codes, at five crossings of the specification's ranges and over 30 mismatch
samples on every Q code.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 17

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - At the 200 kHz code the band-pass has a second resonance near 820 to 880 kHz, higher than its
       peak at f0. The gate-only rppd leads on the MO-CCCA diodes act as inductors that peak 8 to 11 dB
       at a few MHz inside the damping loop.
     - serious
     - The leads are removed. The damping loop is made faster (cell B fed by a pushed current, single
       fast sum mirrors, shorter follower pairs and OTA1 mirrors) and its remaining lag is cancelled by
       HV NMOS gate capacitance on node 1 switched with the Q code.
     - loop bench (rows loop_phase, loop_phase_100k, loop_phase_200k, loop_mag, loop_mag_100k,
       loop_mag_200k at f0 of each code; loop_peaking on the loop alone, with the core's output held);
       ac bench (row stopband)
   * - F2
     - Q at the 0.707 code sits 15 % low and 3 of 30 mismatch samples fall below 0.5656, although K at
       DC is within 2 %. The lead lifts \|K\| at f0.
     - serious
     - As F1. Every code is centred within 5 % at tt. OTA1's NMOS mirrors, which set the gain of the X
       copy that closes the damping loop, are 1.8 um2, because at 0.8 um2 one sample of 30 lay 21 % low.
     - rows q_centre_* (tt, nine codes); q_mismatch_0707, q_mismatch_1, q_mismatch_3 (30 samples)
   * - F3
     - f0 moves 4.1 % (tt) to 8.3 % (fast) across the Q codes.
     - serious
     - As F1.
     - stretch rows f0_across_q, f0_across_q_50k, f0_across_q_200k
   * - F4
     - Above 3 f0 the band-pass lies 2 to 9 dB above an ideal biquad of its own f0 and Q.
     - moderate
     - As F1.
     - ac bench, row stopband (at most 2 dB on every code)
   * - F10
     - No bench runs the 50 or 200 kHz code.
     - minor
     - The ac bench runs all nine settings of the analog top. Codes 11 drive the same lines as codes 10.
     - ac bench; rows bp_f0_50k, bp_f0_200k, bp_q_*_50k, bp_q_*_200k
   * - F5
     - READY rose 35.5 us after release on every code, while the band-pass envelope settled at 51 us
       (Q = 3, 100 kHz) and 58 to 78 us (Q = 3, 50 kHz). The LP output ramped for about 5 us after READY,
       and both outputs spiked by about 0.3 uA at the READY edge.
     - serious
     - The settle length comes from a table of the f0 and Q codes, each entry set from a wake run at slow.
       The output mirrors are switched at their cascodes by a drain follower, and their gate lines are
       charged during SETTLE.
     - wake_q3, wake_q3_50k and wake_low benches (rows ready_margin_q3, ready_margin_q3_50k,
       ready_margin_q1, ready_margin_1ua, lp_turn_on, bp_turn_on, lp_turn_on_1ua, bp_turn_on_1ua,
       lp_ready_glitch, bp_ready_glitch, lp_ready_glitch_1ua, bp_ready_glitch_1ua, out_off_wake_q3,
       out_off_wake_q3_50k, out_off_wake_1ua); locked rows wake and out_off_wake
   * - F6
     - mocca_k and ota biased their blocks from stand-in copies of the bias with an ideal IREF.
     - minor
     - Both benches now bias from ammof_bias, fed through the IREF fixture.
     - mocca_k bench (rows k_err_0707, k_err_1, k_err_3, ia_margin); ota bench (gm1, gm2, gm_ratio)
   * - F7
     - ota and outmirror reached their operating point only through the transient fallback.
     - minor
     - Both benches solve their operating point by DC, and signoff prints no fallback note on them.
     - ota and outmirror benches
   * - F8
     - The nominal LP offset at the pin was about 48 nA off its 1 uA, and its sigma over 30 samples was
       275 nA.
     - moderate
     - The offset units were resized. The nominal offset is a binding row at every corner. The sigma
       stays a goal, because the small mirrors of OTA1 set it, and it is still missed.
     - lpgain bench (row lp_offset_nominal; stretch row lp_offset)
   * - F9
     - The IREF trim also scales IB and IA, and no run checked 20 uA with a pilot at the lowest trim.
     - moderate
     - A run at 20 uA with a 20 % pilot at IREF = 0.8 uA, at slow and fast, holds the func limit, so IB
       and IA keep the common reference.
     - trim bench (row iref_trim_range)
   * - F11
     - The VCM step row was absolute, so it could not fail on a ringing buffer with a small step.
     - minor
     - A second row takes the overshoot as a share of the step. The absolute row stays.
     - bias bench (rows vcm_loop, vcm_loop_share)

Review of the third version of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 17

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - With the output mirrors switched at their cascodes, only the signal share charges the LP gate line
       during SETTLE, so at 1 uA the LP output would need 9 to 20 us after READY.
     - serious
     - The offset units turn on with bias_en, so their current charges the gate lines while the open
       cascodes keep it off the pins.
     - wake_low bench (rows ready_margin_1ua, lp_turn_on_1ua, bp_turn_on_1ua, lp_ready_glitch_1ua,
       bp_ready_glitch_1ua, out_off_wake_1ua)
   * - P2
     - Doubling IB and IA on the 200 kHz code buys only a square root of two in speed and reopens R2.
     - serious
     - Not done. IA stays at or below 0.42 uA, and the compensation on node 1 carries the 200 kHz code.
     - mocca_k bench (row ia_margin)
   * - P3
     - OTA1's X copy lies in the damping loop but outside its budget.
     - serious
     - The budget is measured on the whole loop from node 1 back to node 1, and the node-1 compensation
       is sized from that measurement.
     - loop bench (rows loop_phase, loop_phase_100k, loop_phase_200k, loop_mag, loop_mag_100k,
       loop_mag_200k, loop_peaking)
   * - P4
     - The VCM buffer's stability was not shown, and a hand estimate gave about 25 degrees of margin
       when the reset opens.
     - minor after checking
     - The step runs show a well-damped buffer. The overshoot is held as a share of the step.
     - bias bench (row vcm_loop_share)
   * - P5
     - A settle table of five time constants leaves about 6 % of the pilot at READY at slow.
     - minor
     - Every entry of the table is set from a wake run at slow on its own code.
     - bench/wake_code.sp with scripts/seq_settle.toml; rows ready_margin_q3, ready_margin_q3_50k,
       ready_margin_q1
   * - P6
     - At IREF = 0.8 uA, IB equals the 480 nA design range.
     - minor
     - The 0.8 uA run at slow and fast decides the trim range (see F9).
     - trim bench (row iref_trim_range)

Review of the built macro
-------------------------

The macro at its first complete state was read netlist by netlist by one independent reader, who ran short
checks at tt on the schematic. Cases B2 to B5 belong to the low-current end of the operating envelope.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 17

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - VDDD falls to 0 V while the macro is awake: the level shifters keep their state, so about 13 uA and
       both outputs stay live with READY low, and PD, a VDDD input, cannot turn the macro off. A VDDA drop
       with VDDD up leaves READY high while the filter restarts without a reset.
     - serious
     - A supply monitor (ammof_supmon) on VDDA. A latch set by a 15 nA copy of the bias, which exists only
       while the bias is on, and cleared by VDDD, forces every shifted control into its power-down state
       once VDDD is gone. A flag on VDDD, whose input is VDDA, marks VDDA absent. Both drive SUPPLY_OK, a
       reset of the sequencer beside PD.
     - vddd_loss bench (rows vddd_loss_idd, vddd_loss_out, vddd_loss_off); vdda_drop bench (rows
       vdda_drop_ready_fall, vdda_drop_out_absent, vdda_drop_out_off, vdda_drop_rewake,
       vdda_drop_settled, vdda_drop_new_code); supmon bench (rows supmon_clear, supmon_set,
       supmon_latch, supmon_latch_clear); fault supply_force_missing
   * - B2
     - At 1 uA, Q = 3, 100 kHz, a 1-sigma node offset steps the integrators at release, and the pilot
       envelope settles after READY.
     - serious
     - The integrators leave reset four clocks into BIAS, so they settle during the rest of it, and the
       Q = 3 entries and the 50 kHz, Q = 1 entry of the settle table are set from wake-ups at 1 uA with
       the 3-sigma offset at X in each sign (100 kHz, Q = 3: 56 clocks; 50 kHz, Q = 1 and 3: 38 and 112;
       200 kHz, Q = 3: 28). The wake at Q = 1 stays 39 us.
     - wake_offset bench (rows ready_margin_offset_q1, ready_margin_offset_q3, stretch wake_offset_q1);
       make settle-offset on the 50 and 200 kHz codes
   * - B3
     - The LP offset sigma (468 nA) is close to the 1 uA pedestal, so a few parts in a hundred clip at
       low photocurrent.
     - serious
     - The low-pass mirror takes three offset units, a 3 uA pedestal, nearly six sigma of the offset at
       the worst code and corner. The 150 nA sigma goal stays missed and listed as pending. The IREF trim
       range is run on 30 samples at 0.8 uA and 20 uA, slow and fast (make trim-samples).
     - lpgain bench (rows lp_offset_pedestal, lp_offset_pedestal_q1, lp_offset_pedestal_q3, and the
       stretch goals lp_offset, lp_offset_q1, lp_offset_q3); trim-samples record
   * - B4
     - No bench measures noise; at 1 uA a 20 % pilot has about 5 dB SNR in the band-pass bandwidth at
       Q = 3, and VCM gives most of the noise.
     - serious
     - A .noise bench on the analog top at 1 uA on every Q code, and a VCM reference string at four times
       its current. The referred density at Q = 3 falls from 0.35 to about 0.29 nA/sqrt(Hz) at tt and
       misses its 0.25 goal (pending). Returning C1 and C2 to VCM met the goal but moved Q at the 200 kHz
       code, because the capacitors' currents then swing VCM.
     - noise bench (stretch rows noise_in_q3, noise_snr_0707, noise_snr_1, noise_snr_3)
   * - B5
     - At 1 uA on a 10 pF photodiode the 200 kHz, Q = 3 pilot gain is 0.76 to 0.83 of its 10 uA value.
     - moderate
     - A regulated cascode holds the front's input: a follower and a common-source stage with a PI load
       drive a PMOS cascode above the input units. The gain at 1 uA is within 0.99 to 1.03 of its 10 uA
       value on every f0 code at tt, slow and fast.
     - pilot_ac bench (rows pilot_1u_50, pilot_1u_100, pilot_1u_200); front bench (row front_loop_peak);
       make pilot-sweep
   * - B6
     - XMVPC in ammof_bias had L = 12 um, outside the model's range of 0.4 to 10 um.
     - minor
     - Two devices of L = 6 um in series.
     - bias bench (rows vcm_loop, vcm_loop_share)
   * - B7
     - The ring-down row could fail only for Q above about 6.3, so nothing showed that the filter is
       damped as designed.
     - minor
     - The ring-down bench runs every Q code of the 100 kHz code and fits a damped sinusoid to the free
       response after a burst at f0; its Q is held within 20 % of the code. The residual row stays.
     - ringdown bench (rows ringdown_q_0707, ringdown_q_1, ringdown_q_3, ringdown)
   * - B8
     - LP gain spread and offset sigma ran on the Q = 0.707 code only, while the Q = 3 code relies on
       single-unit 1:3 copies, one of them at a row end with no dummy in the drawn core.
     - minor
     - The lpgain bench samples every Q code. In the core the sum-A diodes and their copies form one run
       between two dummies, and the IA sink rows start with a dummy.
     - lpgain bench (rows lp_gain_spread, lp_gain_spread_q1, lp_gain_spread_q3 and the offset rows);
       core layout (DRC and LVS of the core's configuration)

Review of the plan past the specification
-----------------------------------------

One independent reader worked the plan's section on work past the specification by hand against the built
netlists. V1 to V3 concern the second filter section, which is not built yet; their fixes stand in the plan
for when it is. V5 concerns OTA1's layout, which is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 17

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - With the second section on, the macro would draw 22 to 25 uA, not 21.
     - serious
     - Not built yet. Plan: about 10 uA a section, and a supply row within 30 uA for it.
     - none yet
   * - V2
     - A 30-sample row of the fourth-order gain within 10 % cannot pass, because of OTA1's copy ratios.
     - serious
     - Not built yet. Plan: 10 % on the nominal part at every corner, and a spread row from a written
       budget.
     - none yet
   * - V3
     - Fed from a -Gm1 copy, the second section would invert the pilot.
     - serious
     - Not built yet. Plan: feed it from a +Gm1 copy, with a signed gain row.
     - none yet
   * - V4
     - After a VDDD dip with PD low, every flop of the sequencer comes up in any state, RUN included.
     - serious
     - SUPPLY_OK clears a three-stage synchroniser at once, whose last stage holds every other register
       in reset until three clocks after the supply is back; the wake-up then reruns from OFF with fresh
       codes. The flow checks recovery and removal of both asynchronous resets.
     - seq_tb bench (supply cases, every flop starting unknown); vddd_dip bench (rows vddd_dip_ready_fall,
       vddd_dip_out_absent, vddd_dip_out_off, vddd_dip_rewake, vddd_dip_settled, vddd_dip_new_code);
       rows flow_recovery, flow_removal
   * - V5
     - The damping loop's 200 kHz magnitude is close to its budget at fast, and drawing OTA1 would add
       about 20 fF on its X path.
     - serious
     - Not fixed yet: OTA1 is not drawn. Plan: a capacitance budget or more margin before it is, and loop
       rows on an extraction that includes the joining nets.
     - loop bench (rows loop_mag, loop_mag_100k, loop_mag_200k) on the schematic
