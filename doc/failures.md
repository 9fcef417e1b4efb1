# Design failures

Each entry names what failed, why, and what was done about it.

## Band-pass output distortion from the output mirror pole

The first whole-chain THD run at the Q = 3 code gave 1.97 % (tt), 1.87 % (slow) and 2.07 % (fast), almost all
second harmonic, and the band-pass gain at f0 was about 14 % low. The integrator node N1 carried only 0.08 %
HD2 and a DC sweep of OTA1 into the output mirror was linear, so the distortion was dynamic. The first output
mirror had ten W = 30 um, L = 10 um copies on its gate line (several pF), driven only by the input device's
transconductance at 0.1 to 0.3 uA. Its pole sat near f0 and moved with the signal current.

A source follower driving the gate line (a beta helper) was tried first. It raised the pole only to about
1 MHz, left 0.5 % HD2, rang with 23 % overshoot because the follower pole sat on the input pole, and lost its
operating point at the slow corner. It was dropped.

Fix: the band-pass output has a mirror of its own (ammof_outmirror_bp) with eleven W = 1 um, L = 5 um units on
about 0.15 pF, whose pole is near 1.2 MHz. THD at the Q = 3 code fell to 0.37 to 0.49 % over the corners.
The low-pass output keeps the large matched mirror, because its gain spread is a row and its signal is DC.

## Integrator reset too heavy for the VCM buffer

The first bias block drove VCM from a buffer that could source about 0.2 uA. In power-down VCM is pulled to
VSS, and the integrator reset ties N1, N2 and the parked capacitor units (about 30 pF) to VCM, so on wake VCM
could not reach 1.6 V within the 8 us bias phase.

Fix: a two-stage VCM buffer with a wide PMOS pull-up that idles at 0.3 uA and gives about 15 uA on wake,
a three-unit sink, and 8 pF of MIM on VCM to absorb the charge kick of the reset switches. The reference
branches of VBP, VBPC and VBNC carry twice their current so that the lines settle to 2 mV within 5 us. The
bias block now draws about 2.3 uA.

## Sequencer transient stops with "timestep too small"

Transients of the sequencer netlist (sg13g2 stdcells on transistors) stopped at clock edges with
"Timestep too small ... trouble with node clk" at every corner, after 2 to 30 us. A single flip-flop ran clean,
but a ring of 28 flip-flops on one clock failed the same way.

The cause was not found. Tighter and looser tolerances (trtol, reltol, vntol, abstol, chgtol), gear and
backward-Euler integration, gmin, rshunt and cshunt, a clock buffer tree of fan-out six, 5 and 10 ns clock
edges and smooth clock edges all failed at some edge. A ring of 16 flip-flops and 56 plain inverters on one
clock ran clean.

Fix, for now: the benches run the mapped netlist in Icarus through ngspice's d_cosim, with the flip-flops as
their Liberty functions (Yosys read_liberty) and the kit's stdcell buffers on transistors at every pin. The
transistor-level netlist is still generated and the item stays on the pending list.

## Filter f0 moved with the Q code

