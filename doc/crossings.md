# Crossings

The block benches and the analog top's ac bench are run once at the crossings of the specification's
supply, temperature and passive ranges, outside CI. The benches and rows are those of the sign-off
configuration. Every block runs as its schematic netlist except the MO-CCCA core, which runs as its
extracted layout. `make crossings` makes the run with `signoff sim` and writes this file, so the
record below is that of the last run.

Both supplies sit at their low ends in fast_hot_low_supply and slow_hot, and the logic supply stays
at 1.08 V in the slow and cold crossing at high VDDA, where the level shifters have the least drive.
The sequencer gets no run of its own here, because the benches run it as its Liberty functions in
Icarus. The level shifters that it drives are in the ls bench.

| Crossing | MOS | VDDA, V | VDDD, V | Temperature, C | Resistors | Capacitors |
|---|---|---|---|---|---|---|
| slow_cold_high_supply | ss | 3.6 | 1.08 | 0 | wcs | wcs |
| fast_hot_low_supply | ff | 3.0 | 1.08 | 70 | bcs | bcs |
| slow_hot | ss | 3.0 | 1.08 | 70 | wcs | wcs |
| slow_fast_passives | ss | 3.0 | 1.08 | 0 | bcs | bcs |
| fast_slow_passives | ff | 3.6 | 1.32 | 70 | wcs | wcs |

## Run

The run was made on commit 312baa2b02ed3a9c059edc42c6601ff62e5098ab with a clean worktree, by `signoff sim signoff/crossings/ammof_crossings.toml front bias ls ota mocca_k loop capbank outmirror ac --corner slow_cold_high_supply,fast_hot_low_supply,slow_hot,slow_fast_passives,fast_slow_passives -j 2 --out build/crossings`.
signoff sim exited with status 1, so a run failed or a row listed below was missed at a crossing that the run named.

## Misses and failures

- row q_centre_0707_200k, missed on the schematic: 0.751336 (at least 0.6716, at most 0.7423) at fast_hot_low_supply; 5 values from 0.70654 to 0.75134, 1 outside (the row binds only at tt; a crossing prints it for information)
- row q_centre_1_200k, missed on the schematic: 1.06952 (at least 0.95, at most 1.05) at fast_hot_low_supply; 5 values from 0.99599 to 1.0695, 2 outside (the row binds only at tt; a crossing prints it for information)
- row q_centre_3_200k, missed on the schematic: 3.35435 (at least 2.85, at most 3.15) at fast_hot_low_supply; 5 values from 2.8851 to 3.3544, 2 outside (the row binds only at tt; a crossing prints it for information)

