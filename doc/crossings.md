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

The run was made on commit f230fbe9df3edf082eb63c030e8f05fffe421c61 with a clean worktree, by `signoff sim signoff/crossings/ammof_crossings.toml front bias ls supmon ota mocca_k loop capbank outmirror ac --corner slow_cold_high_supply,fast_hot_low_supply,slow_hot,slow_fast_passives,fast_slow_passives -j 2 --out build/crossings`.
signoff sim exited with status 1, so a run failed or a row listed below was missed at a crossing that the run named.

## Misses and failures

- row q_centre_0707_200k, missed on the schematic: 0.742723 (at least 0.6716, at most 0.7423) at fast_hot_low_supply; 5 values from 0.69799 to 0.74272, 1 outside (the row binds only at tt; a crossing prints it for information)
- row q_centre_1_200k, missed on the schematic: 1.06526 (at least 0.95, at most 1.05) at fast_hot_low_supply; 5 values from 0.99109 to 1.0653, 2 outside (the row binds only at tt; a crossing prints it for information)
- row q_centre_3_200k, missed on the schematic: 3.38014 (at least 2.85, at most 3.15) at fast_hot_low_supply; 5 values from 2.9023 to 3.3801, 2 outside (the row binds only at tt; a crossing prints it for information)

## Rows over the crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-pass f0 at every Q code, extracted core | at least 70, at most 140 | 80.63 | kHz | slow_hot | 80.63 | 113.81 | met on the schematic |
| Band-pass Q at the Q = 0.707 code, within 20%, extracted core | at least 0.5656, at most 0.8484 | 0.72168 |  | fast_hot_low_supply | 0.69446 | 0.72168 | met on the schematic |
| Band-pass Q at the Q = 1 code, within 20%, extracted core | at least 0.8, at most 1.2 | 1.0209 |  | fast_hot_low_supply | 0.97964 | 1.0209 | met on the schematic |
| Band-pass Q at the Q = 3 code, within 20%, extracted core | at least 2.4, at most 3.6 | 3.1364 |  | fast_hot_low_supply | 2.9064 | 3.1364 | met on the schematic |
| Stretch: f0 moves less than 3% across the Q codes | at most 3 | 0.24419 | % | fast_slow_passives | 0.060607 | 0.24419 | met on the schematic (stretch) |
| MO-CCCA K against n IB/2IA at the Q = 0.707 code, incremental at i_x = -200 nA | at least -8, at most 8 | 2.6584 | % | fast_slow_passives | -0.5899 | 2.6584 | met on the schematic |
| MO-CCCA K against n IB/2IA at the Q = 1 code | at least -8, at most 8 | 3.7171 | % | fast_slow_passives | -0.15452 | 3.7171 | met on the schematic |
| MO-CCCA K against n IB/2IA at the Q = 3 code | at least -8, at most 8 | 3.7055 | % | fast_slow_passives | -0.22768 | 3.7055 | met on the schematic |
| MO-CCCA core headroom: how far its supply can fall below the corner's before K at -200 nA moves 1 %, least over the Q codes | at least 50 | 934.62 | mV | slow_cold_high_supply | 934.62 | 1036.3 | met on the schematic |
| Gm2/Gm1, the Q budget's ratio term | at least 0.96, at most 1.04 | 1.0352 |  | fast_hot_low_supply | 0.96568 | 1.0352 | met on the schematic |
| Front mirror incremental gain between 8 and 12 uA against 1/50 | at least -2, at most 2 | -0.089 | % | slow_cold_high_supply | -0.089 | 0.043625 | met on the schematic |
| Level shifter rising delay | at most 200 | 5.401 | ns | slow_hot | 2.971 | 5.401 | met on the schematic |
| Level shifter output while VDDA ramps with VDDD absent | at most 0.3 | 0.0020937 | V | slow_fast_passives | 0.0013504 | 0.0020937 | met on the schematic |
| Supply monitor: VDDA level at which SUPPLY_OK rises on a VDDA ramp with VDDD up, at most VDDA's lowest 3.0 V less 0.3 V | at most 2.7 | 2.1236 | V | fast_slow_passives | 1.7586 | 2.1236 | met on the schematic |
| Supply monitor: VDDA level at which SUPPLY_OK falls as VDDA falls with VDDD up | at least 0.3 | 0.53405 | V | slow_cold_high_supply | 0.53405 | 0.85458 | met on the schematic |
| Supply monitor: OFF as a share of VDDA after VDDA ramps up with VDDD absent | at least 0.9 | 1 |  | slow_cold_high_supply | 1 | 1 | met on the schematic |
| Supply monitor: OFF 20 us after VDDD arrives | at most 0.1 | 4.7687e-08 | V | fast_slow_passives | 1.4353e-11 | 4.7687e-08 | met on the schematic |
| OTA1 transconductance | at least 3.9, at most 5 | 4.0364 | uS | slow_hot | 4.0364 | 4.8441 | met on the schematic (stretch) |
| OTA2 transconductance | at least 3.9, at most 5 | 4.0975 | uS | slow_hot | 4.0975 | 4.6778 | met on the schematic (stretch) |
| OTA1 output to N2, lag at 100 kHz | at most 60 | 21.981 | mrad | slow_hot | 18.686 | 21.981 | met on the schematic (stretch) |
| OTA2 output to N1, lag at 100 kHz | at most 60 | 23.461 | mrad | slow_hot | 20.399 | 23.461 | met on the schematic (stretch) |
| C2 at the 100 kHz code from an admittance run | at least 9, at most 11.5 | 9.113 | pF | slow_fast_passives | 9.113 | 11.091 | met on the schematic (stretch) |
| VCM within 5 mV of final after EN rises, with the capacitor bank at its 50 kHz code and the node-1 trim at its Q = 0.707 code held in reset on it | at most 6 | 3.8383 | us | fast_slow_passives | 1.3601 | 3.8383 | met on the schematic |
| VCM step when the integrator reset opens at the 50 kHz code, where only the MIM, the wire and the gates stay on VCM | at most 3 | 1.945 | mV | fast_slow_passives | 1.009 | 1.945 | met on the schematic |
| VBNC within 2 mV of final after EN rises | at most 7 | 4.9883 | us | fast_slow_passives | 1.6549 | 4.9883 | met on the schematic |
| VBP within 2 mV of final after EN rises | at most 7 | 3.9583 | us | fast_slow_passives | 1.8283 | 3.9583 | met on the schematic |
| VBPC within 2 mV of final after EN rises | at most 7 | 4.7083 | us | fast_slow_passives | 4.0181 | 4.7083 | met on the schematic |
| Low-pass output mirror ratio at 0.3 uA | at least 9.9, at most 10.1 | 9.9951 |  | fast_hot_low_supply | 9.9951 | 9.9958 | met on the schematic (stretch) |
| VCM buffer loop: overshoot on a 0.3 uA load step, at the 50 kHz code in reset and at the 200 kHz and 50 kHz codes out of reset | at most 5 | 0.279 | mV | slow_fast_passives | 0.012 | 0.279 | met on the schematic |
| Damping loop with its trim, phase against K Gm1 at 50 kHz, every Q code | at least -35, at most 35 | -3.185 | mrad | slow_hot | -3.185 | 2.7055 | met on the schematic |
| Damping loop with its trim, phase against K Gm1 at 100 kHz, every Q code | at least -35, at most 35 | -6.3696 | mrad | slow_hot | -6.3696 | 5.5783 | met on the schematic |
| Damping loop with its trim, phase against K Gm1 at 200 kHz, every Q code | at least -35, at most 35 | -13.342 | mrad | slow_hot | -13.342 | 12.313 | met on the schematic |
| Damping loop with its trim, magnitude against K Gm1 at 50 kHz, every Q code | at least -3, at most 3 | -0.1742 | % | slow_hot | -0.1742 | -0.09586 | met on the schematic |
| Damping loop with its trim, magnitude against K Gm1 at 100 kHz, every Q code | at least -3, at most 3 | -0.67419 | % | slow_hot | -0.67419 | -0.38557 | met on the schematic |
| Damping loop with its trim, magnitude against K Gm1 at 200 kHz, every Q code | at least -3, at most 3 | -2.5628 | % | slow_hot | -2.5628 | -1.5788 | met on the schematic |
| Damping loop alone (core output held at VCM, OTA1 driven), largest gain over its DC value up to 3 MHz, every Q code | at most 1 | 0.18785 | dB | slow_cold_high_supply | 0.046087 | 0.18785 | met on the schematic |
| Band-pass f0 on the 50 kHz code, every Q code, 0.7 to 1.4 of nominal | at least 35, at most 70 | 40.56 | kHz | slow_hot | 40.56 | 57.416 | met on the schematic |
| Band-pass f0 on the 200 kHz code, every Q code, 0.7 to 1.4 of nominal | at least 140, at most 280 | 158.64 | kHz | slow_hot | 158.64 | 226.07 | met on the schematic |
| Band-pass Q on the 50 kHz code, Q = 0.707 code, within 20% | at least 0.5656, at most 0.8484 | 0.69367 |  | slow_cold_high_supply | 0.69367 | 0.71225 | met on the schematic |
| Band-pass Q on the 50 kHz code, Q = 1 code, within 20% | at least 0.8, at most 1.2 | 0.97728 |  | slow_cold_high_supply | 0.97728 | 1.0038 | met on the schematic |
| Band-pass Q on the 50 kHz code, Q = 3 code, within 20% | at least 2.4, at most 3.6 | 2.9173 |  | slow_cold_high_supply | 2.9173 | 3.0301 | met on the schematic |
| Band-pass Q on the 200 kHz code, Q = 0.707 code, within 20% | at least 0.5656, at most 0.8484 | 0.74272 |  | fast_hot_low_supply | 0.69799 | 0.74272 | met on the schematic |
| Band-pass Q on the 200 kHz code, Q = 1 code, within 20% | at least 0.8, at most 1.2 | 1.0653 |  | fast_hot_low_supply | 0.99109 | 1.0653 | met on the schematic |
| Band-pass Q on the 200 kHz code, Q = 3 code, within 20% | at least 2.4, at most 3.6 | 3.3801 |  | fast_hot_low_supply | 2.9023 | 3.3801 | met on the schematic |
| Band-pass over the ideal biquad of its own measured f0 and Q, above 2 f0, largest excess, every code | at most 2 | 0.0025387 | dB | fast_hot_low_supply | -0.28925 | 0.0025387 | met on the schematic |
| f0 spread across the Q codes on the 50 kHz code | at most 3 | 0.4183 | % | fast_slow_passives | 0.13365 | 0.4183 | met on the schematic (stretch) |
| f0 spread across the Q codes on the 200 kHz code | at most 3 | 1.5524 | % | slow_fast_passives | 0.60561 | 1.5524 | met on the schematic (stretch) |
| Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 0.707 code | at least 0.6716, at most 0.7423 | 0.69367 |  | slow_cold_high_supply | 0.69367 | 0.71225 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 1 code | at least 0.95, at most 1.05 | 0.97728 |  | slow_cold_high_supply | 0.97728 | 1.0038 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 50 kHz code, Q = 3 code | at least 2.85, at most 3.15 | 2.9173 |  | slow_cold_high_supply | 2.9173 | 3.0301 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 0.707 code | at least 0.6716, at most 0.7423 | 0.72168 |  | fast_hot_low_supply | 0.69446 | 0.72168 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 1 code | at least 0.95, at most 1.05 | 1.0209 |  | fast_hot_low_supply | 0.97964 | 1.0209 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 100 kHz code, Q = 3 code | at least 2.85, at most 3.15 | 3.1364 |  | fast_hot_low_supply | 2.9064 | 3.1364 | met on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 0.707 code | at least 0.6716, at most 0.7423 | 0.74272 |  | fast_hot_low_supply | 0.69799 | 0.74272 | missed on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 1 code | at least 0.95, at most 1.05 | 1.0653 |  | fast_hot_low_supply | 0.99109 | 1.0653 | missed on the schematic |
| Band-pass Q centred within 5 % of nominal at tt, 200 kHz code, Q = 3 code | at least 2.85, at most 3.15 | 3.3801 |  | fast_hot_low_supply | 2.9023 | 3.3801 | missed on the schematic |
| VCM buffer loop: overshoot past the settled level as a share of the step, 0.3 uA load steps at the 50 kHz code in reset and at the 200 kHz and 50 kHz codes out of reset | at most 20 | 5.9035 | % | slow_fast_passives | 0.17376 | 5.9035 | met on the schematic |
| Front input loop: peak of the current gain to X over its 1 kHz value, 1, 10 and 20 uA, on 5 and 10 pF photodiodes | at most 1 | 0.42084 | dB | fast_hot_low_supply | 0.024515 | 0.42084 | met on the schematic |