With the fast band-pass mirror in place, the band-pass centre at tt was 104 kHz at Q = 3, 116 kHz at Q = 1 and
127 kHz at Q = 0.707, and the Q = 0.707 peak reached 153 kHz at fast, over the 140 kHz limit. The slow
first output mirror had hidden this by pulling the apparent peak down. The cause is lag in the damping path
(N1, OTA1's X output, X, MO-CCCA, N1), which lowers the effective C1 by K Gm1 tau. The MO-CCCA's group delay
at 100 kHz was about 330 ns, spread over every node of its path.

Fix: the sum and turn-around diodes of the MO-CCCA take their gates through gate-only rppd resistors (620
and 780 kOhm), so the diodes answer late and their copies lead. f0 now moves 1.8 to 8.3 % across the codes
(4.1 % at tt) and stays within 94 to 114 kHz. The lead is fixed while the lag follows gm, so the remaining
delay spreads from 25 ns (slow) to 123 ns (fast), and the MO-CCCA response peaks by 8 to 11 dB at a few MHz.
A faster MO-CCCA was the better cure; the next entry describes it.

## Active-inductor leads in the damping loop

The gate-only rppd leads on the MO-CCCA diodes made those diodes inductive. They peaked 8 to 11 dB at a few
MHz inside the damping loop (node 1, OTA1's X output, X, MO-CCCA, node 1), raised |K| at f0 so that Q at the
0.707 code sat 15 % low, lifted the band-pass 2 to 9 dB over an ideal biquad above 3 f0, and at the 200 kHz
code gave a second resonance near 800 kHz above the band-pass peak.

Fix: the leads are gone and the loop was made faster instead. Without them the loop lagged about 390 ns at tt
(-245 mrad at 100 kHz). The node-by-node phases showed the follower node D (about 110 ns) and the sum and
turn-around diodes SA, SB and PA (about 110 ns each) as the slow ones. We changed:

- cell B takes 2 IB - (IB + i_x) pushed straight into its diode node, which the squarer turns into the same
  output as a pulled input, so the inverting diode E and its mirror left the loop;
- the sum and turn-around mirrors went from L = 10 um series pairs to single devices of the same W/L on 2 um2,
  because a 30-seed run showed their mismatch to be a small share of K's;
- the follower's input pairs went to L = 7 um (same W/L), and OTA1's mirrors to L = 2 um;
- the remaining lag (145, 138 and 123 ns at the three Q codes, tt) is cancelled by HV NMOS gate capacitance on
  node 1, switched with the Q code (ammof_ctrim). Gate capacitance follows the gate capacitance behind the lag
  within about 1 % over the corners, where MIM would be 10 % off.

With OTA1 faster, the C2 series resistors over-compensated the main loop and every Q sat 2 to 5 % low, so
they went from 70 um to 48 um.

## Capacitive trim fixes the phase but not the magnitude

With the lag at 222 ns, the trim brought the loop phase within 7 to 23 mrad, yet the loop magnitude at 200 kHz
read -4.5 % at tt. A capacitor cancels only the imaginary part of K Gm1 exp(-j w tau), and the real part
falls as cos(w tau). The lag itself had to come below about 160 ns at tt, which the shorter input pairs and
OTA1 mirrors gave.

## Two speed-ups of the follower that made it slower

Input pairs at W = 0.3 um (a higher overdrive on a third of the area, for the same current matching) raised
the loop lag from 222 to 279 ns: the fixed capacitance on D (cascode drains, wiring, the follower device)
dominates, so halving gm lost more than the smaller gates gained. Raising X with a second replica diode, so
that the higher overdrive fitted, put X above D and reversed the follower device (287 ns). Both were dropped.

## Loop bench saw the photodiode's AC source

The first loop bench read K Gm1 as 20 mS. The fixture's photodiode source carries ac 1 for the ac bench, and
`alter ipdc acmag=0` placed before the code loop was undone by each `reset`. The alter now follows every reset.

## Low-pass offset spread grew with the faster OTA1

The 30-sample sigma of the LP offset at the pin rose from 275 nA (first cut) to 532 nA, against a printed goal
of 150 nA. The input pair's own offset cancels between OTA1's N2 and X outputs, but the copy errors of its
output mirrors do not: their sum enters i_x, and K carries it to node 1 and the LP output. With the mirrors at
L = 2 um (0.8 um2) that sum is about 30 nA at filter level. Doubling the sum mirrors of the MO-CCCA gave only
500 nA; OTA1's mirrors at L = 3 um gave 417 nA but left the damping loop's magnitude at 200 kHz at -2.6 % at
fast, too close to its 3 % budget. We kept L = 2 um and the goal stays missed.

A faster MO-CCCA is the better cure and is still to be done.

## OTA bench reached its DC sweeps through the transient fallback

The OTA block bench biased both OTAs from stand-in copies of the bias with an ideal IREF. Its two DC sweeps
found no operating point by gmin or source stepping and ran from ngspice's transient fallback, so the swing
figures rested on a point that may not have settled. The stand-in copies also gave Gm figures that were not
those of the macro.

Fix: the bench now runs on ammof_bias fed from the IREF fixture (1 uA with 100 MOhm and 1 pF), with a second,
powered-down ammof_bias for the power-down copies. Every analysis now reaches its operating point by gmin
stepping at tt, slow and fast, with the OTA2 sweep still starting at full swing. Gm2/Gm1 moved from 0.971
to 0.968 at slow and from 1.027 to 1.018 at fast.

## Block rows missed at the crossings

The first crossing run (doc/crossings.md) met every row at three crossings and missed three rows at the other
two. Each is listed there, and the three entries that follow mend them.

- Gm2/Gm1 reads 0.958 at ss, 3.6 V, 0 C, just under its 0.96 bound. It reads 0.968 at ss, 3.0 V, 0 C, so the
  higher supply lowers the ratio by about 1 %. OTA1, which runs in moderate inversion, gains more Gm in the
  cold than OTA2.
- VCM settles in 6.28 us at ss, 0 C with bcs passives, against 6 us. The wake-up pull-up overshoots the
  final VCM by about 35 mV, and the 0.3 uA idle sink then takes some 4 us to pull it back within 5 mV.
- The VCM step when the integrator reset opens reads 3.15 mV at ff, 3.6 V, 70 C with wcs passives, against
  3 mV.

## VCM wake tail at the slow corners

With the node-1 trim parked on VCM as the sequencer leaves it in power-down, vcm_settle read 6.9 us at slow and
more than 8 us at slow_fast_passives, and vcm_reset_step read 11.4 mV at slow_fast_passives. On wake the error
amplifier pulled the pull-up gate about 0.45 V below its idle level, so the pull-up gave 90 to 100 uA, and the
150 nA tail could not lift the gate back in time. VCM overshot by 40 mV (slow) and 57 mV (slow_fast_passives).
With the pull-up off, only the 0.3 uA idle sink pulled the 40 pF back, at about 8 mV/us. At slow_fast_passives
VCM was still 11 mV high when the reset opened, so the reset-step row read the unfinished tail and not the
charge of the reset switches, which is about 1 mV. At tt the overshoot was 12 mV, and the loop, which crosses
over near 100 kHz on the reset bank, took another 2 us to bring it within 5 mV.

An earlier attempt added a sink boost, a replica of the pull-up that fired a 2 uA kick once the pull-up current
fell below half its idle value. It was dropped. At tt the pull-up fell only to 40 % of idle in the tail, the
kick's PMOS needs its gate a threshold below VCM and never turned on, and the replica's gate load slowed tt from
4.7 to 5.5 us.

Fix, in the VCM buffer:

- the error amplifier's tail went from 150 to 450 nA and its resistive load from ten to five triode PMOS (about
  2 MOhm), so the gate slews at least three times faster and its pole moved from about 0.8 MHz to 1.5 to 2 MHz;
- the pull-up is half as wide (10 um) and the mirrors are 7.5 um, so it still idles at 0.3 uA;
- a long PMOS diode on the gate, at 1/800 of the pull-up's W/L, stops the gate where the pair's current flows
  into it, which holds the wake current to 75 to 165 uA (0.5 mA at slow without it);
- the MIM on VCM went from 8 to 12 pF, for the light load of the next entry.

VCM now rises to within 20 mV in 1 to 2 us without overshoot. Over tt, slow, fast and the five crossings,
vcm_settle is 1.5 to 3.8 us and vcm_reset_step 1.0 to 1.9 mV (runs build/run_bias_main and build/run_bias_x,
schematic). The bias block draws 2.55 to 2.70 uA, up from 2.2 to 2.4 uA.

## VCM loop rang with only gates on VCM

The bias bench stepped the VCM load at the 50 kHz code in reset and at the 200 kHz code out of reset. At the
50 kHz code out of reset, the normal run state at that code, nothing is parked and VCM carries only the MIM, the
wire and the gates, about 10 pF. The bench now has a third step at that code. The old buffer overshot its
settled level there by 25 % of the step at tt and 45 % at slow, against the 20 % row. The small-signal phase
margin was 57 to 65 degrees, and the exponential pull-up adds to the overshoot, because the 0.3 uA step doubles
its current. With the faster gate node and the larger MIM the share is at most 14 % (slow_fast_passives).

## Gm2/Gm1 low at high supply in the cold

Gm2/Gm1 read 0.957 at slow_cold_high_supply and 1.025 at fast_hot_low_supply, against 0.96 to 1.04, and 0.987 at
tt. The supply term comes from OTA1, whose pair runs in moderate inversion. From slow to slow_cold_high_supply
(VDDA 3.0 to 3.6 V, VCM 1.48 to 1.77 V) Gm1 rises by 1.4 % and Gm2 by 0.25 %. The spread was left as it is,
and OTA2's pair went from W = 0.8 um to 0.82 um, which raises Gm2 by 0.93 %. The ratio is now 0.965 to 1.035
over the eight corners (runs build/run_ota_main and build/run_ota_x, schematic), so about 0.5 % is left at each
end. At tt the band-pass f0 rose by 0.46 % and Q by 0.3 to 0.7 %.

## MO-CCCA core wiring heavier than its wire-load estimates

The first drawing of the core ran every channel track to Metal4 spines beyond the widest row. The extracted
wiring on the inner nodes came out at 2 to 4 times the schematic's estimates: SB 79 fF, PA 71 fF, SA 67 fF and
P2 65 fF against 20 fF, and P1 44 fF against 10 fF. At tt the MO-CCCA delay at 100 kHz rose from 97 ns to
127 ns (mocca_k with its operating-point probes taken out), and the delivered current of the damping loop
peaked by 3.5 dB at the Q = 3 code, against 0.06 dB on the schematic.

Fix: the spines sit beside the rows, and the rows are stacked so that the rows of one net lie together (IA
sinks, square-law cells, SB mirror, SA mirror, PA mirror), with each power-down switch in the row of the node
it pulls. Tracks are 0.9 um apart instead of 0.7 um. The wiring fell to SB 45 fF, PA 43 fF, SA 38 fF, P2
35 fF and P1 14 fF, the delay to 113 ns and the Q = 3 loop peak to 1.1 dB.

## Loop peaking that was node capacitance

After the rows were stacked, the loop bench still read 1.1 dB of peaking at the Q = 3 code on the extracted
core at tt (1.8 dB at fast), at the 3 MHz end of the sweep. The bench drove the core's output with the same
source as OTA1's input, so the delivered current held the core's own capacitance on node 1, about 55 to
68 fF of drains and wiring (N1 runs beside NTHIRDB, VBNC and VBPC across the mirror rows). At Q = 3 the
loop's transconductance is only 1.1 uS, so 60 fF alone lifts the delivered current by 1 dB at 3 MHz. With
the core's output held at VCM and only OTA1 driven, the same extracted loop peaks by 0.13 dB at 671 kHz.

Fix: the bench runs the loop twice at each code. The phase and magnitude rows keep the delivered current
with the core's capacitance and the trim, because both add to C1 at f0 as the budget counts it. The peaking
row reads the loop alone, and the bench prints the core's capacitance on node 1 as core_n1_ff. The f0 and
Q rows and the stop-band row of the ac bench carry the node capacitance in the filter itself.

## mocca_k reads device operating points

With the core extracted, the mocca_k deck stops at its first `@n.xc.xmi1a.nsg13_hv_nmos[vds]`, because the
extracted devices are renumbered, so every row of that bench goes unmeasured. The deck also reads
`@n.xm.xmdc`, a device that ammof_mocca no longer has, which stops it on the schematic as well. Fix: the deck
reads no operating points. The IA headroom row lowers the core's own VDDA in 5 mV steps until K at -200 nA
moves by 1 %, and prints how far below the supply that happens, so it runs the same on the schematic and on
the extracted core (940 mV at tt on the extracted core).

## READY before the outputs were valid

With a fixed SETTLE of 24 clocks, READY rose 35.5 us after release at every code, but at the Q = 3 code the
band-pass envelope settled only at 51 us (100 kHz) and 58 to 78 us (50 kHz). The output mirrors were gated at
their gate lines and their offset units came on with out_en, so the low-pass gate line (about 2.5 pF) charged
from VSS after READY and the low-pass output ramped for about 5 us. Both outputs spiked by about 0.3 uA at the
READY edge, because the mirror drain collapsed while gated and the pin charged it back.

Fix: SETTLE takes its length from a table of the f0 and Q codes. The gate lines stay on their input diodes,
and the offset units turn on with bias_en, so the lines charge during BIAS and SETTLE. Until READY a follower
on the copy's drain (gate on the inverted out_en) carries the copy's current from VDDA and lifts the drain
above the cascode bias, so the cascode is off while the copy keeps its operating point. At READY the
follower turns off and the current moves to the pin. The drain falls by about 0.9 to 1.7 V then, and its
overlap charge pulls the low-pass gate line down by a few millivolts, so the low-pass output starts about 5 %
low and recovers within about 1 us (wake_low at tt: 0.44 to 0.60 us to within 5 %).

## Pin spike at bias_en from the cascode bias pull-down

The first cut of the cascode switch kept an NMOS pull-down on the cascode bias line, driven by the inverted
bias_en. At the bias_en edge its overlap capacitance stepped the line 30 mV below VSS in about 2 ns, and the
30 um cascode coupled that to the pins: 190 nA on the low-pass pin and 75 nA on the band-pass pin for one or
two simulator steps, against the 10 nA row on output current before READY.

Fix: the pull-down is gone, because the replica diodes already pull the line down in power-down and the
copy carries no current then. The low-pass cascode is 10 um wide instead of 30 um. The largest output current
before READY fell to 1.4 nA.

## Low-pass offset 42 nA high

The low-pass output read 1.043 uA with no photocurrent at tt (1.042 at slow, 1.041 at fast). Almost all of it
was the offset unit, 4.2 % above 0.1 uA: the IREF pin carries 2.6 % more than the 1 uA source through the
reference's 100 MOhm, and the VBP reference sinks run at about 2.2 V of drain voltage against the IREF
diode's 0.72 V, which adds 1.9 %. The mirror ratio added 1.3 nA and the OTA2 low-pass copy less than 1 nA.
The lpgain bench also took the gain as exactly 0.2 when it computed the offset at 8 uA, so the MO-CCCA's gain
error (up to 3 % at fast, 48 nA at 8 uA) was read as offset.

Fix: the offset units are 0.96 um wide, so the low-pass offset is 1.002 to 1.006 uA at the three corners. The
lpgain bench reads the offset as the output with no photocurrent. The sink drain voltage is a matter of the
bias block and would be the better place for the 1.9 %.

## Lowest IREF trim found no operating point at slow

The trim bench set IREF to 0.8 uA with `alter` before the transient. At slow with 20 uA on IPD the power-down
operating point failed in every gmin and source stepping and in the transient fallback, and the bench gave no
figure. At 1.0 uA, or at 10 uA on IPD, it converged.

Fix: the fixture's 1 uA stays, and a second source takes the 0.2 uA trim off it during the first microsecond,
while PD is still high. The operating point now solves by DC at slow and fast, and the row reads 6.9 % at slow
and 3.1 % at fast against 30 % (signoff sim trim, extracted core).

## Settle table read from the pins

The settle table was set from the band-pass envelope at the pin. Because the pins are off until READY, the
first clean envelope window ends one pilot period after READY whatever the filter does, so t_wake read READY
plus one period and ready_margin_us read 1.5 to 2 us at every code and corner. The figure only showed that
the filter had settled somewhere before that window, not how early. After the damping loop was reworked we
could not tell from it whether the table still held.

Fix: the wake benches also record node 1 against VCM, whose tone is the band-pass current divided by Gm1, and
print filter_settle_us (release to node 1's envelope within 5 %, each one-period window taken at its centre)
and settle_slack_us (READY less that time). The filter's settling does not depend on the table, so one
wake_code run per code and corner gives the clocks that code needs. The table holds the largest of the three
corners plus 10 %, at least two clocks. On the old table the 0.707 and Q = 1 codes had 1.5 to 6.5 us of slack
at slow, and the Q = 3 codes 5 to 24.5 us.

| Code | Old clocks | Needed at slow, tt, fast | New clocks |
|---|---|---|---|
| 50 kHz, Q = 0.707 | 27 | 25.0, 23.5, 23.0 | 28 |
| 50 kHz, Q = 1 | 39 | 32.5, 29.5, 20.5 | 36 |
| 50 kHz, Q = 3 | 86 | 61.5, 46.5, 56.5 | 68 |
| 100 kHz, Q = 0.707 | 14 | 12.0, 10.0, 10.0 | 14 |
| 100 kHz, Q = 1 | 20 | 14.0, 14.5, 14.5 | 17 |
| 100 kHz, Q = 3 | 43 | 25.0, 35.0, 38.0 | 42 |
| 200 kHz, Q = 0.707 | 8 | 6.5, 6.0, 6.0 | 9 |
| 200 kHz, Q = 1 | 10 | 8.5, 8.0, 6.5 | 11 |
| 200 kHz, Q = 3 | 22 | 17.0, 15.5, 5.0 | 19 |

A first cut took the table from slow alone, where f0 is lowest, and gave 28 clocks at 100 kHz and Q = 3. The
wake_q3 bench then missed ready_margin_q3 at fast by 3 us and met it at tt by 0.004 us, with 7.5 % and 6.8 %
of the envelope still to come after READY. At slow the envelope overshoots and is within 5 % early. At tt and
fast it builds up from below with about the time constant Q/(pi f0), as a resonator does when driven near its
own f0. So every corner is run. The codes 11 gave the same figures as the codes 10. The rows of scripts/seq_settle.toml hold
each code's slack at two clocks or more at every corner. On the new table `signoff sim scripts/seq_settle.toml
wake_code` met them at tt, slow and fast (least slack 2.0 us, at slow), with the MO-CCCA core extracted and the
other blocks as schematics. The envelope at the pin then stays within 2.9 % of its final value after READY
(50 kHz, Q = 3, slow).

## Power-down current too small for its unit

At slow the pdown bench prints 0.002 nA of VDDA current and 1.6e-5 nA of output current, which signoff takes
for a figure in the wrong unit and leaves unmeasured, so idd_pd and out_off_pd failed there. Both are steady
from 5 to 15 us (1.90 and 1.93 pA over the first and last microsecond). The power-down leakage at ss and 0 C is
that small, so the pdown bench now lists both figures as printed in their unit.

## Operating points by the transient fallback

Every sequenced bench (supply, pdown, wake, wake_q3, wake_q3_50k, wake_low, func, trim) started in power-down
and found its first operating point at tt and slow only through ngspice's transient fallback. gmin and
source stepping stopped on a singular matrix at S1F of OTA2, the node between the folded-copy PMOS and its
cascode, which are both off in power-down. A power-down clamp on that node moved the failure elsewhere
without a named node. The kit's MOS models add no gmin at such a node, so a node held only by off devices
has no DC path at all.

Fix: the simulator options give every node 100 TOhm to ground (rshunt=1e14, at most 36 fA a node). Every
sequenced bench at every corner now reaches its operating point directly (op runs of the CI decks of
b2dadab). The power-down current at tt dropped from 3.4 nA to 0.07 nA
(`signoff sim signoff/ammof.toml pdown --corner tt`), so the earlier figure came from nodes still
discharging from the fallback's starting point.

## Q outside its band on one mismatch sample

After the VCM buffer gained and lost devices, the 30 fixed-seed samples of the acq bench are a new draw, and
sample 18 falls below the band on two codes (0.555 at the Q = 0.707 code against 0.5656, 0.792 at the Q = 1
code against 0.8, 2.403 at the Q = 3 code against 2.4), with f0 normal (98.1 to 98.5 kHz). The spread over the
other 29 samples is about 4 %, and the next worst sample is 8 % low. On the earlier draw every sample was
inside (worst 0.643, 0.910 and 2.732).

An operating point of sample 18 shows the cause. OTA1's NMOS copy onto X (XOXN) carries 310 nA against 198 nA
in its diode (XN1), so the X output, which closes the damping loop, is about 25 % stronger than the copy onto
node 2, and Q falls by the same share on every code. All of OTA1's mirror devices are 0.4 um by 2 um
(0.8 um2), chosen so that the X path adds little lag to the damping loop, and at 0.1 to 0.2 uA they match
poorly.

Fix: OTA1's NMOS mirror devices (the two diodes and the copies onto N2, X and BPO) are 0.6 um by 3 um
(1.8 um2) at the same W/L, which cuts their threshold spread by a third. The extra gate capacitance slows the
NMOS half of the X path, and at tt it cancels part of the node-1 compensation's lead, so the loop phase at
200 kHz fell from 12.6 to 9.2 mrad, while the magnitude at 200 kHz moved from -2.26 % to -2.48 % at fast
(signoff sim loop and ac at tt, slow and fast). Sample 18 now reads 0.587, 0.840 and 2.543, and every sample
is inside the band (signoff sim acq at tt). The PMOS devices stay at 0.8 um2. Sample 18 remains the outlier
at about 17 % low, so more current in OTA1's mirrors, or an X output taken in a single mirror hop, is still
the better cure for the Q spread and for the LP offset spread above.

## Wake run at Q = 3 stopped on its time step

In the CI run after the VCM buffer change, wake_q3 at tt stopped at 8.8 us with "timestep too small" at the
photodiode anode (pa), so ready_margin_q3 and out_off_wake_q3 had no figure there. The deck now caps the step
at 10 ns, as wake_code does, and the run gives 1.50 us of margin and 1.42 nA (signoff sim wake_q3 at tt).

The CI run after that change stopped wake_q3_50k at fast on the same node at 8.7 us. Every sequenced bench of
the whole macro now caps its step at 10 ns. The photodiode model's 50 ohm and 5 pF make a 0.25 ns pole at that
node, which is what the step control trips on when the front wakes.

## Sequencer flow stopped in hold repair

The first run of the sequencer through the stock OpenROAD flow put a 1 ns clock uncertainty on setup and
hold alike. 25 register inputs then missed hold by up to 0.88 ns at the fast corner, and the clock-tree step
inserted 101 hold buffers, grew the cell area by 60 % and stopped at the resizer's buffer limit (RSZ-0060).
A hold check launches and captures on the same clock edge, so the period jitter that the uncertainty stands
for does not apply to it.

Fix: the uncertainty applies to setup only. The 5 % derate and the flow's 0.1 ns hold margin cover hold, no
hold buffer is needed, and the worst hold slack after routing is 0.115 ns at the fast corner.

## Node admittance bench reached its operating point through the transient fallback

The first cnode bench fed X from the photodiode fixture and the front, and held node 2 where OTA2 takes the
whole of the MO-CCCA's DC on node 1. At tt its operating points at the Q = 0.707 code went through the
transient fallback. The photodiode anode starts at NaN in the first Newton step, and gmin stepping then
ends on a singular matrix. With X fed from a 200 nA source behind 1 GOhm, as in mocca_k, the anode is gone,
but the operating point still fails in gmin and source stepping whenever node 2 sits within about 2 nA of
the balance, and converges directly a little further off (runs in build/run_cnode_tt at tt, by hand).

Fix: the bench moves node 2 until OTA2 takes all but 20 nA of the DC, which is 200, 141 and 47 nA at the
three Q codes. The node capacitances moved by less than 0.01 % against
a run with node 2 on VCM, and every operating point of the bench now converges by gmin stepping at tt, slow
and fast (signoff sim model at the three corners, commit bc0d47e). The model command fails if any of its
runs falls back to a transient operating point.

That fix did not hold. After the IB change for the low-pass offset (below), the CI run at d252f16 stopped the
model command at tt on a transient operating point of the cnode bench, at the 100 kHz code where the
capacitor units are switched by alter. A second run also failed when a note from ngspice's stderr landed
inside a printed figure's line. Fix: both nodes sit on VCM, with no balance of node 2, which converges
directly at tt, slow and fast; the node capacitances move by less than 0.01 % against the balanced bench
and the node-1 conductance by a few percent. The model command keeps ngspice's stdout and stderr apart and
searches both for errors. model_f0 then reads 0.44, 0.42 and 0.61 % at tt, slow and fast
(signoff sim model at each corner).

## Low-pass offset at the Q = 1 code

The transfer bench printed the low-pass offset at the pin on every Q code, without mismatch. The Q = 0.707 and
Q = 3 codes lay within 10 nA at tt, slow and fast, but the Q = 1 code gave -15.6 nA (tt), -11.8 nA (slow) and
-27.2 nA (fast), from `make codes` at 13f7773 (schematic with the extracted core). The project's nominal-offset
row ran the Q = 0.707 code alone, so it did not show this.

The MO-CCCA's own output with no input current, which the mocca_k bench prints as ioff_na, is 1.31, 2.62 and
1.25 nA at the three Q codes at tt (0.67, 1.68, 0.79 at slow, 2.71, 4.36, 2.31 at fast). The step from the
Q = 0.707 to the Q = 1 code is the core's, about 0.2 % of its larger cell currents at IA high and the full
output ratio, and times the output mirror's 10 it is the 13 to 17 nA seen at the pin. The Q = 3 code cuts the
output ratio to a third, so it stays small there.

Fix: the lpgain bench prints the offset at every Q code, with a binding row each. One of the six IB units
that feed the MO-CCCA's input follower is 1.5 % narrower, so IB into X is 1.5 nA short, which acts as a
1.5 nA input current and moves the pin offset by K times 15 nA. The three codes now lie between -16.5 and
+12.2 nA at tt, slow and fast (signoff sim lpgain at each corner, no mismatch), against 20 nA. The core's step
itself is not cured, because that needs a change in the drawn core.

The trim stays for now, for this reason: the core's step is 13 to 17 nA at the pin against an offset sigma of
about 470 nA from mismatch (30 samples at each corner), and the pedestal is sized to that sigma, so a cure in
the core would move the nominal part by a few percent of the spread and change no row's margin. The core is
redrawn with the signal path, and the step is taken out there, with the trim, in one change.

## Sequencer state after a supply dip

PD was the sequencer's only reset. After VDDD dipped to 0 V with PD low, every register came back in an
arbitrary state, RUN included, so READY could rise at the first clock with no bias or settle phase and with
a wrong Q code. A VDDA drop with VDDD up left READY high while the filter restarted with no reset.

Fix: a second reset, supply_ok from the supply monitors, clears a three-stage synchroniser at once, and its
last stage holds every other register in reset until three clocks after supply_ok rises. The wake-up then
reruns from OFF with freshly sampled codes (doc/sequencer.md, section Supply reset).

## Level shifters held their state after VDDD was lost

With VDDD gone, both pull-downs of each level shifter turn off and its latch keeps its state, so a macro
that was awake stayed awake (about 13 uA and both outputs live, READY low) and PD, a VDDD input, could not
turn it off. Fix: the supply monitor's VDDD-absent latch drives OFF and ON into every shifter, which pull
each output to its power-down state.

The first cut forced every shifted control low. That is not the power-down state: in power-down the
sequencer holds the integrator reset and both capacitor selects high, so forcing them low left the
integrators released with the bias off. The forced state is now the power-down state (EN, OEN, IAHI and
NTHIRD low through OFF; RST, B1 and B2 high through ON), which the fault supply_force_missing guards.

The latch needs a pull-up on VDDA that acts within 10 us of VDDD falling. A pull-up from leakage alone
(an off PMOS against the off clearing NMOS) gives picoamperes, which would take milliseconds to set the
latch's node (about 30 fF with its coupling capacitor) at ss, 0 C. The pull-up is a copy of the bias (two 0.3/10 um PMOS in series, about 15 nA),
which exists only while the bias is on: the latch draws nothing in power-down and 15 nA while awake. So
the detector is not free of static current while the macro is awake; that is listed as pending.

## VDDA-absent flag never cleared

The first VDDA-absent flag was an inverter on VDDD with VDDA as its input, its NMOS standing on a diode
to raise the clearing level, and a weak keeper. Once set, the flag could not fall below the diode's drop,
about 0.79 V at tt with the keeper's current through it, which is above the keeper inverter's threshold on
a 1.2 V supply. So after a VDDA drop with VDDD up, SUPPLY_OK stayed low and READY never rose again
(vdda_drop bench at tt, `signoff sim`). At ss, 0 C with VDDD at 1.08 V the flag also failed to set when VDDA
fell to 0, because the keeper's pull-down beat the PMOS. No bench had swept the flag on its own.

Fix: the NMOS drives the flag directly, weak (0.3/10 um), against a pull-up-only keeper, so VDDA needs about
1 V of overdrive to clear it; the PMOS is 2 um wide, and the keeper has no pull-down. A VDDA triangle in the
supmon bench gives a clearing level of 1.80 to 2.12 V and a setting level of 0.54 to 0.85 V at tt, slow and
fast (`signoff sim signoff/ammof.toml supmon --corner tt,slow,fast`), with rows on both.

## READY during a VDDD dip

In the vddd_dip bench at tt, READY rose to 0.69 V for a moment at about 61.5 us, while VDDD was coming
back at about 0.55 V. The benches run the sequencer's Liberty functions in Icarus, whose inputs are held
while VDDD is absent, so its registers stand for flip-flops that come back in any state; READY's output
buffer is on transistors and passes that state at a supply too low for logic. The supply reset clears it
within the first clocks, and no output current flows. The bench prints READY's largest value while VDDD
is absent (ready_absent_max_v) and holds no row on it: READY has no meaning while the logic supply is below
its range.

## Low-pass pedestal inside the offset spread

With one offset unit the low-pass pedestal was 1 uA at the pin, while the offset's sigma over 30 samples was
499, 455 and 245 nA at the Q = 0.707, 1 and 3 codes at tt (515, 472, 254 nA at slow, 467, 424, 228 nA at fast;
signoff sim lpgain with 30 samples at each corner). A part at 2 sigma needs a negative output with no light, so
the one-quadrant mirror clips and the average-power loop sees a dead zone at low current. Reducing the offset
to the 150 nA goal is not in reach without a faster MO-CCCA (see "Low-pass offset spread grew with the faster
OTA1").

Fix: the low-pass mirror takes three offset units, so the pedestal is 3 uA, nearly six sigma at the worst code and
corner. Rows hold the sigma at every Q code to a quarter of the pedestal. The units are 0.958 um wide, which
centres the nominal offset (pedestal error and filter offset together) at -9.6 to +13.1 nA over the codes and
corners. The two extra units cost 0.2 uA from VDDA.

## Regulated front input: gain stage on a diode lift

The first regulated input drove the PMOS cascode's gate from a narrow, long NMOS whose source stood on a
diode, to lift IPD above the input units' gate. That stage ran in strong inversion and the diode degenerated
it, so its gain above the PI zero was about 1. The cascode's gate then hung on the 2 MOhm load resistor,
and its source looked inductive against the photodiode: the current gain to X peaked 2.6 dB near 3 MHz at
10 uA (front bench at tt, `signoff sim`).

Fix: a narrow, long source follower gives the level shift, and the gain stage is a wide device in weak
inversion with its source on VSS, so the follower's Vgs sets the drain room of both the stage and the cascode.

## Regulated front input: peaking at 20 uA

With the gain stage fixed, the loop peaked 2 to 9.5 dB at 20 uA on the 5 pF photodiode at slow, where the
cascode's gm and the stage's output pole meet, and the gain above the PI zero is highest (rhigh and gm both
rise in the cold). A resistor in the cascode's source alone cured it only because the stage's output fell
to 30 to 90 mV at 20 uA, which left the loop without gain. A larger capacitance on the stage's output, in
place of the resistor, made it worse.

Fix: a narrower follower lifts IPD to 1.5 to 1.8 V, so the stage keeps at least 0.4 V at 20 uA, a 7.8 kOhm
rppd caps the cascode's gm, and 0.15 pF from IPD to the follower's output carries the signal past the
follower's pole. The loop now peaks at most 0.42 dB over 1 to 20 uA on 5 and 10 pF at tt, slow and fast.

A 10 pF integral capacitor, tried to flatten the small in-band bump of the PI load, lowered the 1 uA gain at
200 kHz to 0.94 at fast, because the integral part's phase had been offsetting the photodiode's. It is 5 pF.

## Co-simulation stopped at a VDDA edge with a 100 ns step

To shorten CI, the largest time step of the supply and function benches was raised from 10 to 100 ns. The
vddd_dip, vddd_loss, func and trim benches gave the same figures as with 10 ns (vddd_dip at tt: READY
28.504 us after the return, margin 1.504 us, output current before READY 1.03 against 1.03 nA, band-pass
glitch 9.6 against 5 nA; func 0.014, 0.013, 0.034 at tt, slow, fast) in about half the time. The vdda_drop
bench stopped at slow and fast with "time reversal ... in Icarus Shim VPI" just after VDDA started to fall
(40.8 us), when ngspice rejected a long step that the Icarus shim had already advanced to.

Fix: vdda_drop keeps its 10 ns step, and the other four run at 100 ns. The time reversal is a limit of the
shim between ngspice and Icarus, and a step short enough for the supply edge avoids it.

## Capacitor return to VCM moved Q

The noise bench at 1 uA (`signoff sim signoff/ammof.toml noise --corner tt`) gave 0.35 nA/sqrt(Hz) at f0
referred to IPD at the Q = 3 code, and VCM's reference string and error amplifier made 58 % of the output
noise power at f0. C1 and C2 return to VSS while both OTAs compare their node against VCM, so VCM noise
enters as a current sC vn into each node. With every C1 and C2 plate returned to VCM the density fell to
0.23 nA/sqrt(Hz), but the capacitors' signal currents then flow into VCM, whose impedance at f0 is about that
of its 12 pF MIM, and VCM carried a large share of the node swing. The band-pass Q rose by 1 to 2 % at the
50 kHz code, 2 to 3 % at 100 kHz and 4 to 5 % at 200 kHz (ac bench at tt), so the three 200 kHz Q-centre rows
missed. A 24 pF MIM on VCM halved the rise at 200 kHz but not at 100 kHz, and q_centre_3_200k still read 3.17
against 3.15. C2 alone on VCM gave 0.27 nA/sqrt(Hz) and lowered Q at the Q = 3 code by 9 % at 100 kHz and 17 %
at 200 kHz. With the bank on VCM, nothing loaded VCM on wake, and the buffer's pull-up overshot by about
80 mV, which the 0.3 uA sink took 4 us to remove (vcm_settle 4.65 us at tt, against 2.2 us).

Fix: the capacitors stay on VSS, and the VCM reference string carries four times its current, each device
being four fingers of the old width, so VCM keeps its level at every corner. The 0.25 nA/sqrt(Hz) goal is
still missed: 0.29, 0.34 and 0.28 nA/sqrt(Hz) at tt, slow and fast. The string's current spans 23 nA at slow to 520 nA at fast,
because its four thresholds nearly fill the 3.0 V supply at slow, so at slow its noise still dominates. A
twice-larger error amplifier on top gave 0.27 nA/sqrt(Hz) at tt, but its overshoot at slow reached 19.9 % of
the step against 20 %, and one 1.5 times larger gave only 0.28 nA/sqrt(Hz), so neither was kept. A quiet
VCM at every corner needs a reference whose current does not depend on the supply, or a filtered reference
with a fast start inside the 8 us of BIAS.

## Settle table sized without the mismatch offset

The settle table was set from wake runs at 10 uA with no mismatch. There the step that the integrators take
after their release comes from the photocurrent's DC share at X (200 nA). At 1 uA that share is 20 nA, while
the 3-sigma offset referred to X is 196 nA at the Q = 1 code and 306 nA at the Q = 3 code. With a bench
current of that size at X, the 100 kHz, Q = 3 code missed its READY margin by 1.0 and 1.5 us at tt (the two
signs), and node 1's envelope came within 5 % 61.5 to 70.5 us after PD fell at tt, slow and fast, against
READY at 53.5 us (wake_offset bench, `signoff sim` at f60b345, which has the early release below and the
old table). The Q = 1 code met its margin at every corner, with node 1 settled 26 to 30 us after PD fell and
READY at 28.5 us.

Fix: the integrators leave reset five clocks before SETTLE, during BIAS, once VCM is up, and the 100 kHz,
Q = 3 entry went from 42 to 56 clocks. The Q = 1 wake-up keeps its 39 us.

## Capacitor units switched while the integrators ran

A faster settle was tried first. The integrators left reset during BIAS on units 1, 3 and 4 at K = 1, a
well-damped setting that reaches its DC point in a few microseconds. At the start of SETTLE, units were
added and dropped so that charge sharing with the parked units (at VCM) scaled node 2 to the DC point of the
code's K (3/4 of the K = 1 value for Q = 1, 1/4 for Q = 3). It made the Q = 3 wake-up slower, not faster.
Dropping units 3 and 4 took node 2 from 27 to 18 mV against VCM in one clock and kicked VCM by 8 mV (tt,
Q = 1, +196 nA at X). While a shifter's pair of outputs crosses, the CMOS switch of a unit and its parking
NMOS are both on, so node 2 discharges into VCM through them. The capacitor bank was not made for switching
while the integrators run.

Fix: the attempt was dropped. The codes, and so the units and K, change only while the integrators are in
reset; a code taken after the early release puts them back in reset until SETTLE.

## Photodiode node stopped the time step at the bias turn-on

With a 100 ns largest step, the wake_offset bench stopped with "timestep too small" at the photodiode node
about 1 us after bias_en rose, on the 200 kHz, Q = 3 codes at tt and on the 50 kHz, Q = 3 codes at tt and
fast; wake_q3_50k did the same at fast with 50 ns. The node sits between the 5 or 10 pF junction and the
50 Ohm series resistor, a time constant of a fraction of a nanosecond, and the trapezoidal rule rings on it
when the front's input loop moves IPD as the bias turns on.

Fix: wake_offset and wake_q3_50k integrate with gear. wake_offset then ran its twelve CI cases at 100 ns
and wake_q3_50k at 50 ns at tt, slow and fast, with the same READY margins and wake times as at 10 ns. One
record run (50 kHz, Q = 3, fast) still stopped at 100 ns with gear, so the records outside CI run the bench
at 10 ns.
