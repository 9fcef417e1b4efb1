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

The run was made on commit 54420266ac2472e33b66e0eceb9fb2cdd3ff67b5 with a clean worktree, by `signoff sim signoff/crossings/ammof_crossings.toml front bias ls ota mocca_k loop capbank outmirror ac --corner slow_cold_high_supply,fast_hot_low_supply,slow_hot,slow_fast_passives,fast_slow_passives -j 2 --out build/crossings`.
signoff sim exited with status 1, so a run failed or a row listed below was missed at a crossing that the run named.

## Misses and failures

- row q_centre_0707_200k, missed on the schematic: 0.751519 (at least 0.6716, at most 0.7423) at fast_hot_low_supply; 5 values from 0.70634 to 0.75152, 1 outside (the row binds only at tt; a crossing prints it for information)
- row q_centre_1_200k, missed on the schematic: 1.07129 (at least 0.95, at most 1.05) at fast_hot_low_supply; 5 values from 0.99701 to 1.0713, 2 outside (the row binds only at tt; a crossing prints it for information)
- row q_centre_3_200k, missed on the schematic: 3.3818 (at least 2.85, at most 3.15) at fast_hot_low_supply; 5 values from 2.9039 to 3.3818, 2 outside (the row binds only at tt; a crossing prints it for information)