## Row figures at each crossing

| Row | Unit | slow_cold_high_supply | fast_hot_low_supply | slow_hot | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|---|
| bp_f0 | kHz | 94.44, 94.5, 94.49 | 102.2, 102.3, 102.2 | 80.64, 80.7, 80.63 | 113.8, 113.8, 113.6 | 84.85, 85.01, 85.06 |
| bp_q_0707 |  | 0.6945 | 0.7217 | 0.7014 | 0.714 | 0.7024 |
| bp_q_1 |  | 0.9796 | 1.021 | 0.9887 | 1.014 | 0.9871 |
| bp_q_3 |  | 2.906 | 3.136 | 2.956 | 3.098 | 2.951 |
| f0_across_q | % | 0.06061 | 0.06429 | 0.09017 | 0.2076 | 0.2442 |
| k_err_0707 | % | 0.1147 | 1.898 | 1.906 | -0.5899 | 2.658 |
| k_err_1 | % | 0.7301 | 2.781 | 2.743 | -0.1545 | 3.717 |
| k_err_3 | % | 0.6846 | 2.721 | 2.682 | -0.2277 | 3.706 |
| ia_margin | mV | 939.4, 934.6, 958.5 | 958.6, 953.8, 981.4 | 966.1, 971.9, 1036 | 941, 939.9, 981.2 | 957.1, 951.9, 979.4 |
| gm_ratio |  | 0.9657 | 1.035 | 1.015 | 0.9766 | 1.027 |
| front_gain | % | -0.089 | 0.04362 | -0.04038 | -0.089 | 0.0435 |
| ls_delay | ns | 4.954 | 3.668 | 5.401 | 4.779 | 2.971 |
| ls_powerup | V | 0.002077 | 0.001371 | 0.001812 | 0.002094 | 0.00135 |
| supmon_clear | V | 1.799, 1.799 | 1.796, 1.796 | 1.759, 1.759 | 1.799, 1.799 | 2.124, 2.124 |
| supmon_set | V | 0.534, 0.534 | 0.6702 | 0.6075 | 0.539 | 0.8546, 0.8546 |
| supmon_latch |  | 1 | 1 | 1 | 1 | 1 |
| supmon_latch_clear | V | 2.112e-11, 2.112e-11 | 3.132e-08, 3.132e-08 | 2.058e-09 | 1.435e-11, 1.435e-11 | 4.769e-08, 4.769e-08 |
| gm1 | uS | 4.844 | 4.181 | 4.036 | 4.778 | 4.235 |
| gm2 | uS | 4.678 | 4.328 | 4.097 | 4.666 | 4.348 |
| lag_ota1_n2 | mrad | 18.69 | 21.28 | 21.98 | 18.75 | 21.21 |
| lag_ota2_n1 | mrad | 20.4 | 23.38 | 23.46 | 20.41 | 23.37 |
| c2_100k | pF | 11.09 | 9.116 | 11.09 | 9.113 | 11.09 |
| vcm_settle | us | 2.83 | 1.742 | 1.898 | 1.36 | 3.838 |
| vcm_reset_step | mV | 1.343 | 1.343 | 1.009 | 1.148 | 1.945 |
| vbnc_settle | us | 4.55 | 4.639 | 1.655 | 2.024 | 4.988 |
| vbp_settle | us | 3.51 | 3.61 | 1.828 | 2.264 | 3.958 |
| vbpc_settle | us | 4.27 | 4.519 | 4.451 | 4.018 | 4.708 |
| lp_mirror_ratio |  | 9.996 | 9.995 | 9.995 | 9.996 | 9.995 |
| vcm_loop | mV | 0.017 | 0.012 | 0.073 | 0.279 | 0.064 |
| loop_phase | mrad | -2.157, -1.821, 1.343 | -0.3593, -0.4139, 2.705 | -3.185, -2.993, 0.9496 | -1.829, -1.393, 2.03 | -0.75, -0.9169, 1.929 |
| loop_phase_100k | mrad | -4.412, -3.529, 2.948 | -0.8019, -0.738, 5.578 | -6.37, -5.759, 2.293 | -3.739, -2.669, 4.321 | -1.589, -1.747, 4.022 |
| loop_phase_200k | mrad | -9.575, -6.821, 6.418 | -2.224, -0.8088, 12.31 | -13.34, -10.7, 5.978 | -8.186, -5.102, 9.12 | -3.845, -2.855, 9.174 |
| loop_mag | % | -0.09586, -0.114, -0.1232 | -0.1319, -0.15, -0.1584 | -0.142, -0.1626, -0.1742 | -0.09782, -0.1152, -0.124 | -0.1305, -0.149, -0.1578 |
| loop_mag_100k | % | -0.3856, -0.4459, -0.4679 | -0.5306, -0.6002, -0.632 | -0.5625, -0.638, -0.6742 | -0.3916, -0.4494, -0.4686 | -0.5251, -0.5962, -0.6298 |
| loop_mag_200k | % | -1.579, -1.755, -1.785 | -2.17, -2.404, -2.508 | -2.249, -2.483, -2.563 | -1.597, -1.77, -1.794 | -2.148, -2.387, -2.498 |
| loop_peaking | dB | 0.1878, 0.05929, 0.1185 | 0.1778, 0.04609, 0.07325 | 0.1786, 0.04963, 0.09779 | 0.1857, 0.05749, 0.1157 | 0.1795, 0.04675, 0.07367 |
| bp_f0_50k | kHz | 47.48, 47.58, 47.65 | 51.55, 51.64, 51.69 | 40.56, 40.65, 40.68 | 57.34, 57.41, 57.42 | 42.71, 42.83, 42.89 |
| bp_f0_200k | kHz | 188, 186.9, 186 | 202.4, 201.2, 200.2 | 160.4, 159.6, 158.6 | 226.1, 224.1, 222.6 | 168.5, 167.9, 167.5 |
| bp_q_0707_50k |  | 0.6937 | 0.7122 | 0.6993 | 0.7074 | 0.6995 |
| bp_q_1_50k |  | 0.9773 | 1.004 | 0.9838 | 1.001 | 0.9817 |
| bp_q_3_50k |  | 2.917 | 3.03 | 2.932 | 3.017 | 2.928 |
| bp_q_0707_200k |  | 0.698 | 0.7427 | 0.7075 | 0.7309 | 0.7095 |
| bp_q_1_200k |  | 0.9911 | 1.065 | 1.005 | 1.052 | 1.005 |
| bp_q_3_200k |  | 2.902 | 3.38 | 3.024 | 3.288 | 3.002 |
| stopband | dB | -0.0013, -0.006622, -0.0122, -0.005189, -0.02059, -0.04611, -0.02301, -0.08336, -0.1785 | 0.002539, 0.002068, -0.0514, -0.006677, -0.03044, -0.07772, -0.06219, -0.1739, -0.2893 | 0.0002085, -0.002713, -0.04504, -0.005426, -0.02205, -0.05747, -0.03047, -0.09939, -0.1379 | 0.0005174, -0.002602, -0.03949, -0.009407, -0.03477, -0.07376, -0.06543, -0.1389, -0.2502 | -0.0001929, -0.003952, -0.03572, -0.006039, -0.02405, -0.04769, -0.03251, -0.0818, -0.1473 |
| f0_across_q_50k | % | 0.3456 | 0.2657 | 0.2843 | 0.1337 | 0.4183 |
| f0_across_q_200k | % | 1.064 | 1.052 | 1.085 | 1.552 | 0.6056 |
| q_centre_0707_50k |  | 0.6937 | 0.7122 | 0.6993 | 0.7074 | 0.6995 |
| q_centre_1_50k |  | 0.9773 | 1.004 | 0.9838 | 1.001 | 0.9817 |
| q_centre_3_50k |  | 2.917 | 3.03 | 2.932 | 3.017 | 2.928 |
| q_centre_0707_100k |  | 0.6945 | 0.7217 | 0.7014 | 0.714 | 0.7024 |
| q_centre_1_100k |  | 0.9796 | 1.021 | 0.9887 | 1.014 | 0.9871 |
| q_centre_3_100k |  | 2.906 | 3.136 | 2.956 | 3.098 | 2.951 |
| q_centre_0707_200k |  | 0.698 | 0.7427 | 0.7075 | 0.7309 | 0.7095 |
| q_centre_1_200k |  | 0.9911 | 1.065 | 1.005 | 1.052 | 1.005 |
| q_centre_3_200k |  | 2.902 | 3.38 | 3.024 | 3.288 | 3.002 |
| vcm_loop_share | % | 0.2799 | 0.1738 | 1.222 | 5.904 | 0.8139 |
| front_loop_peak | dB | 0.05258, 0.02452, 0.3119, 0.1179, 0.05195, 0.1639 | 0.195, 0.08287, 0.06937, 0.4208, 0.1644, 0.1346 | 0.08891, 0.03786, 0.03242, 0.1946, 0.07678, 0.06407 | 0.1327, 0.05977, 0.05159, 0.2915, 0.1202, 0.1005 | 0.08234, 0.03597, 0.03154, 0.1824, 0.07348, 0.0623 |

