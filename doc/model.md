# Ammof filter model

The filter has a Verilog-A model, model/ammof_filter.va, which OpenVAF compiles into
build/model/ammof_filter.osdi (`make model`, part of `make all`). It is written as the node equations of the
biquad, continuous in time, and every parameter is given on the instance line. Its pins are IPD, ILP, IBP and
VSS. The model takes all its parameters from the block benches at one corner, and the model command bench
compares it with the transistors at that corner on the band-pass f0 of every code.

## Equations

We write v1 and v2 for the voltages of node 1 and node 2 from VCM and i_pd for the current into IPD. Each
OTA pair is a tanh of its own limit current, and each of its copies has a gain and a lag of its own:

- front: i_in = -(a_f i_pd + i_f), where IPD is a pin of resistance r_in at v_in
- pairs: u1 = (I1/Gm1) tanh(Gm1 v1 / I1) and u2 = (I2/Gm2) tanh(Gm2 v2 / I2)
- lags: L(s) = 1/(1 + s tau) for a lag, 1 + s |tau| for a lead
- X: i_x = i_in - Gm1x L1x(s) u1
- node 1: Y1(s) v1 = K Lk(s) i_x - Gm2 L2(s) u2
- node 2: Y2(s) v2 = Gm1 L1(s) u1
- node admittance: Y(s) = g + s C / (1 + s R C)

Each output mirror is a diode whose current y follows q d(ln y)/dt = i_ofs/a + i_copy - y, so its pole moves
with its current, and the pin sinks a y. The low-pass copy is i_copy = -Gm2l L2l(s) u2 and the band-pass copy
is -Gm1b L1b(s) u1, and i_ofs is the output offset at the pin.

Every lag, K and the node admittances are taken at the nominal f0 of the code (50, 100 or 200 kHz), so a
parameter set belongs to one code. The f0 codes 11 and 10 drive the same lines, as do the Q codes 11 and
10, so the 16 codes fall on nine settings.

## Parameters and their sources

| Parameter | Meaning | Block bench and figure |
|---|---|---|
| gm1, gm1x, gm1b | OTA1 copies onto node 2, X and the band-pass mirror | ota: gm1_us, gm1x_us, gm1b_us |
| gm2, gm2l | OTA2 copies onto node 1 and the low-pass mirror | ota: gm2_us, gm2l_us |
| ilim1 | OTA1 pair limit, from its slope at 18 mV | ota: gm1_18mv_ratio |
| ilim2 | OTA2 pair limit, from its slope at 480 nA out | ota: gm2_480_ratio |
| tau1, tau1x, tau1b, tau2, tau2l | lag of each copy at f0, tan(lag)/omega | ota: lag1_n2, lag1_x, lag1_bpo, lag2_n1, lag2_lpo at 50, 100 and 200 kHz |
| k | K of the Q code, with the damping loop's magnitude at f0 | mocca_k k, loop lone_mag_*_pct |
| tauk | MO-CCCA lag at f0, the loop alone less OTA1's X copy | loop lone_ph_*_mrad, ota lag1_x |
| c1, r1, g1, c2, r2, g2 | node capacitance, its series resistance and the shunt conductance | cnode c_n* and g_n* at f0, g0_n* at 10 Hz |
| front_gain, front_offset | front ratio between 8 and 12 uA, and its offset at 10 uA | front: gain_inc, ratio_10 |
| lp_gain, bp_gain | output mirror ratios at 0.3 uA | outmirror: ratio_03, bp_ratio_03 |
| lp_offset, bp_offset | output currents at the pin with no signal | outmirror: lp_offset_out_ua, bp_offset_out_ua |
| lp_charge, bp_charge | mirror diode charge, 0.3 uA over its pole | outmirror: lp_pole_khz, bp_pole_khz |

The loop bench's run with the core's output held gives the damping loop alone. The model takes that run and
not the loop with its trim, because the trim and the core's own output capacitance sit on node 1, where the
cnode bench already counts them. The cnode bench drives one node at a time with the other held at VCM.
OTA1's X copy goes to a follower of X there, so node 1 sees no damping loop. Both nodes sit on VCM, so the
MO-CCCA's DC flows into the node-1 source rather than into OTA2's output (doc/failures.md). Where a node loses
conductance between 10 Hz and f0, its shunt takes the value at f0 and the series resistance is left out.

## Running

`signoff sim signoff/ammof.toml model --corner tt --out build/run_model_tt` runs the model command
(`python3 -m ammof_meas.model`). At its corner it runs the ota, mocca_k, loop, cnode, front and outmirror
decks and the transistor ac deck with the cells of the run, two ngspice processes at a time, writes the
parameters of every code to model_parameters.json, runs the model over the 16 codes in one ac deck with the
ac bench's photodiode and loads, and reads f0 and Q from both with the ac bench's own extraction. It prints
f0_err_pct (the largest |f0_model/f0_transistor - 1| in %), the signed error of each code as
f0_err_fXX_qYY_pct, and f0 and Q of both for each code. Any failed run, ngspice error, operating point by
the transient fallback, missing file or unread figure makes it exit non-zero.

The records that are too long for CI (THD against pilot amplitude, selectivity from 100 Hz to 100 MHz and the
low-pass step response) run the model with the parameters of one tt run. doc/model_records.md holds them.

## Agreement with the transistors

These are from the model bench of the CI run at commit d6afaed (`.ci/run` on a clean clone), with the
MO-CCCA core extracted and the other blocks as schematics. The limit of model_f0 is 5 %. The worst code, the
Q differences and the run times are from `signoff sim signoff/ammof.toml model` at each corner at bc0d47e,
before the cnode bench held both nodes on VCM.

| Corner | f0_err_pct | Worst code | Largest Q difference | Run time |
|---|---|---|---|---|
| tt | 0.44 | F0 10 and 11, Q 00 | 4.1 % | 65 s |
| slow | 0.42 | F0 10 and 11, Q 00 | 3.0 % | 75 s |
| fast | 0.61 | F0 10 and 11, Q 00 | 5.5 % | 70 s |

The error grows with f0 and falls with Q. At the 200 kHz code and Q = 0.707 the model's f0 is high by 0.4 to
0.6 % and its Q high by 3 to 5.5 %, while on the 50 kHz code the f0 error stays below 0.04 %. We have not
found the cause. The damping loop is the likely one, because it counts most at low Q and the model carries
its lag as one pole fitted at f0.

## What the model leaves out

- The front's input loop (its regulated cascode) and the pin voltage of IPD, which is fixed.
- The MO-CCCA's range (IB against |i_x|) and its nonlinearity; K is linear.
- The output mirrors' compliance; each pin is an ideal current sink.
- Power-down, the integrator reset, the sequencer and READY.
- Noise, mismatch and anything between the corners.

The THD record reads 0.64 % at a 20 % pilot, where the thd bench on the transistors read 0.43 % at tt in
the CI runs at commits b2dadab and d6afaed. The model's band-pass mirror follows an exponential law, whose pole moves with current
more than the moderately inverted mirror's, so the model overstates this distortion.