## Rows over the crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-pass f0 at every Q code, extracted core | at least 70, at most 140 | 80.533 | kHz | slow_hot | 80.533 | 113.62 | met on the schematic |
| Band-pass Q at the Q = 0.707 code, within 20%, extracted core | at least 0.5656, at most 0.8484 | 0.7238 |  | fast_hot_low_supply | 0.69659 | 0.7238 | met on the schematic |
| Band-pass Q at the Q = 1 code, within 20%, extracted core | at least 0.8, at most 1.2 | 1.0225 |  | fast_hot_low_supply | 0.98113 | 1.0225 | met on the schematic |
| Band-pass Q at the Q = 3 code, within 20%, extracted core | at least 2.4, at most 3.6 | 3.1367 |  | fast_hot_low_supply | 2.9065 | 3.1367 | met on the schematic |
| Stretch: f0 moves less than 3% across the Q codes | at most 3 | 0.37903 | % | fast_slow_passives | 0.061985 | 0.37903 | met on the schematic (stretch) |
| MO-CCCA K against n IB/2IA at the Q = 0.707 code, incremental at i_x = -200 nA | at least -8, at most 8 | 2.672 | % | fast_slow_passives | -0.58079 | 2.672 | met on the schematic |
| MO-CCCA K against n IB/2IA at the Q = 1 code | at least -8, at most 8 | 3.7208 | % | fast_slow_passives | -0.15338 | 3.7208 | met on the schematic |
| MO-CCCA K against n IB/2IA at the Q = 3 code | at least -8, at most 8 | 3.7097 | % | fast_slow_passives | -0.2263 | 3.7097 | met on the schematic |
| MO-CCCA core headroom: how far its supply can fall below the corner's before K at -200 nA moves 1 %, least over the Q codes | at least 50 | 933.75 | mV | slow_cold_high_supply | 933.75 | 1035.5 | met on the schematic |
| Gm2/Gm1, the Q budget's ratio term | at least 0.96, at most 1.04 | 1.0352 |  | fast_hot_low_supply | 0.96567 | 1.0352 | met on the schematic |
| Front mirror incremental gain between 8 and 12 uA against 1/50 | at least -2, at most 2 | -0.097375 | % | slow_cold_high_supply | -0.097375 | 0.0345 | met on the schematic |
| Level shifter rising delay | at most 200 | 5.378 | ns | slow_hot | 2.965 | 5.378 | met on the schematic |
| Level shifter output while VDDA ramps with VDDD absent | at most 0.3 | 0.002073 | V | slow_fast_passives | 0.0013329 | 0.002073 | met on the schematic |
| OTA1 transconductance | at least 3.9, at most 5 | 4.0364 | uS | slow_hot | 4.0364 | 4.8441 | met on the schematic (stretch) |
| OTA2 transconductance | at least 3.9, at most 5 | 4.0975 | uS | slow_hot | 4.0975 | 4.6778 | met on the schematic (stretch) |
| OTA1 output to N2, lag at 100 kHz | at most 60 | 21.981 | mrad | slow_hot | 18.686 | 21.981 | met on the schematic (stretch) |
| OTA2 output to N1, lag at 100 kHz | at most 60 | 23.461 | mrad | slow_hot | 20.399 | 23.461 | met on the schematic (stretch) |
| C2 at the 100 kHz code from an admittance run | at least 9, at most 11.5 | 9.113 | pF | slow_fast_passives | 9.113 | 11.091 | met on the schematic (stretch) |
| VCM within 5 mV of final after EN rises, with the capacitor bank at its 50 kHz code and the node-1 trim at its Q = 0.707 code held in reset on it | at most 6 | 3.7774 | us | fast_slow_passives | 1.4528 | 3.7774 | met on the schematic |
| VCM step when the integrator reset opens at the 50 kHz code, where only the MIM, the wire and the gates stay on VCM | at most 3 | 1.924 | mV | fast_slow_passives | 0.997 | 1.924 | met on the schematic |
| VBNC within 2 mV of final after EN rises | at most 7 | 4.9874 | us | fast_slow_passives | 1.6529 | 4.9874 | met on the schematic |
| VBP within 2 mV of final after EN rises | at most 7 | 3.9574 | us | fast_slow_passives | 1.8204 | 3.9574 | met on the schematic |
| VBPC within 2 mV of final after EN rises | at most 7 | 4.7074 | us | fast_slow_passives | 4.0764 | 4.7074 | met on the schematic |
| Low-pass output mirror ratio at 0.3 uA | at least 9.9, at most 10.1 | 9.9951 |  | fast_hot_low_supply | 9.9951 | 9.9958 | met on the schematic (stretch) |
| VCM buffer loop: overshoot on a 0.3 uA load step, at the 50 kHz code in reset and at the 200 kHz and 50 kHz codes out of reset | at most 5 | 0.668 | mV | slow_fast_passives | 0.017 | 0.668 | met on the schematic |
| Damping loop with its trim, phase against K Gm1 at 50 kHz, every Q code | at least -35, at most 35 | -3.1625 | mrad | slow_hot | -3.1625 | 2.4556 | met on the schematic |
| Damping loop with its trim, phase against K Gm1 at 100 kHz, every Q code | at least -35, at most 35 | -6.3128 | mrad | slow_hot | -6.3128 | 5.0559 | met on the schematic |
| Damping loop with its trim, phase against K Gm1 at 200 kHz, every Q code | at least -35, at most 35 | -13.137 | mrad | slow_hot | -13.137 | 11.119 | met on the schematic |
| Damping loop with its trim, magnitude against K Gm1 at 50 kHz, every Q code | at least -3, at most 3 | -0.17179 | % | slow_hot | -0.17179 | -0.09644 | met on the schematic |
| Damping loop with its trim, magnitude against K Gm1 at 100 kHz, every Q code | at least -3, at most 3 | -0.6673 | % | slow_hot | -0.6673 | -0.38786 | met on the schematic |
| Damping loop with its trim, magnitude against K Gm1 at 200 kHz, every Q code | at least -3, at most 3 | -2.5541 | % | slow_hot | -2.5541 | -1.5864 | met on the schematic |
| Damping loop alone (core output held at VCM, OTA1 driven), largest gain over its DC value up to 3 MHz, every Q code | at most 1 | 0.18474 | dB | slow_cold_high_supply | 0.04473 | 0.18474 | met on the schematic |
| Band-pass f0 on the 50 kHz code, every Q code, 0.7 to 1.4 of nominal | at least 35, at most 70 | 40.51 | kHz | slow_hot | 40.51 | 57.411 | met on the schematic |
| Band-pass f0 on the 200 kHz code, every Q code, 0.7 to 1.4 of nominal | at least 140, at most 280 | 158.63 | kHz | slow_hot | 158.63 | 224.82 | met on the schematic |
| Band-pass Q on the 50 kHz code, Q = 0.707 code, within 20% | at least 0.5656, at most 0.8484 | 0.69408 |  | slow_cold_high_supply | 0.69408 | 0.71352 | met on the schematic |
| Band-pass Q on the 50 kHz code, Q = 1 code, within 20% | at least 0.8, at most 1.2 | 0.97759 |  | slow_cold_high_supply | 0.97759 | 1.005 | met on the schematic |
| Band-pass Q on the 50 kHz code, Q = 3 code, within 20% | at least 2.4, at most 3.6 | 2.9172 |  | slow_cold_high_supply | 2.9172 | 3.0304 | met on the schematic |
| Band-pass Q on the 200 kHz code, Q = 0.707 code, within 20% | at least 0.5656, at most 0.8484 | 0.75152 |  | fast_hot_low_supply | 0.70634 | 0.75152 | met on the schematic |
| Band-pass Q on the 200 kHz code, Q = 1 code, within 20% | at least 0.8, at most 1.2 | 1.0713 |  | fast_hot_low_supply | 0.99701 | 1.0713 | met on the schematic |
| Band-pass Q on the 200 kHz code, Q = 3 code, within 20% | at least 2.4, at most 3.6 | 3.3818 |  | fast_hot_low_supply | 2.9039 | 3.3818 | met on the schematic |
| Band-pass over the ideal biquad of its own measured f0 and Q, above 2 f0, largest excess, every code | at most 2 | -0.0041498 | dB | slow_hot | -0.41906 | -0.0041498 | met on the schematic |
| f0 spread across the Q codes on the 50 kHz code | at most 3 | 0.55894 | % | fast_hot_low_supply | 0.34557 | 0.55894 | met on the schematic (stretch) |
| f0 spread across the Q codes on the 200 kHz code | at most 3 | 1.0085 | % | slow_fast_passives | 0.21785 | 1.0085 | met on the schematic (stretch) |
| Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 0.707 code | at least 0.6716, at most 0.7423 | 0.69408 |  | slow_cold_high_supply | 0.69408 | 0.71352 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 1 code | at least 0.95, at most 1.05 | 0.97759 |  | slow_cold_high_supply | 0.97759 | 1.005 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 3 code | at least 2.85, at most 3.15 | 2.9172 |  | slow_cold_high_supply | 2.9172 | 3.0304 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 0.707 code | at least 0.6716, at most 0.7423 | 0.7238 |  | fast_hot_low_supply | 0.69659 | 0.7238 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 1 code | at least 0.95, at most 1.05 | 1.0225 |  | fast_hot_low_supply | 0.98113 | 1.0225 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 3 code | at least 2.85, at most 3.15 | 3.1367 |  | fast_hot_low_supply | 2.9065 | 3.1367 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 0.707 code | at least 0.6716, at most 0.7423 | 0.75152 |  | fast_hot_low_supply | 0.70634 | 0.75152 | missed on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 1 code | at least 0.95, at most 1.05 | 1.0713 |  | fast_hot_low_supply | 0.99701 | 1.0713 | missed on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 3 code | at least 2.85, at most 3.15 | 3.3818 |  | fast_hot_low_supply | 2.9039 | 3.3818 | missed on the schematic |
| VCM buffer loop: overshoot past the settled level as a share of the step, 0.3 uA load steps at the 50 kHz code in reset and at the 200 kHz and 50 kHz codes out of reset | at most 20 | 14.144 | % | slow_fast_passives | 0.2797 | 14.144 | met on the schematic |