## Rows over the crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-pass f0 at every Q code, extracted core | at least 70, at most 140 | 80.451 | kHz | slow_hot | 80.451 | 113.56 | met on the schematic |
| Band-pass Q at the Q = 0.707 code, within 20%, extracted core | at least 0.5656, at most 0.8484 | 0.72406 |  | fast_hot_low_supply | 0.69691 | 0.72406 | met on the schematic |
| Band-pass Q at the Q = 1 code, within 20%, extracted core | at least 0.8, at most 1.2 | 1.022 |  | fast_hot_low_supply | 0.9809 | 1.022 | met on the schematic |
| Band-pass Q at the Q = 3 code, within 20%, extracted core | at least 2.4, at most 3.6 | 3.125 |  | fast_hot_low_supply | 2.8976 | 3.125 | met on the schematic |
| Stretch: f0 moves less than 3% across the Q codes | at most 3 | 0.47248 | % | fast_slow_passives | 0.14372 | 0.47248 | met on the schematic (stretch) |
| MO-CCCA K against n IB/2IA at the Q = 0.707 code, incremental at i_x = -200 nA | at least -8, at most 8 | 2.672 | % | fast_slow_passives | -0.58079 | 2.672 | met on the schematic |
| MO-CCCA K against n IB/2IA at the Q = 1 code | at least -8, at most 8 | 3.7208 | % | fast_slow_passives | -0.15338 | 3.7208 | met on the schematic |
| MO-CCCA K against n IB/2IA at the Q = 3 code | at least -8, at most 8 | 3.7097 | % | fast_slow_passives | -0.2263 | 3.7097 | met on the schematic |
| MO-CCCA core headroom: how far its supply can fall below the corner's before K at -200 nA moves 1 %, least over the Q codes | at least 50 | 933.75 | mV | slow_cold_high_supply | 933.75 | 1035.5 | met on the schematic |
| Gm2/Gm1, the Q budget's ratio term | at least 0.96, at most 1.04 | 1.0349 |  | fast_hot_low_supply | 0.96538 | 1.0349 | met on the schematic |
| Front mirror incremental gain between 8 and 12 uA against 1/50 | at least -2, at most 2 | -0.097375 | % | slow_cold_high_supply | -0.097375 | 0.0345 | met on the schematic |
| Level shifter rising delay | at most 200 | 5.378 | ns | slow_hot | 2.965 | 5.378 | met on the schematic |
| Level shifter output while VDDA ramps with VDDD absent | at most 0.3 | 0.002073 | V | slow_fast_passives | 0.0013329 | 0.002073 | met on the schematic |
| OTA1 transconductance | at least 3.9, at most 5 | 4.0373 | uS | slow_hot | 4.0373 | 4.8456 | met on the schematic (stretch) |
| OTA2 transconductance | at least 3.9, at most 5 | 4.0975 | uS | slow_hot | 4.0975 | 4.6778 | met on the schematic (stretch) |
| OTA1 output to N2, lag at 100 kHz | at most 60 | 20.764 | mrad | slow_hot | 17.472 | 20.764 | met on the schematic (stretch) |
| OTA2 output to N1, lag at 100 kHz | at most 60 | 23.461 | mrad | slow_hot | 20.399 | 23.461 | met on the schematic (stretch) |
| C2 at the 100 kHz code from an admittance run | at least 9, at most 11.5 | 9.113 | pF | slow_fast_passives | 9.113 | 11.091 | met on the schematic (stretch) |
| VCM within 5 mV of final after EN rises, with the capacitor bank at its 50 kHz code and the node-1 trim at its Q = 0.707 code held in reset on it | at most 6 | 3.7774 | us | fast_slow_passives | 1.4528 | 3.7774 | met on the schematic |
| VCM step when the integrator reset opens at the 50 kHz code, where only the MIM, the wire and the gates stay on VCM | at most 3 | 1.924 | mV | fast_slow_passives | 0.997 | 1.924 | met on the schematic |
| VBNC within 2 mV of final after EN rises | at most 7 | 4.9874 | us | fast_slow_passives | 1.6529 | 4.9874 | met on the schematic |
| VBP within 2 mV of final after EN rises | at most 7 | 3.9574 | us | fast_slow_passives | 1.8204 | 3.9574 | met on the schematic |
| VBPC within 2 mV of final after EN rises | at most 7 | 4.7074 | us | fast_slow_passives | 4.0764 | 4.7074 | met on the schematic |
| Low-pass output mirror ratio at 0.3 uA | at least 9.9, at most 10.1 | 9.9951 |  | fast_hot_low_supply | 9.9951 | 9.9958 | met on the schematic (stretch) |
| VCM buffer loop: overshoot on a 0.3 uA load step, at the 50 kHz code in reset and at the 200 kHz and 50 kHz codes out of reset | at most 5 | 0.668 | mV | slow_fast_passives | 0.017 | 0.668 | met on the schematic |
| Damping loop with its trim, phase against K Gm1 at 50 kHz, every Q code | at least -35, at most 35 | 3.781 | mrad | fast_hot_low_supply | -2.0121 | 3.781 | met on the schematic |
| Damping loop with its trim, phase against K Gm1 at 100 kHz, every Q code | at least -35, at most 35 | 7.6051 | mrad | fast_hot_low_supply | -4.1593 | 7.6051 | met on the schematic |
| Damping loop with its trim, phase against K Gm1 at 200 kHz, every Q code | at least -35, at most 35 | 15.595 | mrad | fast_hot_low_supply | -9.3361 | 15.595 | met on the schematic |
| Damping loop with its trim, magnitude against K Gm1 at 50 kHz, every Q code | at least -3, at most 3 | -0.1501 | % | slow_hot | -0.1501 | -0.0898 | met on the schematic |
| Damping loop with its trim, magnitude against K Gm1 at 100 kHz, every Q code | at least -3, at most 3 | -0.59671 | % | slow_hot | -0.59671 | -0.36368 | met on the schematic |
| Damping loop with its trim, magnitude against K Gm1 at 200 kHz, every Q code | at least -3, at most 3 | -2.3735 | % | slow_hot | -2.3735 | -1.5036 | met on the schematic |
| Damping loop alone (core output held at VCM, OTA1 driven), largest gain over its DC value up to 3 MHz, every Q code | at most 1 | 0.20357 | dB | fast_slow_passives | 0.059321 | 0.20357 | met on the schematic |
| Band-pass f0 on the 50 kHz code, every Q code, 0.7 to 1.4 of nominal | at least 35, at most 70 | 40.492 | kHz | slow_hot | 40.492 | 57.41 | met on the schematic |
| Band-pass f0 on the 200 kHz code, every Q code, 0.7 to 1.4 of nominal | at least 140, at most 280 | 158.58 | kHz | slow_hot | 158.58 | 224.08 | met on the schematic |
| Band-pass Q on the 50 kHz code, Q = 0.707 code, within 20% | at least 0.5656, at most 0.8484 | 0.69433 |  | slow_cold_high_supply | 0.69433 | 0.71376 | met on the schematic |
| Band-pass Q on the 50 kHz code, Q = 1 code, within 20% | at least 0.8, at most 1.2 | 0.9776 |  | slow_cold_high_supply | 0.9776 | 1.005 | met on the schematic |
| Band-pass Q on the 50 kHz code, Q = 3 code, within 20% | at least 2.4, at most 3.6 | 2.9129 |  | slow_cold_high_supply | 2.9129 | 3.0254 | met on the schematic |
| Band-pass Q on the 200 kHz code, Q = 0.707 code, within 20% | at least 0.5656, at most 0.8484 | 0.75134 |  | fast_hot_low_supply | 0.70654 | 0.75134 | met on the schematic |
| Band-pass Q on the 200 kHz code, Q = 1 code, within 20% | at least 0.8, at most 1.2 | 1.0695 |  | fast_hot_low_supply | 0.99599 | 1.0695 | met on the schematic |
| Band-pass Q on the 200 kHz code, Q = 3 code, within 20% | at least 2.4, at most 3.6 | 3.3544 |  | fast_hot_low_supply | 2.8851 | 3.3544 | met on the schematic |
| Band-pass over the ideal biquad of its own measured f0 and Q, above 2 f0, largest excess, every code | at most 2 | -0.0036431 | dB | slow_cold_high_supply | -0.41346 | -0.0036431 | met on the schematic |
| f0 spread across the Q codes on the 50 kHz code | at most 3 | 0.61144 | % | fast_hot_low_supply | 0.40295 | 0.61144 | met on the schematic (stretch) |
| f0 spread across the Q codes on the 200 kHz code | at most 3 | 0.72441 | % | slow_fast_passives | 0.027905 | 0.72441 | met on the schematic (stretch) |
| Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 0.707 code | at least 0.6716, at most 0.7423 | 0.69433 |  | slow_cold_high_supply | 0.69433 | 0.71376 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 1 code | at least 0.95, at most 1.05 | 0.9776 |  | slow_cold_high_supply | 0.9776 | 1.005 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 3 code | at least 2.85, at most 3.15 | 2.9129 |  | slow_cold_high_supply | 2.9129 | 3.0254 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 0.707 code | at least 0.6716, at most 0.7423 | 0.72406 |  | fast_hot_low_supply | 0.69691 | 0.72406 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 1 code | at least 0.95, at most 1.05 | 1.022 |  | fast_hot_low_supply | 0.9809 | 1.022 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 3 code | at least 2.85, at most 3.15 | 3.125 |  | fast_hot_low_supply | 2.8976 | 3.125 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 0.707 code | at least 0.6716, at most 0.7423 | 0.75134 |  | fast_hot_low_supply | 0.70654 | 0.75134 | missed on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 1 code | at least 0.95, at most 1.05 | 1.0695 |  | fast_hot_low_supply | 0.99599 | 1.0695 | missed on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 3 code | at least 2.85, at most 3.15 | 3.3544 |  | fast_hot_low_supply | 2.8851 | 3.3544 | missed on the schematic |
| VCM buffer loop: overshoot past the settled level as a share of the step, 0.3 uA load steps at the 50 kHz code in reset and at the 200 kHz and 50 kHz codes out of reset | at most 20 | 14.144 | % | slow_fast_passives | 0.2797 | 14.144 | met on the schematic |

## Row figures at each crossing