## Bench output

Each bench's first 30 figures at each crossing, as signoff sim printed them.

```text
ac slow_cold_high_supply: f0_50_khz=47.481..47.645, q_50_0707=0.69367, stopband_excess_db=-0.17847..-0.0012997, q_50_1=0.97728, q_50_3=2.9173, f0_spread_50_pct=0.34558, f0_khz=94.442..94.5, q_0707=0.69446, q_1=0.97964, q_3=2.9064, f0_spread_pct=0.060607, f0_200_khz=185.97..187.96, q_200_0707=0.69799, q_200_1=0.99109, q_200_3=2.9023, f0_spread_200_pct=1.0639
ac fast_hot_low_supply: f0_50_khz=51.55..51.687, q_50_0707=0.71225, stopband_excess_db=-0.28925..0.0025387, q_50_1=1.0038, q_50_3=3.0301, f0_spread_50_pct=0.26571, f0_khz=102.19..102.25, q_0707=0.72168, q_1=1.0209, q_3=3.1364, f0_spread_pct=0.064288, f0_200_khz=200.25..202.37, q_200_0707=0.74272, q_200_1=1.0653, q_200_3=3.3801, f0_spread_200_pct=1.0517
ac slow_hot: f0_50_khz=40.56..40.676, q_50_0707=0.69929, stopband_excess_db=-0.13792..0.00020849, q_50_1=0.98383, q_50_3=2.9324, f0_spread_50_pct=0.28428, f0_khz=80.63..80.703, q_0707=0.70143, q_1=0.98868, q_3=2.9558, f0_spread_pct=0.090166, f0_200_khz=158.64..160.38, q_200_0707=0.70754, q_200_1=1.0054, q_200_3=3.0241, f0_spread_200_pct=1.0846
ac slow_fast_passives: f0_50_khz=57.339..57.416, q_50_0707=0.70741, stopband_excess_db=-0.2502..0.00051741, q_50_1=1.0009, q_50_3=3.0167, f0_spread_50_pct=0.13365, f0_khz=113.58..113.81, q_0707=0.71401, q_1=1.0143, q_3=3.0976, f0_spread_pct=0.20765, f0_200_khz=222.59..226.07, q_200_0707=0.73088, q_200_1=1.0519, q_200_3=3.2879, f0_spread_200_pct=1.5524
ac fast_slow_passives: f0_50_khz=42.714..42.893, q_50_0707=0.69949, stopband_excess_db=-0.14725..-0.00019288, q_50_1=0.98167, q_50_3=2.9281, f0_spread_50_pct=0.4183, f0_khz=84.853..85.061, q_0707=0.70237, q_1=0.98715, q_3=2.9505, f0_spread_pct=0.24419, f0_200_khz=167.47..168.49, q_200_0707=0.70951, q_200_1=1.0045, q_200_3=3.0021, f0_spread_200_pct=0.60561
mocca_k slow_cold_high_supply: k=0.23762..1.0011, k_err_0707_pct=0.11466, k480=0.23636..0.96329, kp100=0.23828..1.0071, ioff_na=0.1147..1.8581, ia_margin_mv=934.62..958.47, k_err_1_pct=0.73006, k_err_3_pct=0.68464
mocca_k fast_hot_low_supply: k=0.24242..1.019, k_err_0707_pct=1.8977, k480=0.23992..0.96932, kp100=0.24246..1.0237, ioff_na=-0.11973..1.6165, ia_margin_mv=953.84..981.36, k_err_1_pct=2.7805, k_err_3_pct=2.7207
mocca_k slow_hot: k=0.24233..1.0191, k_err_0707_pct=1.9062, k480=0.23995..0.9692, kp100=0.24271..1.0253, ioff_na=-0.63203..0.87494, ia_margin_mv=966.13..1036.3, k_err_1_pct=2.7433, k_err_3_pct=2.6822
mocca_k slow_fast_passives: k=0.23546..0.9941, k_err_0707_pct=-0.5899, k480=0.23425..0.95573, kp100=0.23587..0.99938, ioff_na=-0.70398..0.71089, ia_margin_mv=939.87..981.2, k_err_1_pct=-0.15452, k_err_3_pct=-0.22768
mocca_k fast_slow_passives: k=0.24474..1.0266, k_err_0707_pct=2.6584, k480=0.24215..0.97744, kp100=0.24513..1.0321, ioff_na=1.211..3.2938, ia_margin_mv=951.94..979.38, k_err_1_pct=3.7171, k_err_3_pct=3.7055
ota slow_cold_high_supply: vcm_v=1.7683, gm1_us=4.8441, gm1x_us=4.8402, gm1b_us=4.8402, gm2_us=4.6778, gm2l_us=4.6759, gm_ratio=0.96568, lag1_n2_mrad=18.686, lag1_x_mrad=19.479, lag1_bpo_mrad=19.479, lag2_n1_mrad=20.399, lag2_lpo_mrad=20.416, lag1_n2_50k_mrad=9.3434, lag1_x_50k_mrad=9.7399, lag1_bpo_50k_mrad=9.7399, lag2_n1_50k_mrad=10.2, lag2_lpo_50k_mrad=10.208, lag1_n2_200k_mrad=37.368, lag1_x_200k_mrad=38.954, lag1_bpo_200k_mrad=38.954, lag2_n1_200k_mrad=40.795, lag2_lpo_200k_mrad=40.828, rout1_n2_mohm=5169.3, rout2_n1_mohm=3225.2, vneg=-0.10548, vpos=0.1053, g0=4.6779e-06, gneg=4.3056e-06, gpos=4.3095e-06, gm2_480_ratio=0.92042 and 13 more
ota fast_hot_low_supply: vcm_v=1.4474, gm1_us=4.1806, gm1x_us=4.1768, gm1b_us=4.1768, gm2_us=4.3277, gm2l_us=4.3259, gm_ratio=1.0352, lag1_n2_mrad=21.283, lag1_x_mrad=22.203, lag1_bpo_mrad=22.203, lag2_n1_mrad=23.385, lag2_lpo_mrad=23.399, lag1_n2_50k_mrad=10.642, lag1_x_50k_mrad=11.102, lag1_bpo_50k_mrad=11.102, lag2_n1_50k_mrad=11.693, lag2_lpo_50k_mrad=11.7, lag1_n2_200k_mrad=42.559, lag1_x_200k_mrad=44.4, lag1_bpo_200k_mrad=44.4, lag2_n1_200k_mrad=46.765, lag2_lpo_200k_mrad=46.793, rout1_n2_mohm=5555.4, rout2_n1_mohm=3709.2, vneg=-0.11409, vpos=0.11375, g0=4.3277e-06, gneg=3.9776e-06, gpos=3.9912e-06, gm2_480_ratio=0.9191 and 13 more
ota slow_hot: vcm_v=1.4713, gm1_us=4.0364, gm1x_us=4.0329, gm1b_us=4.0329, gm2_us=4.0975, gm2l_us=4.0958, gm_ratio=1.0151, lag1_n2_mrad=21.981, lag1_x_mrad=22.895, lag1_bpo_mrad=22.895, lag2_n1_mrad=23.461, lag2_lpo_mrad=23.475, lag1_n2_50k_mrad=10.991, lag1_x_50k_mrad=11.448, lag1_bpo_50k_mrad=11.448, lag2_n1_50k_mrad=11.731, lag2_lpo_50k_mrad=11.738, lag1_n2_200k_mrad=43.954, lag1_x_200k_mrad=45.782, lag1_bpo_200k_mrad=45.782, lag2_n1_200k_mrad=46.917, lag2_lpo_200k_mrad=46.946, rout1_n2_mohm=5808.9, rout2_n1_mohm=3874.1, vneg=-0.12046, vpos=0.12017, g0=4.0975e-06, gneg=3.7683e-06, gpos=3.7789e-06, gm2_480_ratio=0.91967 and 13 more
ota slow_fast_passives: vcm_v=1.4851, gm1_us=4.7781, gm1x_us=4.7741, gm1b_us=4.7741, gm2_us=4.666, gm2l_us=4.664, gm_ratio=0.97655, lag1_n2_mrad=18.751, lag1_x_mrad=19.544, lag1_bpo_mrad=19.544, lag2_n1_mrad=20.413, lag2_lpo_mrad=20.429, lag1_n2_50k_mrad=9.376, lag1_x_50k_mrad=9.7723, lag1_bpo_50k_mrad=9.7723, lag2_n1_50k_mrad=10.207, lag2_lpo_50k_mrad=10.214, lag1_n2_200k_mrad=37.498, lag1_x_200k_mrad=39.084, lag1_bpo_200k_mrad=39.084, lag2_n1_200k_mrad=40.823, lag2_lpo_200k_mrad=40.854, rout1_n2_mohm=5101.2, rout2_n1_mohm=3201.2, vneg=-0.10578, vpos=0.10559, g0=4.666e-06, gneg=4.2908e-06, gpos=4.2962e-06, gm2_480_ratio=0.91958 and 13 more
ota fast_slow_passives: vcm_v=1.7144, gm1_us=4.2349, gm1x_us=4.2311, gm1b_us=4.2311, gm2_us=4.3477, gm2l_us=4.3459, gm_ratio=1.0266, lag1_n2_mrad=21.21, lag1_x_mrad=22.131, lag1_bpo_mrad=22.131, lag2_n1_mrad=23.369, lag2_lpo_mrad=23.384, lag1_n2_50k_mrad=10.605, lag1_x_50k_mrad=11.066, lag1_bpo_50k_mrad=11.066, lag2_n1_50k_mrad=11.685, lag2_lpo_50k_mrad=11.693, lag1_n2_200k_mrad=42.413, lag1_x_200k_mrad=44.255, lag1_bpo_200k_mrad=44.255, lag2_n1_200k_mrad=46.734, lag2_lpo_200k_mrad=46.764, rout1_n2_mohm=5654, rout2_n1_mohm=3745.2, vneg=-0.11353, vpos=0.11322, g0=4.3477e-06, gneg=3.9996e-06, gpos=4.0106e-06, gm2_480_ratio=0.91993 and 13 more
front slow_cold_high_supply: i1=2.0384e-08, i8=1.6037e-07, i10=2.0034e-07, i12=2.403e-07, i20=4.0009e-07, ratio_1=1.0192, ratio_10=1.0017, ratio_20=1.0002, gain_inc=0.99911, gain_inc_err_pct=-0.089, idd10=-5.2115e-07, idd_na=521.15, ipd1=1.8146, ipd20=1.8171, ipd_v=1.8146..1.8171, ix05=3.9905e-07, ix10=4.0092e-07, ratio_20_x05=0.99761, ratio_20_x10=1.0023, h1k=0.99911, h100k=1.0019, pilot_gain_rel=1.0028, f3db=5.7293e+06, peak=0.024515..0.31194, h200k=0.99072..1.0051, loop_peak_db=0.024515..0.31194, gain_200k_1u_10u=0.9889..0.99029, ix_off=1.38e-14, vipd_off=1.6786, idd_off=-5.0753e-13 and 3 more
front fast_hot_low_supply: i1=2.0359e-08, i8=1.6054e-07, i10=2.0056e-07, i12=2.4057e-07, i20=4.0055e-07, ratio_1=1.0179, ratio_10=1.0028, ratio_20=1.0014, gain_inc=1.0004, gain_inc_err_pct=0.043625, idd10=-5.1739e-07, idd_na=517.39, ipd1=1.4706, ipd20=1.4732, ipd_v=1.4706..1.4732, ix05=3.9962e-07, ix10=4.0132e-07, ratio_20_x05=0.99906, ratio_20_x10=1.0033, h1k=1.0004, h100k=1.0092, pilot_gain_rel=1.0088, f3db=3.276e+06, peak=0.069373..0.42084, h200k=1.0032..1.0191, loop_peak_db=0.069373..0.42084, gain_200k_1u_10u=0.99143..0.99333, ix_off=4.9238e-13, vipd_off=1.4178, idd_off=-6.5628e-12 and 3 more
front slow_hot: i1=2.0295e-08, i8=1.6035e-07, i10=2.0034e-07, i12=2.4032e-07, i20=4.0017e-07, ratio_1=1.0148, ratio_10=1.0017, ratio_20=1.0004, gain_inc=0.9996, gain_inc_err_pct=-0.040375, idd10=-5.158e-07, idd_na=515.8, ipd1=1.6993, ipd20=1.7019, ipd_v=1.6993..1.7019, ix05=3.9926e-07, ix10=4.0092e-07, ratio_20_x05=0.99816, ratio_20_x10=1.0023, h1k=0.9996, h100k=1.0039, pilot_gain_rel=1.0044, f3db=4.2424e+06, peak=0.03242..0.19463, h200k=0.98674..1.0079, loop_peak_db=0.03242..0.19463, gain_200k_1u_10u=0.97948..0.98319, ix_off=9.4086e-14, vipd_off=1.5984, idd_off=-8.1998e-13 and 3 more
front slow_fast_passives: i1=2.0264e-08, i8=1.6025e-07, i10=2.0022e-07, i12=2.4018e-07, i20=3.9997e-07, ratio_1=1.0132, ratio_10=1.0011, ratio_20=0.99991, gain_inc=0.99911, gain_inc_err_pct=-0.089, idd10=-5.1575e-07, idd_na=515.75, ipd1=1.8137, ipd20=1.816, ipd_v=1.8137..1.816, ix05=3.9893e-07, ix10=4.008e-07, ratio_20_x05=0.99731, ratio_20_x10=1.002, h1k=0.99911, h100k=1.0054, pilot_gain_rel=1.0063, f3db=4.3157e+06, peak=0.051593..0.29154, h200k=1.0022..1.0131, loop_peak_db=0.051593..0.29154, gain_200k_1u_10u=0.99628..1.0001, ix_off=1.38e-14, vipd_off=1.6771, idd_off=-4.2447e-13 and 3 more
front fast_slow_passives: i1=2.0479e-08, i8=1.6066e-07, i10=2.0068e-07, i12=2.4069e-07, i20=4.0067e-07, ratio_1=1.0239, ratio_10=1.0034, ratio_20=1.0017, gain_inc=1.0004, gain_inc_err_pct=0.0435, idd10=-5.2315e-07, idd_na=523.15, ipd1=1.4718, ipd20=1.4746, ipd_v=1.4718..1.4746, ix05=3.9974e-07, ix10=4.0143e-07, ratio_20_x05=0.99936, ratio_20_x10=1.0036, h1k=1.0004, h100k=1.0046, pilot_gain_rel=1.0041, f3db=4.4196e+06, peak=0.03154..0.18235, h200k=0.98757..1.0086, loop_peak_db=0.03154..0.18235, gain_200k_1u_10u=0.9813..0.98334, ix_off=4.9238e-13, vipd_off=1.4284, idd_off=-1.7313e-11 and 3 more
ls slow_cold_high_supply: tin_r=2.001e-06, tout_r=2.006e-06, tin_f=5.003e-06, tout_f=5.0086e-06, toutb_f=2.0079e-06, toutb_r=5.0074e-06, ihi=-9.4408e-13, ilo=-9.1437e-13, pout_max=0.0020774, poutb_end=3.6, fout_max=0.0023378, foutb_end=3.6, delay_up_ns=4.954, delay_down_ns=5.644, delay_outb_up_ns=6.866, delay_outb_down_ns=4.436, idd_high_na=0.00094407, idd_low_na=0.00091437, powerup_out_max_v=0.0020774, powerup_outb_v=3.6, powerup_fast_out_max_v=0.0023377, powerup_fast_outb_v=3.6
ls fast_hot_low_supply: tin_r=2.001e-06, tout_r=2.0047e-06, tin_f=5.003e-06, tout_f=5.0077e-06, toutb_f=2.0069e-06, toutb_r=5.0063e-06, ihi=-6.5253e-11, ilo=-6.43e-11, pout_max=0.0013711, poutb_end=3, fout_max=0.0016349, foutb_end=3, delay_up_ns=3.668, delay_down_ns=4.707, delay_outb_up_ns=5.89, delay_outb_down_ns=3.262, idd_high_na=0.065253, idd_low_na=0.0643, powerup_out_max_v=0.0013711, powerup_outb_v=3, powerup_fast_out_max_v=0.0016349, powerup_fast_outb_v=3
ls slow_hot: tin_r=2.001e-06, tout_r=2.0064e-06, tin_f=5.003e-06, tout_f=5.0099e-06, toutb_f=2.0094e-06, toutb_r=5.008e-06, ihi=-3.5932e-12, ilo=-3.5111e-12, pout_max=0.0018115, poutb_end=3, fout_max=0.0021412, foutb_end=3, delay_up_ns=5.401, delay_down_ns=6.901, delay_outb_up_ns=8.367, delay_outb_down_ns=5.025, idd_high_na=0.0035932, idd_low_na=0.0035111, powerup_out_max_v=0.0018115, powerup_outb_v=3, powerup_fast_out_max_v=0.0021412, powerup_fast_outb_v=3
ls slow_fast_passives: tin_r=2.001e-06, tout_r=2.0058e-06, tin_f=5.003e-06, tout_f=5.0087e-06, toutb_f=2.0077e-06, toutb_r=5.0075e-06, ihi=-7.566e-13, ilo=-7.2919e-13, pout_max=0.0020937, poutb_end=3, fout_max=0.0023578, foutb_end=3, delay_up_ns=4.779, delay_down_ns=5.667, delay_outb_up_ns=6.728, delay_outb_down_ns=4.462, idd_high_na=0.0007566, idd_low_na=0.00072919, powerup_out_max_v=0.0020937, powerup_outb_v=3, powerup_fast_out_max_v=0.0023578, powerup_fast_outb_v=3
ls fast_slow_passives: tin_r=2.001e-06, tout_r=2.004e-06, tin_f=5.003e-06, tout_f=5.007e-06, toutb_f=2.0061e-06, toutb_r=5.0056e-06, ihi=-9.624e-11, ilo=-9.4151e-11, pout_max=0.0013504, poutb_end=3.6, fout_max=0.0016305, foutb_end=3.6, delay_up_ns=2.971, delay_down_ns=4.02, delay_outb_up_ns=5.113, delay_outb_down_ns=2.581, idd_high_na=0.09624, idd_low_na=0.094151, powerup_out_max_v=0.0013504, powerup_outb_v=3.6, powerup_fast_out_max_v=0.0016305, powerup_fast_outb_v=3.6
supmon slow_cold_high_supply: t_clear=5.4971e-05, t_set=0.00019017, clear_v=1.7989..1.7989, set_v=0.53405..0.53405, hysteresis_v=1.2649, iddd_up=-1.5713e-12, iddd_absent=-5.6496e-12, iddd_up_na=0.0015713, iddd_absent_na=0.0056496, off_absent_v=3.6, vdda_absent_v=3.6, off_back_v=2.1118e-11..2.1118e-11, sok_back_v=1.08, off_absent=1
supmon fast_hot_low_supply: t_clear=6.4867e-05, t_set=0.00018266, clear_v=1.796..1.796, set_v=0.67018, hysteresis_v=1.1258, iddd_up=-5.857e-10, iddd_absent=-8.8418e-10, iddd_up_na=0.5857, iddd_absent_na=0.88418, off_absent_v=3, vdda_absent_v=3, off_back_v=3.132e-08..3.132e-08, sok_back_v=1.08..1.08, off_absent=1
supmon slow_hot: t_clear=6.362e-05, t_set=0.00018475, clear_v=1.7586..1.7586, set_v=0.60745, hysteresis_v=1.1511, iddd_up=-8.6022e-12, iddd_absent=-1.4853e-11, iddd_up_na=0.0086022, iddd_absent_na=0.014853, off_absent_v=3, vdda_absent_v=3, off_back_v=2.0583e-09, sok_back_v=1.08, off_absent=1
supmon slow_fast_passives: t_clear=6.4955e-05, t_set=0.00018703, clear_v=1.7986..1.7986, set_v=0.53899, hysteresis_v=1.2596, iddd_up=-1.9478e-12, iddd_absent=-5.6496e-12, iddd_up_na=0.0019478, iddd_absent_na=0.0056496, off_absent_v=3, vdda_absent_v=3, off_back_v=1.4353e-11..1.4353e-11, sok_back_v=1.08, off_absent=1
supmon fast_slow_passives: t_clear=6.3989e-05, t_set=0.00018126, clear_v=2.1236..2.1236, set_v=0.85458..0.85458, hysteresis_v=1.269, iddd_up=-6.9815e-10, iddd_absent=-1.1543e-09, iddd_up_na=0.69815, iddd_absent_na=1.1543, off_absent_v=3.6, vdda_absent_v=3.6, off_back_v=4.7687e-08..4.7687e-08, sok_back_v=1.32..1.32, off_absent=1
capbank slow_cold_high_supply: c1_100k_pf=5.6377, c2_100k_pf=11.087, rc2_100k_ns=74.235, c1_50k_pf=11.237, c2_50k_pf=22.135, rc2_50k_ns=74.699, c1_200k_pf=2.8383, c2_200k_pf=5.5632, rc2_200k_ns=73.31, rst_ron_ohm=240, l1=-8.8363e-14, l2=-1.7999e-13, leak_n1_pa=0.088363, leak_n2_pa=0.17999
capbank fast_hot_low_supply: c1_100k_pf=4.6425, c2_100k_pf=9.1164, rc2_100k_ns=50.678, c1_50k_pf=9.2501, c2_50k_pf=18.198, rc2_50k_ns=51.223, c1_200k_pf=2.3387, c2_200k_pf=4.5758, rc2_200k_ns=49.594, rst_ron_ohm=395.86, l1=1.9428e-12, l2=1.8309e-12, leak_n1_pa=1.9428, leak_n2_pa=1.8309
capbank slow_hot: c1_100k_pf=5.6401, c2_100k_pf=11.09, rc2_100k_ns=76.093, c1_50k_pf=11.24, c2_50k_pf=22.139, rc2_50k_ns=77.047, c1_200k_pf=2.84, c2_200k_pf=5.5653, rc2_200k_ns=74.196, rst_ron_ohm=591.49, l1=1.4034e-12, l2=1.2952e-12, leak_n1_pa=1.4034, leak_n2_pa=1.2952
capbank slow_fast_passives: c1_100k_pf=4.6401, c2_100k_pf=9.113, rc2_100k_ns=50.291, c1_50k_pf=9.2411, c2_50k_pf=18.187, rc2_50k_ns=50.951, c1_200k_pf=2.3396, c2_200k_pf=4.5763, rc2_200k_ns=48.979, rst_ron_ohm=487.6, l1=-8.5593e-14, l2=-1.7931e-13, leak_n1_pa=0.085593, leak_n2_pa=0.17931
capbank fast_slow_passives: c1_100k_pf=5.6407, c2_100k_pf=11.091, rc2_100k_ns=75.142, c1_50k_pf=11.247, c2_50k_pf=22.147, rc2_50k_ns=75.593, c1_200k_pf=2.8375, c2_200k_pf=5.5628, rc2_200k_ns=74.244, rst_ron_ohm=243.96, l1=8.1477e-12, l2=8.0567e-12, leak_n1_pa=8.1477, leak_n2_pa=8.0567
bias slow_cold_high_supply: idd_off=-1.1164e-11, idd_on=-2.7286e-06, iref_off_v=0.78498, inout=-5.8466e-06, ipout=4.0382e-06, vbn_v=0.78498, vbnc_v=1.0047..1.0047, vbp_v=2.6158, vbpc_v=2.3714, vcm_v=1.7684, vref_v=1.7667, vbnc_off=4.7755e-11, vbp_off=3.6, vcm_off_v=1.1709e-10..1.1709e-10, ndrain=0.25677, pdrain=3.3166, idd_on_ua=2.7286, idd_off_na=0.011165, iunit_n_ua=-0.097444, iunit_p_ua=-0.10096, vbp_drop_v=0.98418, vbpc_drop_v=1.2286, n_unit_vds_v=0.25677, p_unit_vsd_v=0.28335, vcm_rst_lo=1.767, vcm_rst_hi=1.7684, s2a=1.7622, s2b=1.7682, m2a=1.7621, m2b=1.7682 and 26 more
bias fast_hot_low_supply: idd_off=-1.2371e-10, idd_on=-2.747e-06, iref_off_v=0.63166..0.63166, inout=-5.8888e-06, ipout=4.0348e-06, vbn_v=0.63166..0.63166, vbnc_v=0.86569..0.86569, vbp_v=2.1729, vbpc_v=1.8999, vcm_v=1.4475..1.4475, vref_v=1.4458, vbnc_off=8.1554e-08, vbp_off=3, vcm_off_v=2.9717e-07..2.9717e-07, ndrain=0.26922, pdrain=2.6798, idd_on_ua=2.747, idd_off_na=0.12371, iunit_n_ua=-0.098147, iunit_p_ua=-0.10087, vbp_drop_v=0.82715, vbpc_drop_v=1.1001, n_unit_vds_v=0.26922, p_unit_vsd_v=0.32017, vcm_rst_lo=1.4461, vcm_rst_hi=1.4475, s2a=1.4406, s2b=1.4474, m2a=1.4406, m2b=1.4474 and 26 more
bias slow_hot: idd_off=-1.636e-11, idd_on=-2.6105e-06, iref_off_v=0.72899..0.72899, inout=-5.8758e-06, ipout=4.0168e-06, vbn_v=0.72899..0.72899, vbnc_v=0.97318..0.97318, vbp_v=2.0634, vbpc_v=1.7785, vcm_v=1.4713..1.4713, vref_v=1.4702, vbnc_off=2.4559e-09, vbp_off=3, vcm_off_v=6.2695e-08..6.2695e-08, ndrain=0.27841, pdrain=2.6748, idd_on_ua=2.6105, idd_off_na=0.01636, iunit_n_ua=-0.09793, iunit_p_ua=-0.10042, vbp_drop_v=0.9366, vbpc_drop_v=1.2215, n_unit_vds_v=0.27842, p_unit_vsd_v=0.3252, vcm_rst_lo=1.4703, vcm_rst_hi=1.4713, s2a=1.4653, s2b=1.4712, m2a=1.4653, m2b=1.4712 and 26 more
bias slow_fast_passives: idd_off=-9.2105e-12, idd_on=-2.571e-06, iref_off_v=0.78498, inout=-5.8463e-06, ipout=4.0165e-06, vbn_v=0.78498, vbnc_v=1.0037..1.0037, vbp_v=2.0166, vbpc_v=1.773, vcm_v=1.4851..1.4851, vref_v=1.4841, vbnc_off=1.0389e-11, vbp_off=3, vcm_off_v=5.6366e-11..5.6366e-11, ndrain=0.25603, pdrain=2.7176, idd_on_ua=2.571, idd_off_na=0.0092105, iunit_n_ua=-0.097438, iunit_p_ua=-0.10041, vbp_drop_v=0.98344, vbpc_drop_v=1.227, n_unit_vds_v=0.25603, p_unit_vsd_v=0.28238, vcm_rst_lo=1.4839, vcm_rst_hi=1.4851, s2a=1.4803, s2b=1.485, m2a=1.4803, m2b=1.485 and 26 more
bias fast_slow_passives: idd_off=-2.2793e-10, idd_on=-3.0837e-06, iref_off_v=0.63166..0.63166, inout=-5.8892e-06, ipout=4.0563e-06, vbn_v=0.63166..0.63166, vbnc_v=0.86671..0.86671, vbp_v=2.772, vbpc_v=2.4983, vcm_v=1.7145..1.7145, vref_v=1.712, vbnc_off=1.8622e-07, vbp_off=3.6, vcm_off_v=4.6536e-07..4.6536e-07, ndrain=0.27001, pdrain=3.2788, idd_on_ua=3.0837, idd_off_na=0.22793, iunit_n_ua=-0.098153, iunit_p_ua=-0.10141, vbp_drop_v=0.82796, vbpc_drop_v=1.1017, n_unit_vds_v=0.27001, p_unit_vsd_v=0.32117, vcm_rst_lo=1.7125, vcm_rst_hi=1.7145, s2a=1.7062, s2b=1.7141, m2a=1.7061, m2b=1.7141 and 26 more
outmirror slow_cold_high_supply: io1=1.0014e-06, io3=2.9987e-06, io6=5.9903e-06, vin6=0.95445, ratio_01=10.014, ratio_03=9.9958, ratio_06=9.9838, bp_ratio_03=9.956, lp_offset_out_ua=3.0111, bp_offset_out_ua=2.0065, out_off_na=4.5206e-05, lp_pole=1.989e+05, bp_pole=2.5441e+06, lp_pole_khz=198.9, bp_pole_khz=2544.1, on_supply=-4.0553e-07, off_supply=-9.4681e-06, idd_ua=0.40553, idd_off_ua=9.4681
outmirror fast_hot_low_supply: io1=1.0015e-06, io3=2.9985e-06, io6=5.988e-06, vin6=0.81478, ratio_01=10.015, ratio_03=9.9951, ratio_06=9.98, bp_ratio_03=9.9472, lp_offset_out_ua=3.0033, bp_offset_out_ua=2.0009, out_off_na=0.00012662, lp_pole=1.7799e+05, bp_pole=2.266e+06, lp_pole_khz=177.99, bp_pole_khz=2266, on_supply=-4.0468e-07, off_supply=-9.4507e-06, idd_ua=0.40468, idd_off_ua=9.4507
outmirror slow_hot: io1=1.0014e-06, io3=2.9986e-06, io6=5.9894e-06, vin6=0.92144, ratio_01=10.014, ratio_03=9.9954, ratio_06=9.9823, bp_ratio_03=9.9521, lp_offset_out_ua=2.9902, bp_offset_out_ua=1.9925, out_off_na=0.0001928, lp_pole=1.7945e+05, bp_pole=2.2752e+06, lp_pole_khz=179.45, bp_pole_khz=2275.2, on_supply=-4.0289e-07, off_supply=-9.424e-06, idd_ua=0.40289, idd_off_ua=9.424
outmirror slow_fast_passives: io1=1.0014e-06, io3=2.9987e-06, io6=5.9902e-06, vin6=0.95445, ratio_01=10.014, ratio_03=9.9957, ratio_06=9.9837, bp_ratio_03=9.9558, lp_offset_out_ua=2.9951, bp_offset_out_ua=1.9958, out_off_na=4.5711e-05, lp_pole=1.989e+05, bp_pole=2.5441e+06, lp_pole_khz=198.9, bp_pole_khz=2544.1, on_supply=-4.0337e-07, off_supply=-9.4316e-06, idd_ua=0.40337, idd_off_ua=9.4316
outmirror fast_slow_passives: io1=1.0015e-06, io3=2.9986e-06, io6=5.9881e-06, vin6=0.81478, ratio_01=10.015, ratio_03=9.9952, ratio_06=9.9802, bp_ratio_03=9.9475, lp_offset_out_ua=3.0192, bp_offset_out_ua=2.0115, out_off_na=0.00012611, lp_pole=1.7799e+05, bp_pole=2.266e+06, lp_pole_khz=177.99, bp_pole_khz=2266, on_supply=-4.0682e-07, off_supply=-9.4856e-06, idd_ua=0.40682, idd_off_ua=9.4856
loop slow_cold_high_supply: ph50=-0.0021573..0.0013432, ph100=-0.0044122..0.0029482, ph200=-0.0095752..0.0064183, m50=0.99877..0.99904, m100=0.99532..0.99614, m200=0.98215..0.98421, lag100=-0.090113..-0.069107, yim1=6.5845e-07..3.8919e-06, k_gm1_us=1.1514..4.8483, delay_ns=109.99..143.42, ph_50k_mrad=-2.1573..1.3432, ph_100k_mrad=-4.4122..2.9482, ph_200k_mrad=-9.5752..6.4183, mag_50k_pct=-0.12317..-0.09586, mag_100k_pct=-0.46793..-0.38557, mag_200k_pct=-1.7854..-1.5788, lmax=1.0068..1.0219, lph50=-0.049907..-0.04874, lph100=-0.099661..-0.097451, lph200=-0.19955..-0.19529, lm50=1..1.0003, lm100=1.0003..1.001, lm200=1.0014..1.0039, lone_ph_50k_mrad=-49.907..-48.74, lone_ph_100k_mrad=-99.661..-97.451, lone_ph_200k_mrad=-199.55..-195.29, lone_mag_50k_pct=0.0009..0.0259, lone_mag_100k_pct=0.0267..0.1026, lone_mag_200k_pct=0.1422..0.3946, lim1=1.0097e-06..4.3219e-06 and 2 more
loop fast_hot_low_supply: ph50=-0.00041386..0.0027055, ph100=-0.0008019..0.0055783, ph200=-0.0022239..0.012313, m50=0.99842..0.99868, m100=0.99368..0.99469, m200=0.97492..0.9783, lag100=-0.1039..-0.080878, yim1=5.8642e-07..3.5615e-06, k_gm1_us=1.0139..4.258, delay_ns=128.72..165.36, ph_50k_mrad=-0.41386..2.7055, ph_100k_mrad=-0.8019..5.5783, ph_200k_mrad=-2.2239..12.313, mag_50k_pct=-0.15843..-0.13189, mag_100k_pct=-0.63201..-0.53063, mag_200k_pct=-2.5081..-2.1703, lmax=1.0053..1.0207, lph50=-0.057716..-0.056341, lph100=-0.11546..-0.11274, lph200=-0.23129..-0.22603, lm50=1.0001..1.0003, lm100=1.0003..1.0012, lm200=1.0014..1.0045, lone_ph_50k_mrad=-57.716..-56.341, lone_ph_100k_mrad=-115.46..-112.74, lone_ph_200k_mrad=-231.29..-226.03, lone_mag_50k_pct=0.0072..0.0298, lone_mag_100k_pct=0.0306..0.118, lone_mag_200k_pct=0.1352..0.4542, lim1=9.3621e-07..3.993e-06 and 2 more
loop slow_hot: ph50=-0.003185..0.00094965, ph100=-0.0063696..0.0022933, ph200=-0.013342..0.0059781, m50=0.99826..0.99858, m100=0.99326..0.99437, m200=0.97437..0.97751, lag100=-0.1056..-0.081142, yim1=5.5999e-07..3.4404e-06, k_gm1_us=0.97879..4.1125, delay_ns=129.14..168.07, ph_50k_mrad=-3.185..0.94965, ph_100k_mrad=-6.3696..2.2933, ph_200k_mrad=-13.342..5.9781, mag_50k_pct=-0.1742..-0.14199, mag_100k_pct=-0.67419..-0.56255, mag_200k_pct=-2.5628..-2.2494, lmax=1.0057..1.0208, lph50=-0.058719..-0.057331, lph100=-0.11724..-0.11458, lph200=-0.23447..-0.22943, lm50=0.99998..1.0003, lm100=1.0001..1.0011, lm200=1.0012..1.0045, lone_ph_50k_mrad=-58.719..-57.331, lone_ph_100k_mrad=-117.24..-114.58, lone_ph_200k_mrad=-234.47..-229.43, lone_mag_50k_pct=-0.00243..0.025, lone_mag_100k_pct=0.01..0.1064, lone_mag_200k_pct=0.1233..0.4526, lim1=9.1253e-07..3.8707e-06 and 2 more
loop slow_fast_passives: ph50=-0.0018294..0.0020305, ph100=-0.0037386..0.0043214, ph200=-0.0081859..0.0091201, m50=0.99876..0.99902, m100=0.99531..0.99608, m200=0.98206..0.98403, lag100=-0.090358..-0.068728, yim1=6.3637e-07..3.8095e-06, k_gm1_us=1.1256..4.7488, delay_ns=109.38..143.81, ph_50k_mrad=-1.8294..2.0305, ph_100k_mrad=-3.7386..4.3214, ph_200k_mrad=-8.1859..9.1201, mag_50k_pct=-0.12397..-0.09782, mag_100k_pct=-0.46862..-0.39161, mag_200k_pct=-1.7939..-1.5972, lmax=1.0066..1.0216, lph50=-0.050114..-0.048966, lph100=-0.10008..-0.097902, lph200=-0.20047..-0.19623, lm50=1..1.0002, lm100=1.0003..1.001, lm200=1.0014..1.0039, lone_ph_50k_mrad=-50.114..-48.966, lone_ph_100k_mrad=-100.08..-97.902, lone_ph_200k_mrad=-200.47..-196.22, lone_mag_50k_pct=0.001..0.0249, lone_mag_100k_pct=0.0274..0.1003, lone_mag_200k_pct=0.1433..0.3912, lim1=9.8861e-07..4.2395e-06 and 2 more
loop fast_slow_passives: ph50=-0.00091693..0.0019285, ph100=-0.001747..0.004022, ph200=-0.0038452..0.0091742, m50=0.99842..0.9987, m100=0.9937..0.99475, m200=0.97502..0.97852, lag100=-0.10364..-0.081322, yim1=6.0789e-07..3.6411e-06, k_gm1_us=1.0368..4.3453, delay_ns=129.43..164.94, ph_50k_mrad=-0.91693..1.9285, ph_100k_mrad=-1.747..4.022, ph_200k_mrad=-3.8452..9.1742, mag_50k_pct=-0.15779..-0.13049, mag_100k_pct=-0.62982..-0.52506, mag_200k_pct=-2.4978..-2.1483, lmax=1.0054..1.0209, lph50=-0.057508..-0.056111, lph100=-0.11504..-0.11228, lph200=-0.23042..-0.22509, lm50=1.0001..1.0003, lm100=1.0003..1.0012, lm200=1.0013..1.0046, lone_ph_50k_mrad=-57.508..-56.111, lone_ph_100k_mrad=-115.04..-112.28, lone_ph_200k_mrad=-230.42..-225.09, lone_mag_50k_pct=0.0068..0.03, lone_mag_100k_pct=0.0287..0.1189, lone_mag_200k_pct=0.1333..0.4568, lim1=9.568e-07..4.0723e-06 and 2 more
row bp_f0, met on the schematic: 80.6298 kHz (at least 70, at most 140) at slow_hot; 15 values from 80.63 to 113.81
row bp_q_0707, met on the schematic: 0.721682 (at least 0.5656, at most 0.8484) at fast_hot_low_supply; 5 values from 0.69446 to 0.72168
row bp_q_1, met on the schematic: 1.02088 (at least 0.8, at most 1.2) at fast_hot_low_supply; 5 values from 0.97964 to 1.0209
row bp_q_3, met on the schematic: 3.13639 (at least 2.4, at most 3.6) at fast_hot_low_supply; 5 values from 2.9064 to 3.1364
row f0_across_q, met on the schematic: 0.244193 % (at most 3) at fast_slow_passives; 5 values from 0.060607 to 0.24419
row k_err_0707, met on the schematic: 2.65836 % (at least -8, at most 8) at fast_slow_passives; 5 values from -0.5899 to 2.6584
row k_err_1, met on the schematic: 3.71712 % (at least -8, at most 8) at fast_slow_passives; 5 values from -0.15452 to 3.7171
row k_err_3, met on the schematic: 3.70554 % (at least -8, at most 8) at fast_slow_passives; 5 values from -0.22768 to 3.7055
row ia_margin, met on the schematic: 934.621 mV (at least 50) at slow_cold_high_supply; 15 values from 934.62 to 1036.3
row gm_ratio, met on the schematic: 1.035183 (at least 0.96, at most 1.04) at fast_hot_low_supply; 5 values from 0.96568 to 1.0352
row front_gain, met on the schematic: -0.089 % (at least -2, at most 2) at slow_cold_high_supply; 5 values from -0.089 to 0.043625
row ls_delay, met on the schematic: 5.401 ns (at most 200) at slow_hot; 5 values from 2.971 to 5.401
row ls_powerup, met on the schematic: 0.00209366 V (at most 0.3) at slow_fast_passives; 5 values from 0.0013504 to 0.0020937
row supmon_clear, met on the schematic: 2.123591 V (at most 2.7) at fast_slow_passives; 10 values from 1.7586 to 2.1236
row supmon_set, met on the schematic: 0.534049 V (at least 0.3) at slow_cold_high_supply; 7 values from 0.53405 to 0.85458
row supmon_latch, met on the schematic: 1 (at least 0.9) at slow_cold_high_supply; 5 values from 1 to 1
row supmon_latch_clear, met on the schematic: 4.76868e-08 V (at most 0.1) at fast_slow_passives; 9 values from 1.4353e-11 to 4.7687e-08
row gm1, met on the schematic: 4.036386 uS (at least 3.9, at most 5) at slow_hot; 5 values from 4.0364 to 4.8441
row gm2, met on the schematic: 4.097454 uS (at least 3.9, at most 5) at slow_hot; 5 values from 4.0975 to 4.6778
row lag_ota1_n2, met on the schematic: 21.98059 mrad (at most 60) at slow_hot; 5 values from 18.686 to 21.981
row lag_ota2_n1, met on the schematic: 23.46124 mrad (at most 60) at slow_hot; 5 values from 20.399 to 23.461
row c2_100k, met on the schematic: 9.113043 pF (at least 9, at most 11.5) at slow_fast_passives; 5 values from 9.113 to 11.091
row vcm_settle, met on the schematic: 3.83827 us (at most 6) at fast_slow_passives; 5 values from 1.3601 to 3.8383
row vcm_reset_step, met on the schematic: 1.945 mV (at most 3) at fast_slow_passives; 5 values from 1.009 to 1.945
row vbnc_settle, met on the schematic: 4.98827 us (at most 7) at fast_slow_passives; 5 values from 1.6549 to 4.9883
row vbp_settle, met on the schematic: 3.95827 us (at most 7) at fast_slow_passives; 5 values from 1.8283 to 3.9583
row vbpc_settle, met on the schematic: 4.70827 us (at most 7) at fast_slow_passives; 5 values from 4.0181 to 4.7083
row lp_mirror_ratio, met on the schematic: 9.995133 (at least 9.9, at most 10.1) at fast_hot_low_supply; 5 values from 9.9951 to 9.9958
row vcm_loop, met on the schematic: 0.279 mV (at most 5) at slow_fast_passives; 5 values from 0.012 to 0.279
row loop_phase, met on the schematic: -3.18503 mrad (at least -35, at most 35) at slow_hot; 15 values from -3.185 to 2.7055
row loop_phase_100k, met on the schematic: -6.3696 mrad (at least -35, at most 35) at slow_hot; 15 values from -6.3696 to 5.5783
row loop_phase_200k, met on the schematic: -13.3417 mrad (at least -35, at most 35) at slow_hot; 15 values from -13.342 to 12.313
row loop_mag, met on the schematic: -0.1742 % (at least -3, at most 3) at slow_hot; 15 values from -0.1742 to -0.09586
row loop_mag_100k, met on the schematic: -0.67419 % (at least -3, at most 3) at slow_hot; 15 values from -0.67419 to -0.38557
row loop_mag_200k, met on the schematic: -2.56281 % (at least -3, at most 3) at slow_hot; 15 values from -2.5628 to -1.5788
row loop_peaking, met on the schematic: 0.187845 dB (at most 1) at slow_cold_high_supply; 15 values from 0.046087 to 0.18785
row bp_f0_50k, met on the schematic: 40.5603 kHz (at least 35, at most 70) at slow_hot; 15 values from 40.56 to 57.416
row bp_f0_200k, met on the schematic: 158.644 kHz (at least 140, at most 280) at slow_hot; 15 values from 158.64 to 226.07
row bp_q_0707_50k, met on the schematic: 0.693673 (at least 0.5656, at most 0.8484) at slow_cold_high_supply; 5 values from 0.69367 to 0.71225
row bp_q_1_50k, met on the schematic: 0.977281 (at least 0.8, at most 1.2) at slow_cold_high_supply; 5 values from 0.97728 to 1.0038
row bp_q_3_50k, met on the schematic: 2.91725 (at least 2.4, at most 3.6) at slow_cold_high_supply; 5 values from 2.9173 to 3.0301
row bp_q_0707_200k, met on the schematic: 0.742723 (at least 0.5656, at most 0.8484) at fast_hot_low_supply; 5 values from 0.69799 to 0.74272
row bp_q_1_200k, met on the schematic: 1.06526 (at least 0.8, at most 1.2) at fast_hot_low_supply; 5 values from 0.99109 to 1.0653
row bp_q_3_200k, met on the schematic: 3.38014 (at least 2.4, at most 3.6) at fast_hot_low_supply; 5 values from 2.9023 to 3.3801
row stopband, met on the schematic: 0.00253873 dB (at most 2) at fast_hot_low_supply; 45 values from -0.28925 to 0.0025387
row f0_across_q_50k, met on the schematic: 0.418298 % (at most 3) at fast_slow_passives; 5 values from 0.13365 to 0.4183
row f0_across_q_200k, met on the schematic: 1.55237 % (at most 3) at slow_fast_passives; 5 values from 0.60561 to 1.5524
row q_centre_0707_50k, met on the schematic: 0.693673 (at least 0.6716, at most 0.7423) at slow_cold_high_supply; 5 values from 0.69367 to 0.71225
row q_centre_1_50k, met on the schematic: 0.977281 (at least 0.95, at most 1.05) at slow_cold_high_supply; 5 values from 0.97728 to 1.0038
row q_centre_3_50k, met on the schematic: 2.91725 (at least 2.85, at most 3.15) at slow_cold_high_supply; 5 values from 2.9173 to 3.0301
row q_centre_0707_100k, met on the schematic: 0.721682 (at least 0.6716, at most 0.7423) at fast_hot_low_supply; 5 values from 0.69446 to 0.72168
row q_centre_1_100k, met on the schematic: 1.02088 (at least 0.95, at most 1.05) at fast_hot_low_supply; 5 values from 0.97964 to 1.0209
row q_centre_3_100k, met on the schematic: 3.13639 (at least 2.85, at most 3.15) at fast_hot_low_supply; 5 values from 2.9064 to 3.1364
row q_centre_0707_200k, missed on the schematic: 0.742723 (at least 0.6716, at most 0.7423) at fast_hot_low_supply; 5 values from 0.69799 to 0.74272, 1 outside
row q_centre_1_200k, missed on the schematic: 1.06526 (at least 0.95, at most 1.05) at fast_hot_low_supply; 5 values from 0.99109 to 1.0653, 2 outside
row q_centre_3_200k, missed on the schematic: 3.38014 (at least 2.85, at most 3.15) at fast_hot_low_supply; 5 values from 2.9023 to 3.3801, 2 outside
row vcm_loop_share, met on the schematic: 5.90351 % (at most 20) at slow_fast_passives; 5 values from 0.17376 to 5.9035
row front_loop_peak, met on the schematic: 0.420836 dB (at most 1) at fast_hot_low_supply; 30 values from 0.024515 to 0.42084
Not a sign-off. Schematic of ammof_bias, ammof_front, ammof_capbank, ammof_ctrim, ammof_ls and 6 more; runs in build/crossings/spec
```