## Row figures at each crossing

| Row | Unit | slow_cold_high_supply | fast_hot_low_supply | slow_hot | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|---|
| bp_f0 | kHz | 94.33, 94.44, 94.49 | 101.9, 102.1, 102.2 | 80.53, 80.65, 80.63 | 113.6, 113.6, 113.6 | 84.74, 84.95, 85.06 |
| bp_q_0707 |  | 0.6966 | 0.7238 | 0.7031 | 0.7166 | 0.7042 |
| bp_q_1 |  | 0.9811 | 1.022 | 0.9899 | 1.016 | 0.9885 |
| bp_q_3 |  | 2.907 | 3.137 | 2.956 | 3.098 | 2.951 |
| f0_across_q | % | 0.172 | 0.297 | 0.1439 | 0.06198 | 0.379 |
| k_err_0707 | % | 0.1239 | 1.911 | 1.919 | -0.5808 | 2.672 |
| k_err_1 | % | 0.7315 | 2.784 | 2.746 | -0.1534 | 3.721 |
| k_err_3 | % | 0.6864 | 2.724 | 2.685 | -0.2263 | 3.71 |
| ia_margin | mV | 938.5, 933.7, 957.7 | 957.8, 953, 980.6 | 965.3, 971, 1036 | 940.2, 939, 980.4 | 956.3, 951.1, 978.6 |
| gm_ratio |  | 0.9657 | 1.035 | 1.015 | 0.9765 | 1.027 |
| front_gain | % | -0.09738 | 0.0345 | -0.05 | -0.09738 | 0.03438 |
| ls_delay | ns | 4.925 | 3.657 | 5.378 | 4.757 | 2.965 |
| ls_powerup | V | 0.002058 | 0.001348 | 0.001794 | 0.002073 | 0.001333 |
| gm1 | uS | 4.844 | 4.181 | 4.036 | 4.778 | 4.235 |
| gm2 | uS | 4.678 | 4.328 | 4.097 | 4.666 | 4.348 |
| lag_ota1_n2 | mrad | 18.69 | 21.28 | 21.98 | 18.75 | 21.21 |
| lag_ota2_n1 | mrad | 20.4 | 23.38 | 23.46 | 20.41 | 23.37 |
| c2_100k | pF | 11.09 | 9.116 | 11.09 | 9.113 | 11.09 |
| vcm_settle | us | 2.757 | 1.453 | 1.676 | 1.61 | 3.777 |
| vcm_reset_step | mV | 1.333 | 1.335 | 0.997 | 1.148 | 1.924 |
| vbnc_settle | us | 4.667 | 4.638 | 1.653 | 2.075 | 4.987 |
| vbp_settle | us | 3.647 | 3.608 | 1.82 | 2.165 | 3.957 |
| vbpc_settle | us | 4.307 | 4.518 | 4.456 | 4.076 | 4.707 |
| lp_mirror_ratio |  | 9.996 | 9.995 | 9.995 | 9.996 | 9.995 |
| vcm_loop | mV | 0.017 | 0.081 | 0.28 | 0.668 | 0.063 |
| loop_phase | mrad | -2.137, -1.812, 1.119 | -0.3409, -0.402, 2.456 | -3.163, -2.979, 0.6864 | -1.81, -1.386, 1.799 | -0.7313, -0.9043, 1.684 |
| loop_phase_100k | mrad | -4.365, -3.514, 2.468 | -0.7517, -0.7104, 5.056 | -6.313, -5.734, 1.724 | -3.693, -2.657, 3.825 | -1.539, -1.717, 3.511 |
| loop_phase_200k | mrad | -9.419, -6.763, 5.406 | -2.032, -0.7269, 11.12 | -13.14, -10.63, 4.698 | -8.033, -5.051, 8.078 | -3.652, -2.767, 8.013 |
| loop_mag | % | -0.09644, -0.114, -0.1216 | -0.1326, -0.1499, -0.1563 | -0.1427, -0.1624, -0.1718 | -0.09838, -0.1152, -0.1223 | -0.1312, -0.149, -0.1558 |
| loop_mag_100k | % | -0.3879, -0.4464, -0.4649 | -0.5332, -0.5996, -0.6242 | -0.5652, -0.6376, -0.6673 | -0.3939, -0.4498, -0.4656 | -0.5277, -0.5958, -0.6223 |
| loop_mag_200k | % | -1.586, -1.758, -1.786 | -2.176, -2.4, -2.484 | -2.257, -2.484, -2.554 | -1.605, -1.773, -1.796 | -2.154, -2.384, -2.475 |
| loop_peaking | dB | 0.1847, 0.05513, 0.1205 | 0.1769, 0.04473, 0.08582 | 0.1764, 0.04622, 0.1027 | 0.1824, 0.05332, 0.1177 | 0.1785, 0.04531, 0.08632 |
| bp_f0_50k | kHz | 47.45, 47.57, 47.65 | 51.39, 51.56, 51.68 | 40.51, 40.62, 40.67 | 57.21, 57.35, 57.41 | 42.66, 42.81, 42.89 |
| bp_f0_200k | kHz | 187.1, 186.5, 185.9 | 201.3, 200.7, 200.2 | 159.8, 159.3, 158.6 | 224.8, 223.5, 222.6 | 167.8, 167.6, 167.5 |
| bp_q_0707_50k |  | 0.6941 | 0.7135 | 0.6997 | 0.7083 | 0.6999 |
| bp_q_1_50k |  | 0.9776 | 1.005 | 0.9842 | 1.002 | 0.982 |
| bp_q_3_50k |  | 2.917 | 3.03 | 2.932 | 3.017 | 2.928 |
| bp_q_0707_200k |  | 0.7063 | 0.7515 | 0.7148 | 0.7409 | 0.7172 |
| bp_q_1_200k |  | 0.997 | 1.071 | 1.01 | 1.059 | 1.01 |
| bp_q_3_200k |  | 2.904 | 3.382 | 3.025 | 3.29 | 3.003 |
| stopband | dB | -0.005027, -0.01271, -0.01911, -0.0132, -0.03471, -0.0672, -0.05399, -0.1387, -0.2709 | -0.005956, -0.01511, -0.08314, -0.02373, -0.05834, -0.1195, -0.1192, -0.263, -0.4191 | -0.00415, -0.01051, -0.05583, -0.01578, -0.03874, -0.07992, -0.06725, -0.1599, -0.216 | -0.006776, -0.01634, -0.06099, -0.02661, -0.06251, -0.1138, -0.1247, -0.2187, -0.3725 | -0.004626, -0.01167, -0.04593, -0.01716, -0.04186, -0.07168, -0.05113, -0.1336, -0.2334 |
| f0_across_q_50k | % | 0.4204 | 0.5589 | 0.4068 | 0.3456 | 0.5333 |
| f0_across_q_200k | % | 0.6427 | 0.5446 | 0.7154 | 1.008 | 0.2178 |
| q_centre_0707_50k |  | 0.6941 | 0.7135 | 0.6997 | 0.7083 | 0.6999 |
| q_centre_1_50k |  | 0.9776 | 1.005 | 0.9842 | 1.002 | 0.982 |
| q_centre_3_50k |  | 2.917 | 3.03 | 2.932 | 3.017 | 2.928 |
| q_centre_0707_100k |  | 0.6966 | 0.7238 | 0.7031 | 0.7166 | 0.7042 |
| q_centre_1_100k |  | 0.9811 | 1.022 | 0.9899 | 1.016 | 0.9885 |
| q_centre_3_100k |  | 2.907 | 3.137 | 2.956 | 3.098 | 2.951 |
| q_centre_0707_200k |  | 0.7063 | 0.7515 | 0.7148 | 0.7409 | 0.7172 |
| q_centre_1_200k |  | 0.997 | 1.071 | 1.01 | 1.059 | 1.01 |
| q_centre_3_200k |  | 2.904 | 3.382 | 3.025 | 3.29 | 3.003 |
| vcm_loop_share | % | 0.2797 | 1.174 | 4.688 | 14.14 | 0.8006 |