| Row | Unit | slow_cold_high_supply | fast_hot_low_supply | slow_hot | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|---|
| bp_f0 | kHz | 94.22, 94.38, 94.48 | 101.8, 102, 102.2 | 80.45, 80.6, 80.62 | 113.4, 113.5, 113.6 | 84.65, 84.89, 85.05 |
| bp_q_0707 |  | 0.6969 | 0.7241 | 0.7034 | 0.7168 | 0.7046 |
| bp_q_1 |  | 0.9809 | 1.022 | 0.9896 | 1.016 | 0.9883 |
| bp_q_3 |  | 2.898 | 3.125 | 2.948 | 3.086 | 2.942 |
| f0_across_q | % | 0.2737 | 0.4102 | 0.2094 | 0.1437 | 0.4725 |
| k_err_0707 | % | 0.1239 | 1.911 | 1.919 | -0.5808 | 2.672 |
| k_err_1 | % | 0.7315 | 2.784 | 2.746 | -0.1534 | 3.721 |
| k_err_3 | % | 0.6864 | 2.724 | 2.685 | -0.2263 | 3.71 |
| ia_margin | mV | 938.5, 933.7, 957.7 | 957.8, 953, 980.6 | 965.3, 971, 1036 | 940.2, 939, 980.4 | 956.3, 951.1, 978.6 |
| gm_ratio |  | 0.9654 | 1.035 | 1.015 | 0.9763 | 1.026 |
| front_gain | % | -0.09738 | 0.0345 | -0.05 | -0.09738 | 0.03438 |
| ls_delay | ns | 4.925 | 3.657 | 5.378 | 4.757 | 2.965 |
| ls_powerup | V | 0.002058 | 0.001348 | 0.001794 | 0.002073 | 0.001333 |
| gm1 | uS | 4.846 | 4.182 | 4.037 | 4.78 | 4.236 |
| gm2 | uS | 4.678 | 4.328 | 4.097 | 4.666 | 4.348 |
| lag_ota1_n2 | mrad | 17.47 | 20.08 | 20.76 | 17.54 | 20 |
| lag_ota2_n1 | mrad | 20.4 | 23.38 | 23.46 | 20.41 | 23.37 |
| c2_100k | pF | 11.09 | 9.116 | 11.09 | 9.113 | 11.09 |
| vcm_settle | us | 2.757 | 1.453 | 1.676 | 1.61 | 3.777 |
| vcm_reset_step | mV | 1.333 | 1.335 | 0.997 | 1.148 | 1.924 |
| vbnc_settle | us | 4.667 | 4.638 | 1.653 | 2.075 | 4.987 |
| vbp_settle | us | 3.647 | 3.608 | 1.82 | 2.165 | 3.957 |
| vbpc_settle | us | 4.307 | 4.518 | 4.456 | 4.076 | 4.707 |
| lp_mirror_ratio |  | 9.996 | 9.995 | 9.995 | 9.996 | 9.995 |
| vcm_loop | mV | 0.017 | 0.081 | 0.28 | 0.668 | 0.063 |
| loop_phase | mrad | -1.247, -0.891, 2.052 | 0.9096, 0.902, 3.781 | -2.012, -1.783, 1.9 | -0.9111, -0.4613, 2.729 | 0.5033, 0.3982, 3.02 |
| loop_phase_100k | mrad | -2.618, -1.754, 4.203 | 1.688, 1.826, 7.605 | -4.159, -3.521, 3.914 | -1.942, -0.8987, 5.551 | 0.8736, 0.8169, 6.082 |
| loop_phase_200k | mrad | -6.027, -3.396, 8.696 | 2.456, 3.892, 15.59 | -9.336, -6.793, 8.351 | -4.647, -1.686, 11.37 | 0.8056, 1.854, 12.53 |
| loop_mag | % | -0.0898, -0.1043, -0.1088 | -0.1196, -0.1358, -0.1395 | -0.1267, -0.1444, -0.1501 | -0.09086, -0.1048, -0.1089 | -0.1187, -0.135, -0.1389 |
| loop_mag_100k | % | -0.3637, -0.4164, -0.4291 | -0.4827, -0.5454, -0.5599 | -0.5105, -0.5772, -0.5967 | -0.3679, -0.4189, -0.4299 | -0.4789, -0.5421, -0.5577 |
| loop_mag_200k | % | -1.504, -1.671, -1.693 | -1.996, -2.209, -2.265 | -2.102, -2.32, -2.373 | -1.52, -1.685, -1.702 | -1.979, -2.194, -2.254 |
| loop_peaking | dB | 0.1938, 0.062, 0.1294 | 0.2022, 0.06775, 0.1157 | 0.1912, 0.05932, 0.1192 | 0.1913, 0.05987, 0.1261 | 0.2036, 0.0686, 0.1167 |
| bp_f0_50k | kHz | 47.42, 47.56, 47.65 | 51.36, 51.54, 51.68 | 40.49, 40.61, 40.67 | 57.18, 57.33, 57.41 | 42.65, 42.79, 42.89 |
| bp_f0_200k | kHz | 186.7, 186.2, 185.9 | 200.7, 200.3, 200.2 | 159.4, 159, 158.6 | 224.1, 223.1, 222.5 | 167.4, 167.4, 167.4 |
| bp_q_0707_50k |  | 0.6943 | 0.7138 | 0.6999 | 0.7085 | 0.7001 |
| bp_q_1_50k |  | 0.9776 | 1.005 | 0.9841 | 1.002 | 0.982 |
| bp_q_3_50k |  | 2.913 | 3.025 | 2.929 | 3.011 | 2.924 |
| bp_q_0707_200k |  | 0.7065 | 0.7513 | 0.7149 | 0.7407 | 0.7174 |
| bp_q_1_200k |  | 0.996 | 1.07 | 1.01 | 1.057 | 1.009 |
| bp_q_3_200k |  | 2.885 | 3.354 | 3.009 | 3.261 | 2.985 |
| stopband | dB | -0.003643, -0.01265, -0.01913, -0.01308, -0.03444, -0.06708, -0.05319, -0.1368, -0.2684 | -0.006138, -0.015, -0.08292, -0.02346, -0.05776, -0.1191, -0.117, -0.2594, -0.4135 | -0.004128, -0.01047, -0.05567, -0.01563, -0.03847, -0.07939, -0.0662, -0.158, -0.2123 | -0.006731, -0.01625, -0.06094, -0.02632, -0.06198, -0.1116, -0.08984, -0.2159, -0.3669 | -0.004599, -0.01162, -0.04594, -0.01699, -0.04155, -0.07139, -0.05031, -0.132, -0.2327 |
| f0_across_q_50k | % | 0.4678 | 0.6114 | 0.4483 | 0.403 | 0.5771 |
| f0_across_q_200k | % | 0.4133 | 0.2838 | 0.5134 | 0.7244 | 0.02791 |
| q_centre_0707_50k |  | 0.6943 | 0.7138 | 0.6999 | 0.7085 | 0.7001 |
| q_centre_1_50k |  | 0.9776 | 1.005 | 0.9841 | 1.002 | 0.982 |
| q_centre_3_50k |  | 2.913 | 3.025 | 2.929 | 3.011 | 2.924 |
| q_centre_0707_100k |  | 0.6969 | 0.7241 | 0.7034 | 0.7168 | 0.7046 |
| q_centre_1_100k |  | 0.9809 | 1.022 | 0.9896 | 1.016 | 0.9883 |
| q_centre_3_100k |  | 2.898 | 3.125 | 2.948 | 3.086 | 2.942 |
| q_centre_0707_200k |  | 0.7065 | 0.7513 | 0.7149 | 0.7407 | 0.7174 |
| q_centre_1_200k |  | 0.996 | 1.07 | 1.01 | 1.057 | 1.009 |
| q_centre_3_200k |  | 2.885 | 3.354 | 3.009 | 3.261 | 2.985 |
| vcm_loop_share | % | 0.2797 | 1.174 | 4.688 | 14.14 | 0.8006 |

## Bench output

Each bench's first 30 figures at each crossing, as signoff sim printed them.

```text
ac slow_cold_high_supply: f0_50_khz=47.425..47.647, q_50_0707=0.69433, stopband_excess_db=-0.26837..-0.0036431, q_50_1=0.9776, q_50_3=2.9129, f0_spread_50_pct=0.46784, f0_khz=94.223..94.481, q_0707=0.69691, q_1=0.9809, q_3=2.8976, f0_spread_pct=0.27374, f0_200_khz=185.88..186.65, q_200_0707=0.70654, q_200_1=0.99599, q_200_3=2.8851, f0_spread_200_pct=0.41329
ac fast_hot_low_supply: f0_50_khz=51.364..51.679, q_50_0707=0.71376, stopband_excess_db=-0.41346..-0.0061379, q_50_1=1.005, q_50_3=3.0254, f0_spread_50_pct=0.61144, f0_khz=101.76..102.17, q_0707=0.72406, q_1=1.022, q_3=3.125, f0_spread_pct=0.41022, f0_200_khz=200.16..200.72, q_200_0707=0.75134, q_200_1=1.0695, q_200_3=3.3544, f0_spread_200_pct=0.28375
ac slow_hot: f0_50_khz=40.492..40.674, q_50_0707=0.69986, stopband_excess_db=-0.21226..-0.0041279, q_50_1=0.98415, q_50_3=2.9287, f0_spread_50_pct=0.44826, f0_khz=80.451..80.62, q_0707=0.7034, q_1=0.98963, q_3=2.948, f0_spread_pct=0.20937, f0_200_khz=158.58..159.4, q_200_0707=0.71491, q_200_1=1.0095, q_200_3=3.0086, f0_spread_200_pct=0.51343
ac slow_fast_passives: f0_50_khz=57.179..57.41, q_50_0707=0.70848, stopband_excess_db=-0.36688..-0.0067307, q_50_1=1.0015, q_50_3=3.0112, f0_spread_50_pct=0.40295, f0_khz=113.39..113.56, q_0707=0.71682, q_1=1.0155, q_3=3.0859, f0_spread_pct=0.14372, f0_200_khz=222.47..224.08, q_200_0707=0.74075, q_200_1=1.0568, q_200_3=3.2612, f0_spread_200_pct=0.72441
ac fast_slow_passives: f0_50_khz=42.647..42.894, q_50_0707=0.70012, stopband_excess_db=-0.23274..-0.0045994, q_50_1=0.98204, q_50_3=2.9243, f0_spread_50_pct=0.5771, f0_khz=84.653..85.053, q_0707=0.70456, q_1=0.98828, q_3=2.9424, f0_spread_pct=0.47248, f0_200_khz=167.37..167.41, q_200_0707=0.7174, q_200_1=1.0091, q_200_3=2.9846, f0_spread_200_pct=0.027905
mocca_k slow_cold_high_supply: k=0.23762..1.0012, k_err_0707_pct=0.12387, k480=0.23638..0.96361, kp100=0.23828..1.007, ioff_na=1.5051..2.8446, ia_margin_mv=933.75..957.68, k_err_1_pct=0.73152, k_err_3_pct=0.68644
mocca_k fast_hot_low_supply: k=0.24243..1.0191, k_err_0707_pct=1.9112, k480=0.23994..0.96973, kp100=0.24245..1.0236, ioff_na=1.1922..2.6674, ia_margin_mv=953..980.61, k_err_1_pct=2.7838, k_err_3_pct=2.7243
mocca_k slow_hot: k=0.24234..1.0192, k_err_0707_pct=1.9193, k480=0.23997..0.96961, kp100=0.24271..1.0253, ioff_na=0.84521..1.9202, ia_margin_mv=965.35..1035.5, k_err_1_pct=2.746, k_err_3_pct=2.6852
mocca_k slow_fast_passives: k=0.23547..0.99419, k_err_0707_pct=-0.58079, k480=0.23426..0.95605, kp100=0.23587..0.99934, ioff_na=0.67409..1.6838, ia_margin_mv=939..980.38, k_err_1_pct=-0.15338, k_err_3_pct=-0.2263
mocca_k fast_slow_passives: k=0.24476..1.0267, k_err_0707_pct=2.672, k480=0.24217..0.97785, kp100=0.24513..1.032, ioff_na=2.3135..4.3598, ia_margin_mv=951.1..978.63, k_err_1_pct=3.7208, k_err_3_pct=3.7097
ota slow_cold_high_supply: vcm_v=1.7686, gm1_us=4.8456, gm1x_us=4.8401, gm1b_us=4.8401, gm2_us=4.6778, gm2l_us=4.6759, gm_ratio=0.96538, lag1_n2_mrad=17.472, lag1_x_mrad=17.81, lag1_bpo_mrad=17.81, lag2_n1_mrad=20.399, lag2_lpo_mrad=20.416, rout1_n2_mohm=3327, rout2_n1_mohm=3225.2, vneg=-0.10548, vpos=0.1053, g0=4.6779e-06, gneg=4.3048e-06, gpos=4.31e-06, gm2_480_ratio=0.92024, g10=4.8457e-06, g118=4.6888e-06, g1m18=4.6854e-06, gm1_18mv_ratio=0.96691, ota1_hd3_9mv_pct=0.068932, i1=-1.4098e-06, i2=-3.0207e-06, i3=-3.9317e-14, i4=-3.1196e-14, idd1_ua=1.4098 and 3 more
ota fast_hot_low_supply: vcm_v=1.4477, gm1_us=4.1818, gm1x_us=4.177, gm1b_us=4.177, gm2_us=4.3277, gm2l_us=4.3259, gm_ratio=1.0349, lag1_n2_mrad=20.077, lag1_x_mrad=20.488, lag1_bpo_mrad=20.488, lag2_n1_mrad=23.385, lag2_lpo_mrad=23.399, rout1_n2_mohm=3834.9, rout2_n1_mohm=3709.1, vneg=-0.11409, vpos=0.11375, g0=4.3278e-06, gneg=3.9776e-06, gpos=3.9912e-06, gm2_480_ratio=0.9191, g10=4.1818e-06, g118=4.0739e-06, g1m18=4.0727e-06, gm1_18mv_ratio=0.97391, ota1_hd3_9mv_pct=0.05436, i1=-1.42e-06, i2=-3.042e-06, i3=-2.4772e-10, i4=-2.0459e-10, idd1_ua=1.42 and 3 more
ota slow_hot: vcm_v=1.4714, gm1_us=4.0373, gm1x_us=4.0329, gm1b_us=4.0329, gm2_us=4.0975, gm2l_us=4.0958, gm_ratio=1.0149, lag1_n2_mrad=20.764, lag1_x_mrad=21.173, lag1_bpo_mrad=21.173, lag2_n1_mrad=23.461, lag2_lpo_mrad=23.475, rout1_n2_mohm=3980.1, rout2_n1_mohm=3874.1, vneg=-0.12046, vpos=0.12017, g0=4.0975e-06, gneg=3.7683e-06, gpos=3.7789e-06, gm2_480_ratio=0.91967, g10=4.0374e-06, g118=3.9413e-06, g1m18=3.9395e-06, gm1_18mv_ratio=0.97577, ota1_hd3_9mv_pct=0.050484, i1=-1.4166e-06, i2=-3.0352e-06, i3=-7.0202e-13, i4=-1.2552e-12, idd1_ua=1.4166 and 3 more
ota slow_fast_passives: vcm_v=1.4851, gm1_us=4.7795, gm1x_us=4.774, gm1b_us=4.774, gm2_us=4.666, gm2l_us=4.664, gm_ratio=0.97626, lag1_n2_mrad=17.537, lag1_x_mrad=17.874, lag1_bpo_mrad=17.874, lag2_n1_mrad=20.413, lag2_lpo_mrad=20.429, rout1_n2_mohm=3298.5, rout2_n1_mohm=3201.2, vneg=-0.10578, vpos=0.10559, g0=4.666e-06, gneg=4.2908e-06, gpos=4.2969e-06, gm2_480_ratio=0.91959, g10=4.7796e-06, g118=4.6289e-06, g1m18=4.625e-06, gm1_18mv_ratio=0.96766, ota1_hd3_9mv_pct=0.067372, i1=-1.4095e-06, i2=-3.02e-06, i3=-1.9492e-14, i4=-1.2875e-14, idd1_ua=1.4095 and 3 more
ota fast_slow_passives: vcm_v=1.7149, gm1_us=4.2361, gm1x_us=4.2313, gm1b_us=4.2313, gm2_us=4.3477, gm2l_us=4.3459, gm_ratio=1.0263, lag1_n2_mrad=20.005, lag1_x_mrad=20.417, lag1_bpo_mrad=20.417, lag2_n1_mrad=23.369, lag2_lpo_mrad=23.384, rout1_n2_mohm=3881.3, rout2_n1_mohm=3745.2, vneg=-0.11353, vpos=0.11322, g0=4.3477e-06, gneg=3.9996e-06, gpos=4.0106e-06, gm2_480_ratio=0.91993, g10=4.2362e-06, g118=4.1239e-06, g1m18=4.1233e-06, gm1_18mv_ratio=0.97335, ota1_hd3_9mv_pct=0.055526, i1=-1.42e-06, i2=-3.0425e-06, i3=-2.4602e-11, i4=-6.9542e-11, idd1_ua=1.42 and 3 more
front slow_cold_high_supply: i1=2.0622e-08, i8=1.6058e-07, i10=2.0055e-07, i12=2.405e-07, i20=4.0028e-07, ratio_1=1.0311, ratio_10=1.0027, ratio_20=1.0007, gain_inc=0.99903, gain_inc_err_pct=-0.097375, idd10=0, idd_na=0, ix05=3.9924e-07, ix10=4.0112e-07, ratio_20_x05=0.99811, ratio_20_x10=1.0028, h1k=0.99902, h100k=0.99781, pilot_gain_rel=0.99879, f3db=2.0315e+06, ix_off=2.927e-15, vipd_off=0.8264, idd_off=0, ix_off_na=2.927e-06, ipd_off_v=0.8264, idd_off_na=0
front fast_hot_low_supply: i1=2.0563e-08, i8=1.6071e-07, i10=2.0073e-07, i12=2.4074e-07, i20=4.0071e-07, ratio_1=1.0281, ratio_10=1.0037, ratio_20=1.0018, gain_inc=1.0004, gain_inc_err_pct=0.0345, idd10=0, idd_na=0, ix05=3.9978e-07, ix10=4.0147e-07, ratio_20_x05=0.99946, ratio_20_x10=1.0037, h1k=1.0003, h100k=0.99884, pilot_gain_rel=0.9985, f3db=1.8251e+06, ix_off=4.8094e-13, vipd_off=0.67726, idd_off=0, ix_off_na=0.00048094, ipd_off_v=0.67726, idd_off_na=0
front slow_hot: i1=2.0527e-08, i8=1.6056e-07, i10=2.0054e-07, i12=2.4052e-07, i20=4.0036e-07, ratio_1=1.0263, ratio_10=1.0027, ratio_20=1.0009, gain_inc=0.9995, gain_inc_err_pct=-0.05, idd10=0, idd_na=0, ix05=3.9945e-07, ix10=4.011e-07, ratio_20_x05=0.99862, ratio_20_x10=1.0028, h1k=0.9995, h100k=0.99793, pilot_gain_rel=0.99843, f3db=1.7843e+06, ix_off=8.2663e-14, vipd_off=0.77657, idd_off=0, ix_off_na=8.2663e-05, ipd_off_v=0.77657, idd_off_na=0
front slow_fast_passives: i1=2.0502e-08, i8=1.6046e-07, i10=2.0043e-07, i12=2.4038e-07, i20=4.0016e-07, ratio_1=1.0251, ratio_10=1.0021, ratio_20=1.0004, gain_inc=0.99903, gain_inc_err_pct=-0.097375, idd10=0, idd_na=0, ix05=3.9912e-07, ix10=4.01e-07, ratio_20_x05=0.99781, ratio_20_x10=1.0025, h1k=0.99902, h100k=0.99781, pilot_gain_rel=0.99879, f3db=2.0306e+06, ix_off=2.927e-15, vipd_off=0.82637, idd_off=0, ix_off_na=2.927e-06, ipd_off_v=0.82637, idd_off_na=0
front fast_slow_passives: i1=2.0683e-08, i8=1.6084e-07, i10=2.0085e-07, i12=2.4086e-07, i20=4.0083e-07, ratio_1=1.0341, ratio_10=1.0043, ratio_20=1.0021, gain_inc=1.0003, gain_inc_err_pct=0.034375, idd10=0, idd_na=0, ix05=3.999e-07, ix10=4.0159e-07, ratio_20_x05=0.99975, ratio_20_x10=1.004, h1k=1.0003, h100k=0.99884, pilot_gain_rel=0.9985, f3db=1.8259e+06, ix_off=4.8094e-13, vipd_off=0.67729, idd_off=0, ix_off_na=0.00048094, ipd_off_v=0.67729, idd_off_na=0
ls slow_cold_high_supply: tin_r=2.001e-06, tout_r=2.0059e-06, tin_f=5.003e-06, tout_f=5.0086e-06, toutb_f=2.0078e-06, toutb_r=5.0074e-06, ihi=-6.5753e-14, ilo=-4.1133e-14, pout_max=0.0020579, poutb_end=3.6, fout_max=0.0023152, foutb_end=3.6, delay_up_ns=4.925, delay_down_ns=5.592, delay_outb_up_ns=6.796, delay_outb_down_ns=4.414, idd_high_na=6.5753e-05, idd_low_na=4.1133e-05, powerup_out_max_v=0.0020578, powerup_outb_v=3.6, powerup_fast_out_max_v=0.0023152, powerup_fast_outb_v=3.6
ls fast_hot_low_supply: tin_r=2.001e-06, tout_r=2.0047e-06, tin_f=5.003e-06, tout_f=5.0077e-06, toutb_f=2.0068e-06, toutb_r=5.0063e-06, ihi=-5.388e-11, ilo=-5.2929e-11, pout_max=0.0013483, poutb_end=3, fout_max=0.0016167, foutb_end=3, delay_up_ns=3.657, delay_down_ns=4.662, delay_outb_up_ns=5.831, delay_outb_down_ns=3.252, idd_high_na=0.05388, idd_low_na=0.052929, powerup_out_max_v=0.0013483, powerup_outb_v=3, powerup_fast_out_max_v=0.0016167, powerup_fast_outb_v=3
ls slow_hot: tin_r=2.001e-06, tout_r=2.0064e-06, tin_f=5.003e-06, tout_f=5.0098e-06, toutb_f=2.0093e-06, toutb_r=5.008e-06, ihi=-2.526e-12, ilo=-2.4231e-12, pout_max=0.0017941, poutb_end=3, fout_max=0.0021213, foutb_end=3, delay_up_ns=5.378, delay_down_ns=6.833, delay_outb_up_ns=8.278, delay_outb_down_ns=5.005, idd_high_na=0.002526, idd_low_na=0.0024231, powerup_out_max_v=0.0017941, powerup_outb_v=3, powerup_fast_out_max_v=0.0021213, powerup_fast_outb_v=3
ls slow_fast_passives: tin_r=2.001e-06, tout_r=2.0058e-06, tin_f=5.003e-06, tout_f=5.0086e-06, toutb_f=2.0077e-06, toutb_r=5.0074e-06, ihi=-3.6022e-14, ilo=-7.9544e-15, pout_max=0.002073, poutb_end=3, fout_max=0.0023337, foutb_end=3, delay_up_ns=4.757, delay_down_ns=5.61, delay_outb_up_ns=6.653, delay_outb_down_ns=4.444, idd_high_na=3.6022e-05, idd_low_na=7.9544e-06, powerup_out_max_v=0.002073, powerup_outb_v=3, powerup_fast_out_max_v=0.0023337, powerup_fast_outb_v=3
ls fast_slow_passives: tin_r=2.001e-06, tout_r=2.004e-06, tin_f=5.003e-06, tout_f=5.007e-06, toutb_f=2.0061e-06, toutb_r=5.0056e-06, ihi=-8.098e-11, ilo=-7.8896e-11, pout_max=0.0013329, poutb_end=3.6, fout_max=0.0016151, foutb_end=3.6, delay_up_ns=2.965, delay_down_ns=3.987, delay_outb_up_ns=5.069, delay_outb_down_ns=2.576, idd_high_na=0.08098, idd_low_na=0.078896, powerup_out_max_v=0.0013329, powerup_outb_v=3.6, powerup_fast_out_max_v=0.0016151, powerup_fast_outb_v=3.6
capbank slow_cold_high_supply: c1_100k_pf=5.6377, c2_100k_pf=11.087, rc2_100k_ns=74.235, c1_50k_pf=11.237, c2_50k_pf=22.135, rc2_50k_ns=74.699, c1_200k_pf=2.8383, c2_200k_pf=5.5632, rc2_200k_ns=73.31, rst_ron_ohm=240, l1=-1.9598e-14, l2=-2.0682e-14, leak_n1_pa=0.019598, leak_n2_pa=0.020682
capbank fast_hot_low_supply: c1_100k_pf=4.6425, c2_100k_pf=9.1164, rc2_100k_ns=50.678, c1_50k_pf=9.2501, c2_50k_pf=18.198, rc2_50k_ns=51.223, c1_200k_pf=2.3387, c2_200k_pf=4.5758, rc2_200k_ns=49.594, rst_ron_ohm=395.86, l1=2.0114e-12, l2=2.0034e-12, leak_n1_pa=2.0114, leak_n2_pa=2.0034
capbank slow_hot: c1_100k_pf=5.6401, c2_100k_pf=11.09, rc2_100k_ns=76.093, c1_50k_pf=11.24, c2_50k_pf=22.139, rc2_50k_ns=77.047, c1_200k_pf=2.84, c2_200k_pf=5.5653, rc2_200k_ns=74.196, rst_ron_ohm=591.49, l1=1.4832e-12, l2=1.4612e-12, leak_n1_pa=1.4832, leak_n2_pa=1.4612
capbank slow_fast_passives: c1_100k_pf=4.6401, c2_100k_pf=9.113, rc2_100k_ns=50.291, c1_50k_pf=9.2411, c2_50k_pf=18.187, rc2_50k_ns=50.951, c1_200k_pf=2.3396, c2_200k_pf=4.5763, rc2_200k_ns=48.979, rst_ron_ohm=487.6, l1=-9.6824e-15, l2=-6.7247e-15, leak_n1_pa=0.0096824, leak_n2_pa=0.0067247
capbank fast_slow_passives: c1_100k_pf=5.6407, c2_100k_pf=11.091, rc2_100k_ns=75.142, c1_50k_pf=11.247, c2_50k_pf=22.147, rc2_50k_ns=75.593, c1_200k_pf=2.8375, c2_200k_pf=5.5628, rc2_200k_ns=74.244, rst_ron_ohm=243.96, l1=8.2292e-12, l2=8.216e-12, leak_n1_pa=8.2292, leak_n2_pa=8.216
bias slow_cold_high_supply: idd_off=-1.6059e-13, idd_on=-2.6029e-06, iref_off_v=0.78498..0.78498, inout=-5.8466e-06, ipout=4.0382e-06, vbn_v=0.78498..0.78498, vbnc_v=1.0047..1.0047, vbp_v=2.6158, vbpc_v=2.3714, vcm_v=1.7687..1.7687, vref_v=1.7671, vbnc_off=7.9531e-11, vbp_off=3.6, vcm_off_v=1.1709e-10..1.1709e-10, ndrain=0.25677, pdrain=3.3166, idd_on_ua=2.6029, idd_off_na=0.00016059, iunit_n_ua=-0.097444, iunit_p_ua=-0.10096, vbp_drop_v=0.98418, vbpc_drop_v=1.2286, n_unit_vds_v=0.25677, p_unit_vsd_v=0.28335, vcm_rst_lo=1.7673, vcm_rst_hi=1.7687, s2a=1.7625, s2b=1.7686, m2a=1.7625, m2b=1.7686 and 26 more
bias fast_hot_low_supply: idd_off=-1.1409e-10, idd_on=-2.6014e-06, iref_off_v=0.63166..0.63166, inout=-5.8888e-06, ipout=4.0348e-06, vbn_v=0.63166..0.63166, vbnc_v=0.86569..0.86569, vbp_v=2.1729, vbpc_v=1.8999, vcm_v=1.4478..1.4478, vref_v=1.446, vbnc_off=8.2153e-08, vbp_off=3, vcm_off_v=2.9717e-07..2.9717e-07, ndrain=0.26922, pdrain=2.6798, idd_on_ua=2.6014, idd_off_na=0.11409, iunit_n_ua=-0.098147, iunit_p_ua=-0.10087, vbp_drop_v=0.82715, vbpc_drop_v=1.1001, n_unit_vds_v=0.26922, p_unit_vsd_v=0.32017, vcm_rst_lo=1.4464, vcm_rst_hi=1.4478, s2a=1.4408, s2b=1.4477, m2a=1.4408, m2b=1.4477 and 26 more
bias slow_hot: idd_off=-7.0719e-12, idd_on=-2.5581e-06, iref_off_v=0.72899..0.72899, inout=-5.8758e-06, ipout=4.0168e-06, vbn_v=0.72899..0.72899, vbnc_v=0.97318..0.97318, vbp_v=2.0634, vbpc_v=1.7785, vcm_v=1.4714..1.4714, vref_v=1.4703, vbnc_off=2.7666e-09, vbp_off=3, vcm_off_v=6.2695e-08..6.2695e-08, ndrain=0.27841, pdrain=2.6748, idd_on_ua=2.5581, idd_off_na=0.0070719, iunit_n_ua=-0.09793, iunit_p_ua=-0.10042, vbp_drop_v=0.9366, vbpc_drop_v=1.2215, n_unit_vds_v=0.27841, p_unit_vsd_v=0.3252, vcm_rst_lo=1.4704, vcm_rst_hi=1.4714, s2a=1.4655, s2b=1.4713, m2a=1.4654, m2b=1.4714 and 26 more
bias slow_fast_passives: idd_off=-9.8725e-14, idd_on=-2.5534e-06, iref_off_v=0.78498..0.78498, inout=-5.8463e-06, ipout=4.0165e-06, vbn_v=0.78498..0.78498, vbnc_v=1.0037..1.0037, vbp_v=2.0166, vbpc_v=1.773, vcm_v=1.4851..1.4851, vref_v=1.4841, vbnc_off=4.0677e-11, vbp_off=3, vcm_off_v=5.6366e-11..5.6366e-11, ndrain=0.25603, pdrain=2.7176, idd_on_ua=2.5534, idd_off_na=9.8725e-05, iunit_n_ua=-0.097439, iunit_p_ua=-0.10041, vbp_drop_v=0.98344, vbpc_drop_v=1.227, n_unit_vds_v=0.25603, p_unit_vsd_v=0.28238, vcm_rst_lo=1.484, vcm_rst_hi=1.4852, s2a=1.4804, s2b=1.4851, m2a=1.4804, m2b=1.4851 and 26 more
bias fast_slow_passives: idd_off=-2.1601e-10, idd_on=-2.6956e-06, iref_off_v=0.63166..0.63166, inout=-5.8892e-06, ipout=4.0563e-06, vbn_v=0.63166..0.63166, vbnc_v=0.86671..0.86671, vbp_v=2.772, vbpc_v=2.4983, vcm_v=1.715..1.715, vref_v=1.7125, vbnc_off=1.8685e-07, vbp_off=3.6, vcm_off_v=4.6536e-07..4.6536e-07, ndrain=0.27001, pdrain=3.2788, idd_on_ua=2.6956, idd_off_na=0.21601, iunit_n_ua=-0.098153, iunit_p_ua=-0.10141, vbp_drop_v=0.82796, vbpc_drop_v=1.1017, n_unit_vds_v=0.27001, p_unit_vsd_v=0.32117, vcm_rst_lo=1.713, vcm_rst_hi=1.715, s2a=1.7067, s2b=1.7146, m2a=1.7067, m2b=1.7146 and 26 more
outmirror slow_cold_high_supply: io1=1.0014e-06, io3=2.9987e-06, io6=5.9903e-06, vin6=0.95445, ratio_01=10.014, ratio_03=9.9958, ratio_06=9.9838, bp_ratio_03=9.956, lp_offset_out_ua=1.0074, out_off_na=1.6015e-05, on_supply=-2.0489e-07, off_supply=-7.2557e-06, idd_ua=0.20489, idd_off_ua=7.2557
outmirror fast_hot_low_supply: io1=1.0015e-06, io3=2.9985e-06, io6=5.988e-06, vin6=0.81478, ratio_01=10.015, ratio_03=9.9951, ratio_06=9.98, bp_ratio_03=9.9472, lp_offset_out_ua=1.0051, out_off_na=9.3806e-05, on_supply=-2.0455e-07, off_supply=-7.2453e-06, idd_ua=0.20455, idd_off_ua=7.2453
outmirror slow_hot: io1=1.0014e-06, io3=2.9986e-06, io6=5.9894e-06, vin6=0.92144, ratio_01=10.014, ratio_03=9.9954, ratio_06=9.9823, bp_ratio_03=9.9521, lp_offset_out_ua=1.0005, out_off_na=0.00016176, on_supply=-2.0365e-07, off_supply=-7.2303e-06, idd_ua=0.20365, idd_off_ua=7.2303
outmirror slow_fast_passives: io1=1.0014e-06, io3=2.9987e-06, io6=5.9902e-06, vin6=0.95445, ratio_01=10.014, ratio_03=9.9957, ratio_06=9.9837, bp_ratio_03=9.9558, lp_offset_out_ua=1.002, out_off_na=1.6498e-05, on_supply=-2.0379e-07, off_supply=-7.2339e-06, idd_ua=0.20379, idd_off_ua=7.2339
outmirror fast_slow_passives: io1=1.0015e-06, io3=2.9986e-06, io6=5.9881e-06, vin6=0.81478, ratio_01=10.015, ratio_03=9.9952, ratio_06=9.9802, bp_ratio_03=9.9475, lp_offset_out_ua=1.0104, out_off_na=9.3292e-05, on_supply=-2.0563e-07, off_supply=-7.266e-06, idd_ua=0.20563, idd_off_ua=7.266
loop slow_cold_high_supply: ph50=-0.0012473..0.0020517, ph100=-0.0026183..0.0042033, ph200=-0.006027..0.0086956, m50=0.99891..0.9991, m100=0.99571..0.99636, m200=0.98307..0.98496, lag100=-0.088312..-0.067832, yim1=6.5698e-07..3.8615e-06, k_gm1_us=1.1514..4.8485, delay_ns=107.96..140.55, ph_50k_mrad=-1.2473..2.0517, ph_100k_mrad=-2.6183..4.2033, ph_200k_mrad=-6.027..8.6956, mag_50k_pct=-0.10884..-0.0898, mag_100k_pct=-0.42912..-0.36368, mag_200k_pct=-1.6927..-1.5036, lmax=1.0072..1.0226, lim1=1.0034e-06..4.2863e-06, peak_db=0.061995..0.19378, core_n1_ff=55.135..67.671
loop fast_hot_low_supply: ph50=0.00090199..0.003781, ph100=0.001688..0.0076051, ph200=0.0024557..0.015595, m50=0.99861..0.9988, m100=0.9944..0.99517, m200=0.97735..0.98004, lag100=-0.10138..-0.078806, yim1=5.9506e-07..3.5648e-06, k_gm1_us=1.0139..4.2583, delay_ns=125.42..161.35, ph_50k_mrad=0.90199..3.781, ph_100k_mrad=1.688..7.6051, ph_200k_mrad=2.4556..15.595, mag_50k_pct=-0.13949..-0.11959, mag_100k_pct=-0.55989..-0.48274, mag_200k_pct=-2.2651..-1.9959, lmax=1.0078..1.0235, lim1=9.4003e-07..3.9912e-06, peak_db=0.067746..0.20216, core_n1_ff=54.904..67.925
loop slow_hot: ph50=-0.0020121..0.0018996, ph100=-0.0041593..0.0039138, ph200=-0.0093362..0.0083507, m50=0.9985..0.99873, m100=0.99403..0.99489, m200=0.97627..0.97898, lag100=-0.10336..-0.07947, yim1=5.6555e-07..3.4398e-06, k_gm1_us=0.97877..4.1127, delay_ns=126.48..164.5, ph_50k_mrad=-2.0121..1.8996, ph_100k_mrad=-4.1593..3.9137, ph_200k_mrad=-9.3361..8.3507, mag_50k_pct=-0.1501..-0.12672, mag_100k_pct=-0.59671..-0.51054, mag_200k_pct=-2.3735..-2.1018, lmax=1.0069..1.0223, lim1=9.1328e-07..3.865e-06, peak_db=0.059321..0.19115, core_n1_ff=55.344..67.704
loop slow_fast_passives: ph50=-0.00091112..0.0027294, ph100=-0.001942..0.0055509, ph200=-0.0046465..0.011368, m50=0.99891..0.99909, m100=0.9957..0.99632, m200=0.98298..0.9848, lag100=-0.088552..-0.067479, yim1=6.3514e-07..3.7802e-06, k_gm1_us=1.1256..4.7489, delay_ns=107.4..140.93, ph_50k_mrad=-0.91112..2.7294, ph_100k_mrad=-1.942..5.5509, ph_200k_mrad=-4.6465..11.368, mag_50k_pct=-0.10893..-0.09086, mag_100k_pct=-0.42985..-0.3679, mag_200k_pct=-1.702..-1.52, lmax=1.0069..1.0223, lim1=9.8252e-07..4.2051e-06, peak_db=0.059874..0.19135, core_n1_ff=55.288..67.665
loop fast_slow_passives: ph50=0.00039823..0.0030198, ph100=0.00081689..0.0060816, ph200=0.00080558..0.012525, m50=0.99861..0.99881, m100=0.99442..0.99521, m200=0.97746..0.98021, lag100=-0.10115..-0.079218, yim1=6.1646e-07..3.6436e-06, k_gm1_us=1.0367..4.3456, delay_ns=126.08..160.98, ph_50k_mrad=0.39823..3.0198, ph_100k_mrad=0.81689..6.0816, ph_200k_mrad=0.80558..12.525, mag_50k_pct=-0.13888..-0.11867, mag_100k_pct=-0.55771..-0.47894, mag_200k_pct=-2.2542..-1.9793, lmax=1.0079..1.0237, lim1=9.6055e-07..4.0697e-06, peak_db=0.068599..0.20357, core_n1_ff=54.763..67.905
row bp_f0, met on the schematic: 80.4513 kHz (at least 70, at most 140) at slow_hot; 15 values from 80.451 to 113.56
row bp_q_0707, met on the schematic: 0.724061 (at least 0.5656, at most 0.8484) at fast_hot_low_supply; 5 values from 0.69691 to 0.72406
row bp_q_1, met on the schematic: 1.02205 (at least 0.8, at most 1.2) at fast_hot_low_supply; 5 values from 0.9809 to 1.022
row bp_q_3, met on the schematic: 3.12501 (at least 2.4, at most 3.6) at fast_hot_low_supply; 5 values from 2.8976 to 3.125
row f0_across_q, met on the schematic: 0.47248 % (at most 3) at fast_slow_passives; 5 values from 0.14372 to 0.47248
row k_err_0707, met on the schematic: 2.67198 % (at least -8, at most 8) at fast_slow_passives; 5 values from -0.58079 to 2.672
row k_err_1, met on the schematic: 3.7208 % (at least -8, at most 8) at fast_slow_passives; 5 values from -0.15338 to 3.7208
row k_err_3, met on the schematic: 3.70972 % (at least -8, at most 8) at fast_slow_passives; 5 values from -0.2263 to 3.7097
row ia_margin, met on the schematic: 933.749 mV (at least 50) at slow_cold_high_supply; 15 values from 933.75 to 1035.5
row gm_ratio, met on the schematic: 1.034896 (at least 0.96, at most 1.04) at fast_hot_low_supply; 5 values from 0.96538 to 1.0349
row front_gain, met on the schematic: -0.097375 % (at least -2, at most 2) at slow_cold_high_supply; 5 values from -0.097375 to 0.0345
row ls_delay, met on the schematic: 5.378 ns (at most 200) at slow_hot; 5 values from 2.965 to 5.378
row ls_powerup, met on the schematic: 0.00207301 V (at most 0.3) at slow_fast_passives; 5 values from 0.0013329 to 0.002073
row gm1, met on the schematic: 4.037327 uS (at least 3.9, at most 5) at slow_hot; 5 values from 4.0373 to 4.8456
row gm2, met on the schematic: 4.097459 uS (at least 3.9, at most 5) at slow_hot; 5 values from 4.0975 to 4.6778
row lag_ota1_n2, met on the schematic: 20.76359 mrad (at most 60) at slow_hot; 5 values from 17.472 to 20.764
row lag_ota2_n1, met on the schematic: 23.46124 mrad (at most 60) at slow_hot; 5 values from 20.399 to 23.461
row c2_100k, met on the schematic: 9.113043 pF (at least 9, at most 11.5) at slow_fast_passives; 5 values from 9.113 to 11.091
row vcm_settle, met on the schematic: 3.77738 us (at most 6) at fast_slow_passives; 5 values from 1.4528 to 3.7774
row vcm_reset_step, met on the schematic: 1.924 mV (at most 3) at fast_slow_passives; 5 values from 0.997 to 1.924
row vbnc_settle, met on the schematic: 4.98738 us (at most 7) at fast_slow_passives; 5 values from 1.6529 to 4.9874
row vbp_settle, met on the schematic: 3.95738 us (at most 7) at fast_slow_passives; 5 values from 1.8204 to 3.9574
row vbpc_settle, met on the schematic: 4.70738 us (at most 7) at fast_slow_passives; 5 values from 4.0764 to 4.7074
row lp_mirror_ratio, met on the schematic: 9.995133 (at least 9.9, at most 10.1) at fast_hot_low_supply; 5 values from 9.9951 to 9.9958
row vcm_loop, met on the schematic: 0.668 mV (at most 5) at slow_fast_passives; 5 values from 0.017 to 0.668
row loop_phase, met on the schematic: 3.78096 mrad (at least -35, at most 35) at fast_hot_low_supply; 15 values from -2.0121 to 3.781
row loop_phase_100k, met on the schematic: 7.60507 mrad (at least -35, at most 35) at fast_hot_low_supply; 15 values from -4.1593 to 7.6051
row loop_phase_200k, met on the schematic: 15.5949 mrad (at least -35, at most 35) at fast_hot_low_supply; 15 values from -9.3361 to 15.595
row loop_mag, met on the schematic: -0.1501 % (at least -3, at most 3) at slow_hot; 15 values from -0.1501 to -0.0898
row loop_mag_100k, met on the schematic: -0.59671 % (at least -3, at most 3) at slow_hot; 15 values from -0.59671 to -0.36368
row loop_mag_200k, met on the schematic: -2.37345 % (at least -3, at most 3) at slow_hot; 15 values from -2.3735 to -1.5036
row loop_peaking, met on the schematic: 0.203573 dB (at most 1) at fast_slow_passives; 15 values from 0.059321 to 0.20357
row bp_f0_50k, met on the schematic: 40.492 kHz (at least 35, at most 70) at slow_hot; 15 values from 40.492 to 57.41
row bp_f0_200k, met on the schematic: 158.581 kHz (at least 140, at most 280) at slow_hot; 15 values from 158.58 to 224.08
row bp_q_0707_50k, met on the schematic: 0.694333 (at least 0.5656, at most 0.8484) at slow_cold_high_supply; 5 values from 0.69433 to 0.71376
row bp_q_1_50k, met on the schematic: 0.977605 (at least 0.8, at most 1.2) at slow_cold_high_supply; 5 values from 0.9776 to 1.005
row bp_q_3_50k, met on the schematic: 2.91295 (at least 2.4, at most 3.6) at slow_cold_high_supply; 5 values from 2.9129 to 3.0254
row bp_q_0707_200k, met on the schematic: 0.751336 (at least 0.5656, at most 0.8484) at fast_hot_low_supply; 5 values from 0.70654 to 0.75134
row bp_q_1_200k, met on the schematic: 1.06952 (at least 0.8, at most 1.2) at fast_hot_low_supply; 5 values from 0.99599 to 1.0695
row bp_q_3_200k, met on the schematic: 3.35435 (at least 2.4, at most 3.6) at fast_hot_low_supply; 5 values from 2.8851 to 3.3544
row stopband, met on the schematic: -0.00364309 dB (at most 2) at slow_cold_high_supply; 45 values from -0.41346 to -0.0036431
row f0_across_q_50k, met on the schematic: 0.61144 % (at most 3) at fast_hot_low_supply; 5 values from 0.40295 to 0.61144
row f0_across_q_200k, met on the schematic: 0.724406 % (at most 3) at slow_fast_passives; 5 values from 0.027905 to 0.72441
row q_centre_0707_50k, met on the schematic: 0.694333 (at least 0.6716, at most 0.7423) at slow_cold_high_supply; 5 values from 0.69433 to 0.71376
row q_centre_1_50k, met on the schematic: 0.977605 (at least 0.95, at most 1.05) at slow_cold_high_supply; 5 values from 0.9776 to 1.005
row q_centre_3_50k, met on the schematic: 2.91295 (at least 2.85, at most 3.15) at slow_cold_high_supply; 5 values from 2.9129 to 3.0254
row q_centre_0707_100k, met on the schematic: 0.724061 (at least 0.6716, at most 0.7423) at fast_hot_low_supply; 5 values from 0.69691 to 0.72406
row q_centre_1_100k, met on the schematic: 1.02205 (at least 0.95, at most 1.05) at fast_hot_low_supply; 5 values from 0.9809 to 1.022
row q_centre_3_100k, met on the schematic: 3.12501 (at least 2.85, at most 3.15) at fast_hot_low_supply; 5 values from 2.8976 to 3.125
row q_centre_0707_200k, missed on the schematic: 0.751336 (at least 0.6716, at most 0.7423) at fast_hot_low_supply; 5 values from 0.70654 to 0.75134, 1 outside
row q_centre_1_200k, missed on the schematic: 1.06952 (at least 0.95, at most 1.05) at fast_hot_low_supply; 5 values from 0.99599 to 1.0695, 2 outside
row q_centre_3_200k, missed on the schematic: 3.35435 (at least 2.85, at most 3.15) at fast_hot_low_supply; 5 values from 2.8851 to 3.3544, 2 outside
row vcm_loop_share, met on the schematic: 14.1436 % (at most 20) at slow_fast_passives; 5 values from 0.2797 to 14.144
Not a sign-off. Schematic of ammof_front, ammof_bias, ammof_capbank, ammof_ctrim, ammof_ls and 5 more; runs in build/crossings/spec
```