## Bench output

Each bench's first 30 figures at each crossing, as signoff sim printed them.

```text
ac slow_cold_high_supply: f0_50_khz=47.445..47.645, q_50_0707=0.69408, stopband_excess_db=-0.27091..-0.0050275, q_50_1=0.97759, q_50_3=2.9172, f0_spread_50_pct=0.4204, f0_khz=94.328..94.49, q_0707=0.69659, q_1=0.98113, q_3=2.9065, f0_spread_pct=0.17201, f0_200_khz=185.95..187.15, q_200_0707=0.70634, q_200_1=0.99701, q_200_3=2.9039, f0_spread_200_pct=0.64273
ac fast_hot_low_supply: f0_50_khz=51.392..51.68, q_50_0707=0.71352, stopband_excess_db=-0.41906..-0.005956, q_50_1=1.005, q_50_3=3.0304, f0_spread_50_pct=0.55894, f0_khz=101.89..102.19, q_0707=0.7238, q_1=1.0225, q_3=3.1367, f0_spread_pct=0.29696, f0_200_khz=200.23..201.33, q_200_0707=0.75152, q_200_1=1.0713, q_200_3=3.3818, f0_spread_200_pct=0.54455
ac slow_hot: f0_50_khz=40.51..40.675, q_50_0707=0.69966, stopband_excess_db=-0.21604..-0.0041498, q_50_1=0.98417, q_50_3=2.9324, f0_spread_50_pct=0.40678, f0_khz=80.533..80.649, q_0707=0.70314, q_1=0.98987, q_3=2.9559, f0_spread_pct=0.14393, f0_200_khz=158.63..159.78, q_200_0707=0.71476, q_200_1=1.0105, q_200_3=3.0254, f0_spread_200_pct=0.71541
ac slow_fast_passives: f0_50_khz=57.213..57.411, q_50_0707=0.70825, stopband_excess_db=-0.37249..-0.0067762, q_50_1=1.0016, q_50_3=3.0169, f0_spread_50_pct=0.34557, f0_khz=113.55..113.62, q_0707=0.71656, q_1=1.016, q_3=3.0978, f0_spread_pct=0.061985, f0_200_khz=222.56..224.82, q_200_0707=0.74094, q_200_1=1.0587, q_200_3=3.2902, f0_spread_200_pct=1.0085
ac fast_slow_passives: f0_50_khz=42.664..42.893, q_50_0707=0.69987, stopband_excess_db=-0.23341..-0.0046258, q_50_1=0.98201, q_50_3=2.928, f0_spread_50_pct=0.53332, f0_khz=84.74..85.061, q_0707=0.70425, q_1=0.98847, q_3=2.9506, f0_spread_pct=0.37903, f0_200_khz=167.46..167.82, q_200_0707=0.71722, q_200_1=1.01, q_200_3=3.0033, f0_spread_200_pct=0.21785
mocca_k slow_cold_high_supply: k=0.23762..1.0012, k_err_0707_pct=0.12387, k480=0.23638..0.96361, kp100=0.23828..1.007, ioff_na=1.5051..2.8446, ia_margin_mv=933.75..957.68, k_err_1_pct=0.73152, k_err_3_pct=0.68644
mocca_k fast_hot_low_supply: k=0.24243..1.0191, k_err_0707_pct=1.9112, k480=0.23994..0.96973, kp100=0.24245..1.0236, ioff_na=1.1922..2.6674, ia_margin_mv=953..980.61, k_err_1_pct=2.7838, k_err_3_pct=2.7243
mocca_k slow_hot: k=0.24234..1.0192, k_err_0707_pct=1.9193, k480=0.23997..0.96961, kp100=0.24271..1.0253, ioff_na=0.84521..1.9202, ia_margin_mv=965.35..1035.5, k_err_1_pct=2.746, k_err_3_pct=2.6852
mocca_k slow_fast_passives: k=0.23547..0.99419, k_err_0707_pct=-0.58079, k480=0.23426..0.95605, kp100=0.23587..0.99934, ioff_na=0.67409..1.6838, ia_margin_mv=939..980.38, k_err_1_pct=-0.15338, k_err_3_pct=-0.2263
mocca_k fast_slow_passives: k=0.24476..1.0267, k_err_0707_pct=2.672, k480=0.24217..0.97785, kp100=0.24513..1.032, ioff_na=2.3135..4.3598, ia_margin_mv=951.1..978.63, k_err_1_pct=3.7208, k_err_3_pct=3.7097
ota slow_cold_high_supply: vcm_v=1.7686, gm1_us=4.8441, gm1x_us=4.8402, gm1b_us=4.8402, gm2_us=4.6778, gm2l_us=4.6759, gm_ratio=0.96567, lag1_n2_mrad=18.686, lag1_x_mrad=19.479, lag1_bpo_mrad=19.479, lag2_n1_mrad=20.399, lag2_lpo_mrad=20.416, rout1_n2_mohm=5169.3, rout2_n1_mohm=3225.2, vneg=-0.10548, vpos=0.1053, g0=4.6779e-06, gneg=4.3056e-06, gpos=4.3089e-06, gm2_480_ratio=0.92042, g10=4.8442e-06, g118=4.6851e-06, g1m18=4.6842e-06, gm1_18mv_ratio=0.96697, ota1_hd3_9mv_pct=0.068822, i1=-1.4098e-06, i2=-3.0207e-06, i3=-3.932e-14, i4=-3.1311e-14, idd1_ua=1.4098 and 3 more
ota fast_hot_low_supply: vcm_v=1.4477, gm1_us=4.1807, gm1x_us=4.1769, gm1b_us=4.1769, gm2_us=4.3277, gm2l_us=4.3259, gm_ratio=1.0352, lag1_n2_mrad=21.283, lag1_x_mrad=22.203, lag1_bpo_mrad=22.203, lag2_n1_mrad=23.385, lag2_lpo_mrad=23.399, rout1_n2_mohm=5555.4, rout2_n1_mohm=3709.1, vneg=-0.11409, vpos=0.11376, g0=4.3277e-06, gneg=3.9776e-06, gpos=3.9911e-06, gm2_480_ratio=0.91909, g10=4.1806e-06, g118=4.0726e-06, g1m18=4.0718e-06, gm1_18mv_ratio=0.97397, ota1_hd3_9mv_pct=0.054222, i1=-1.4197e-06, i2=-3.0419e-06, i3=-9.8496e-12, i4=-2.4806e-11, idd1_ua=1.4197 and 3 more
ota slow_hot: vcm_v=1.4714, gm1_us=4.0364, gm1x_us=4.0329, gm1b_us=4.0329, gm2_us=4.0975, gm2l_us=4.0958, gm_ratio=1.0151, lag1_n2_mrad=21.981, lag1_x_mrad=22.895, lag1_bpo_mrad=22.895, lag2_n1_mrad=23.461, lag2_lpo_mrad=23.475, rout1_n2_mohm=5808.9, rout2_n1_mohm=3874.1, vneg=-0.12046, vpos=0.12017, g0=4.0975e-06, gneg=3.7683e-06, gpos=3.7789e-06, gm2_480_ratio=0.91967, g10=4.0365e-06, g118=3.9403e-06, g1m18=3.9389e-06, gm1_18mv_ratio=0.97582, ota1_hd3_9mv_pct=0.050377, i1=-1.4166e-06, i2=-3.0352e-06, i3=-7.0203e-13, i4=-1.2553e-12, idd1_ua=1.4166 and 3 more
ota slow_fast_passives: vcm_v=1.4851, gm1_us=4.7781, gm1x_us=4.7741, gm1b_us=4.7741, gm2_us=4.666, gm2l_us=4.664, gm_ratio=0.97655, lag1_n2_mrad=18.751, lag1_x_mrad=19.544, lag1_bpo_mrad=19.544, lag2_n1_mrad=20.413, lag2_lpo_mrad=20.429, rout1_n2_mohm=5101.2, rout2_n1_mohm=3201.2, vneg=-0.10578, vpos=0.10559, g0=4.666e-06, gneg=4.2908e-06, gpos=4.2969e-06, gm2_480_ratio=0.91959, g10=4.7781e-06, g118=4.6274e-06, g1m18=4.6239e-06, gm1_18mv_ratio=0.96772, ota1_hd3_9mv_pct=0.067249, i1=-1.4095e-06, i2=-3.02e-06, i3=-1.9503e-14, i4=-1.2885e-14, idd1_ua=1.4095 and 3 more
ota fast_slow_passives: vcm_v=1.7149, gm1_us=4.2349, gm1x_us=4.2311, gm1b_us=4.2311, gm2_us=4.3477, gm2l_us=4.3459, gm_ratio=1.0266, lag1_n2_mrad=21.21, lag1_x_mrad=22.131, lag1_bpo_mrad=22.131, lag2_n1_mrad=23.369, lag2_lpo_mrad=23.384, rout1_n2_mohm=5654, rout2_n1_mohm=3745.2, vneg=-0.11353, vpos=0.11322, g0=4.3477e-06, gneg=3.9996e-06, gpos=4.0106e-06, gm2_480_ratio=0.91993, g10=4.235e-06, g118=4.1226e-06, g1m18=4.1224e-06, gm1_18mv_ratio=0.97341, ota1_hd3_9mv_pct=0.055389, i1=-1.42e-06, i2=-3.0425e-06, i3=-2.4602e-11, i4=-6.9542e-11, idd1_ua=1.42 and 3 more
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
loop slow_cold_high_supply: ph50=-0.0021373..0.0011187, ph100=-0.0043651..0.0024681, ph200=-0.0094189..0.0054059, m50=0.99878..0.99904, m100=0.99535..0.99612, m200=0.98214..0.98414, lag100=-0.090062..-0.069582, yim1=6.6438e-07..3.8916e-06, k_gm1_us=1.1515..4.8487, delay_ns=110.74..143.34, ph_50k_mrad=-2.1373..1.1187, ph_100k_mrad=-4.3651..2.4681, ph_200k_mrad=-9.4189..5.4059, mag_50k_pct=-0.12162..-0.09644, mag_100k_pct=-0.4649..-0.38786, mag_200k_pct=-1.7861..-1.5864, lmax=1.0064..1.0215, lim1=1.0108e-06..4.3164e-06, peak_db=0.055128..0.18474, core_n1_ff=55.136..67.673
loop fast_hot_low_supply: ph50=-0.00040198..0.0024556, ph100=-0.00075172..0.0050559, ph200=-0.0020321..0.011119, m50=0.99844..0.99867, m100=0.99376..0.99467, m200=0.97516..0.97824, lag100=-0.10384..-0.081388, yim1=5.9574e-07..3.5699e-06, k_gm1_us=1.014..4.2586, delay_ns=129.53..165.27, ph_50k_mrad=-0.40198..2.4556, ph_100k_mrad=-0.75172..5.0559, ph_200k_mrad=-2.0321..11.119, mag_50k_pct=-0.15633..-0.13262, mag_100k_pct=-0.62416..-0.5332, mag_200k_pct=-2.4843..-2.1763, lmax=1.0052..1.0206, lim1=9.4071e-07..3.9964e-06, peak_db=0.04473..0.17686, core_n1_ff=54.904..67.927
loop slow_hot: ph50=-0.0031625..0.00068641, ph100=-0.0063128..0.0017236, ph200=-0.013138..0.0046976, m50=0.99828..0.99857, m100=0.99333..0.99435, m200=0.97446..0.97743, lag100=-0.10554..-0.0817, yim1=5.6744e-07..3.4481e-06, k_gm1_us=0.97882..4.113, delay_ns=130.03..167.97, ph_50k_mrad=-3.1625..0.68641, ph_100k_mrad=-6.3128..1.7236, ph_200k_mrad=-13.137..4.6976, mag_50k_pct=-0.17179..-0.14272, mag_100k_pct=-0.6673..-0.56523, mag_200k_pct=-2.5541..-2.2569, lmax=1.0053..1.0205, lim1=9.1517e-07..3.8733e-06, peak_db=0.046216..0.17645, core_n1_ff=55.344..67.706
loop slow_fast_passives: ph50=-0.00181..0.0017993, ph100=-0.0036931..0.0038247, ph200=-0.0080328..0.0080784, m50=0.99878..0.99902, m100=0.99534..0.99606, m200=0.98204..0.98395, lag100=-0.090308..-0.069219, yim1=6.4229e-07..3.8093e-06, k_gm1_us=1.1257..4.7492, delay_ns=110.17..143.73, ph_50k_mrad=-1.81..1.7993, ph_100k_mrad=-3.6931..3.8247, ph_200k_mrad=-8.0328..8.0784, mag_50k_pct=-0.12226..-0.09838, mag_100k_pct=-0.46563..-0.39388, mag_200k_pct=-1.7957..-1.605, lmax=1.0062..1.0212, lim1=9.8968e-07..4.2343e-06, peak_db=0.053315..0.18244, core_n1_ff=55.288..67.666
loop fast_slow_passives: ph50=-0.00090427..0.0016836, ph100=-0.0017174..0.0035113, ph200=-0.0036516..0.0080129, m50=0.99844..0.99869, m100=0.99378..0.99472, m200=0.97525..0.97846, lag100=-0.10358..-0.08182, yim1=6.1722e-07..3.6494e-06, k_gm1_us=1.0368..4.3458, delay_ns=130.22..164.85, ph_50k_mrad=-0.90427..1.6836, ph_100k_mrad=-1.7174..3.5113, ph_200k_mrad=-3.6516..8.0129, mag_50k_pct=-0.1558..-0.13123, mag_100k_pct=-0.62232..-0.52768, mag_200k_pct=-2.4746..-2.1545, lmax=1.0052..1.0208, lim1=9.6131e-07..4.0756e-06, peak_db=0.045309..0.1785, core_n1_ff=54.764..67.906
row bp_f0, met on the schematic: 80.5333 kHz (at least 70, at most 140) at slow_hot; 15 values from 80.533 to 113.62
row bp_q_0707, met on the schematic: 0.723798 (at least 0.5656, at most 0.8484) at fast_hot_low_supply; 5 values from 0.69659 to 0.7238
row bp_q_1, met on the schematic: 1.02245 (at least 0.8, at most 1.2) at fast_hot_low_supply; 5 values from 0.98113 to 1.0225
row bp_q_3, met on the schematic: 3.13669 (at least 2.4, at most 3.6) at fast_hot_low_supply; 5 values from 2.9065 to 3.1367
row f0_across_q, met on the schematic: 0.379031 % (at most 3) at fast_slow_passives; 5 values from 0.061985 to 0.37903
row k_err_0707, met on the schematic: 2.67198 % (at least -8, at most 8) at fast_slow_passives; 5 values from -0.58079 to 2.672
row k_err_1, met on the schematic: 3.7208 % (at least -8, at most 8) at fast_slow_passives; 5 values from -0.15338 to 3.7208
row k_err_3, met on the schematic: 3.70972 % (at least -8, at most 8) at fast_slow_passives; 5 values from -0.2263 to 3.7097
row ia_margin, met on the schematic: 933.749 mV (at least 50) at slow_cold_high_supply; 15 values from 933.75 to 1035.5
row gm_ratio, met on the schematic: 1.035178 (at least 0.96, at most 1.04) at fast_hot_low_supply; 5 values from 0.96567 to 1.0352
row front_gain, met on the schematic: -0.097375 % (at least -2, at most 2) at slow_cold_high_supply; 5 values from -0.097375 to 0.0345
row ls_delay, met on the schematic: 5.378 ns (at most 200) at slow_hot; 5 values from 2.965 to 5.378
row ls_powerup, met on the schematic: 0.00207301 V (at most 0.3) at slow_fast_passives; 5 values from 0.0013329 to 0.002073
row gm1, met on the schematic: 4.036404 uS (at least 3.9, at most 5) at slow_hot; 5 values from 4.0364 to 4.8441
row gm2, met on the schematic: 4.097459 uS (at least 3.9, at most 5) at slow_hot; 5 values from 4.0975 to 4.6778
row lag_ota1_n2, met on the schematic: 21.9806 mrad (at most 60) at slow_hot; 5 values from 18.686 to 21.981
row lag_ota2_n1, met on the schematic: 23.46124 mrad (at most 60) at slow_hot; 5 values from 20.399 to 23.461
row c2_100k, met on the schematic: 9.113043 pF (at least 9, at most 11.5) at slow_fast_passives; 5 values from 9.113 to 11.091
row vcm_settle, met on the schematic: 3.77738 us (at most 6) at fast_slow_passives; 5 values from 1.4528 to 3.7774
row vcm_reset_step, met on the schematic: 1.924 mV (at most 3) at fast_slow_passives; 5 values from 0.997 to 1.924
row vbnc_settle, met on the schematic: 4.98738 us (at most 7) at fast_slow_passives; 5 values from 1.6529 to 4.9874
row vbp_settle, met on the schematic: 3.95738 us (at most 7) at fast_slow_passives; 5 values from 1.8204 to 3.9574
row vbpc_settle, met on the schematic: 4.70738 us (at most 7) at fast_slow_passives; 5 values from 4.0764 to 4.7074
row lp_mirror_ratio, met on the schematic: 9.995133 (at least 9.9, at most 10.1) at fast_hot_low_supply; 5 values from 9.9951 to 9.9958
row vcm_loop, met on the schematic: 0.668 mV (at most 5) at slow_fast_passives; 5 values from 0.017 to 0.668
row loop_phase, met on the schematic: -3.16254 mrad (at least -35, at most 35) at slow_hot; 15 values from -3.1625 to 2.4556
row loop_phase_100k, met on the schematic: -6.31278 mrad (at least -35, at most 35) at slow_hot; 15 values from -6.3128 to 5.0559
row loop_phase_200k, met on the schematic: -13.1375 mrad (at least -35, at most 35) at slow_hot; 15 values from -13.137 to 11.119
row loop_mag, met on the schematic: -0.17179 % (at least -3, at most 3) at slow_hot; 15 values from -0.17179 to -0.09644
row loop_mag_100k, met on the schematic: -0.6673 % (at least -3, at most 3) at slow_hot; 15 values from -0.6673 to -0.38786
row loop_mag_200k, met on the schematic: -2.55407 % (at least -3, at most 3) at slow_hot; 15 values from -2.5541 to -1.5864
row loop_peaking, met on the schematic: 0.184742 dB (at most 1) at slow_cold_high_supply; 15 values from 0.04473 to 0.18474
row bp_f0_50k, met on the schematic: 40.5095 kHz (at least 35, at most 70) at slow_hot; 15 values from 40.51 to 57.411
row bp_f0_200k, met on the schematic: 158.635 kHz (at least 140, at most 280) at slow_hot; 15 values from 158.63 to 224.82
row bp_q_0707_50k, met on the schematic: 0.694078 (at least 0.5656, at most 0.8484) at slow_cold_high_supply; 5 values from 0.69408 to 0.71352
row bp_q_1_50k, met on the schematic: 0.977589 (at least 0.8, at most 1.2) at slow_cold_high_supply; 5 values from 0.97759 to 1.005
row bp_q_3_50k, met on the schematic: 2.91716 (at least 2.4, at most 3.6) at slow_cold_high_supply; 5 values from 2.9172 to 3.0304
row bp_q_0707_200k, met on the schematic: 0.751519 (at least 0.5656, at most 0.8484) at fast_hot_low_supply; 5 values from 0.70634 to 0.75152
row bp_q_1_200k, met on the schematic: 1.07129 (at least 0.8, at most 1.2) at fast_hot_low_supply; 5 values from 0.99701 to 1.0713
row bp_q_3_200k, met on the schematic: 3.3818 (at least 2.4, at most 3.6) at fast_hot_low_supply; 5 values from 2.9039 to 3.3818
row stopband, met on the schematic: -0.0041498 dB (at most 2) at slow_hot; 45 values from -0.41906 to -0.0041498
row f0_across_q_50k, met on the schematic: 0.558941 % (at most 3) at fast_hot_low_supply; 5 values from 0.34557 to 0.55894
row f0_across_q_200k, met on the schematic: 1.00845 % (at most 3) at slow_fast_passives; 5 values from 0.21785 to 1.0085
row q_centre_0707_50k, met on the schematic: 0.694078 (at least 0.6716, at most 0.7423) at slow_cold_high_supply; 5 values from 0.69408 to 0.71352
row q_centre_1_50k, met on the schematic: 0.977589 (at least 0.95, at most 1.05) at slow_cold_high_supply; 5 values from 0.97759 to 1.005
row q_centre_3_50k, met on the schematic: 2.91716 (at least 2.85, at most 3.15) at slow_cold_high_supply; 5 values from 2.9172 to 3.0304
row q_centre_0707_100k, met on the schematic: 0.723798 (at least 0.6716, at most 0.7423) at fast_hot_low_supply; 5 values from 0.69659 to 0.7238
row q_centre_1_100k, met on the schematic: 1.02245 (at least 0.95, at most 1.05) at fast_hot_low_supply; 5 values from 0.98113 to 1.0225
row q_centre_3_100k, met on the schematic: 3.13669 (at least 2.85, at most 3.15) at fast_hot_low_supply; 5 values from 2.9065 to 3.1367
row q_centre_0707_200k, missed on the schematic: 0.751519 (at least 0.6716, at most 0.7423) at fast_hot_low_supply; 5 values from 0.70634 to 0.75152, 1 outside
row q_centre_1_200k, missed on the schematic: 1.07129 (at least 0.95, at most 1.05) at fast_hot_low_supply; 5 values from 0.99701 to 1.0713, 2 outside
row q_centre_3_200k, missed on the schematic: 3.3818 (at least 2.85, at most 3.15) at fast_hot_low_supply; 5 values from 2.9039 to 3.3818, 2 outside
row vcm_loop_share, met on the schematic: 14.1436 % (at most 20) at slow_fast_passives; 5 values from 0.2797 to 14.144
Not a sign-off. Schematic of ammof_front, ammof_bias, ammof_capbank, ammof_ctrim, ammof_ls and 5 more; runs in build/crossings/spec
```
