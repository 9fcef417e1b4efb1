# Crossings

The block benches and the analog top's ac bench are run once at the crossings of the specification's
supply, temperature and passive ranges, outside CI. The benches and rows are those of the sign-off
configuration, and every figure comes from the schematic netlists. `make crossings` makes the run
with `signoff sim` and writes this file, so the record below is that of the last run.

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

The run was made on commit 5a8c81f6fcb547da832e02ee04ff758c3060d51e with a clean worktree, by `signoff sim signoff/crossings/ammof_crossings.toml front bias ls ota mocca_k capbank outmirror ac --corner slow_cold_high_supply,fast_hot_low_supply,slow_hot,slow_fast_passives,fast_slow_passives -j 2 --out build/crossings`.
signoff sim exited with status 1, so a run failed or a binding row was missed.

## Misses and failures

- row f0_across_q, missed on the schematic: 8.15891 % (at most 3) at fast_hot_low_supply; 5 values from 1.7309 to 8.1589, 4 outside (stretch row, gates nothing)
- row gm_ratio, missed on the schematic: 0.957521 (at least 0.96, at most 1.04) at slow_cold_high_supply; 5 values from 0.95752 to 1.0262, 1 outside
- row vcm_settle, missed on the schematic: 6.27945 us (at most 6) at slow_fast_passives; 5 values from 3.8586 to 6.2794, 1 outside
- row vcm_reset_step, missed on the schematic: 3.151 mV (at most 3) at fast_slow_passives; 5 values from 1.099 to 3.151, 1 outside

## Rows over the crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-pass f0 at every Q code, extracted core | at least 70, at most 140 | 81.293 | kHz | slow_hot | 81.293 | 122.44 | met on the schematic |
| Band-pass Q at the Q = 0.707 code, within 20%, extracted core | at least 0.5656, at most 0.8484 | 0.58894 |  | fast_hot_low_supply | 0.58894 | 0.61737 | met on the schematic |
| Band-pass Q at the Q = 1 code, within 20%, extracted core | at least 0.8, at most 1.2 | 0.90275 |  | fast_slow_passives | 0.90275 | 0.9122 | met on the schematic |
| Band-pass Q at the Q = 3 code, within 20%, extracted core | at least 2.4, at most 3.6 | 2.7255 |  | slow_cold_high_supply | 2.7255 | 3.017 | met on the schematic |
| Stretch: f0 moves less than 3% across the Q codes | at most 3 | 8.1589 | % | fast_hot_low_supply | 1.7309 | 8.1589 | missed on the schematic (stretch) |
| MO-CCCA K against n IB/2IA at the Q = 0.707 code, incremental at i_x = -200 nA | at least -8, at most 8 | 1.7325 | % | fast_slow_passives | -1.3544 | 1.7325 | met on the schematic |
| MO-CCCA K against n IB/2IA at the Q = 1 code | at least -8, at most 8 | 2.5853 | % | fast_slow_passives | -1.0063 | 2.5853 | met on the schematic |
| MO-CCCA K against n IB/2IA at the Q = 3 code | at least -8, at most 8 | 2.4705 | % | fast_slow_passives | -1.1442 | 2.4705 | met on the schematic |
| IA source and its cascode: least Vds above Vdsat over the Q codes | at least 50 | 158.84 | mV | slow_hot | 158.84 | 171.72 | met on the schematic |
| Gm2/Gm1, the Q budget's ratio term | at least 0.96, at most 1.04 | 0.95752 |  | slow_cold_high_supply | 0.95752 | 1.0262 | missed on the schematic |
| Front mirror incremental gain between 8 and 12 uA against 1/50 | at least -2, at most 2 | -0.097375 | % | slow_cold_high_supply | -0.097375 | 0.0345 | met on the schematic |
| Level shifter rising delay | at most 200 | 5.378 | ns | slow_hot | 2.965 | 5.378 | met on the schematic |
| Level shifter output while VDDA ramps with VDDD absent | at most 0.3 | 0.002073 | V | slow_fast_passives | 0.0013329 | 0.002073 | met on the schematic |
| OTA1 transconductance | at least 3.9, at most 5 | 4.0338 | uS | slow_hot | 4.0338 | 4.8413 | met on the schematic (stretch) |
| OTA2 transconductance | at least 3.9, at most 5 | 4.0579 | uS | slow_hot | 4.0579 | 4.6357 | met on the schematic (stretch) |
| OTA1 output to N2, lag at 100 kHz | at most 60 | 37.081 | mrad | slow_hot | 31.637 | 37.081 | met on the schematic (stretch) |
| OTA2 output to N1, lag at 100 kHz | at most 60 | 23.453 | mrad | slow_hot | 20.391 | 23.453 | met on the schematic (stretch) |
| MO-CCCA bandwidth from X to N1 at the Q = 0.707 code | at least 2 | 2.1931 | MHz | fast_hot_low_supply | 2.1931 | 2.568 | met on the schematic (stretch) |
| C2 at the 100 kHz code from an admittance run | at least 9, at most 11.5 | 9.1091 | pF | slow_fast_passives | 9.1091 | 11.069 | met on the schematic (stretch) |
| VCM within 5 mV of final after EN rises, with the capacitor bank at its 50 kHz code held in reset on it | at most 6 | 6.2794 | us | slow_fast_passives | 3.8586 | 6.2794 | missed on the schematic |
| VCM step when the integrator reset opens | at most 3 | 3.151 | mV | fast_slow_passives | 1.099 | 3.151 | missed on the schematic |
| VBNC within 2 mV of final after EN rises | at most 7 | 4.9532 | us | fast_slow_passives | 1.6602 | 4.9532 | met on the schematic |
| VBP within 2 mV of final after EN rises | at most 7 | 3.9232 | us | fast_slow_passives | 1.8364 | 3.9232 | met on the schematic |
| VBPC within 2 mV of final after EN rises | at most 7 | 4.7332 | us | fast_slow_passives | 4.1094 | 4.7332 | met on the schematic |
| Low-pass output mirror ratio at 0.3 uA | at least 9.9, at most 10.1 | 10.001 |  | fast_slow_passives | 10 | 10.001 | met on the schematic (stretch) |
| VCM buffer loop: overshoot on a 0.3 uA load step, at the 50 kHz code in reset and at the 200 kHz code out of reset | at most 5 | 0.386 | mV | slow_fast_passives | 0.012 | 0.386 | met on the schematic |
| MO-CCCA response peaking from X to N1 at the Q = 0.707 code, left by the lead that cancels its delay | at most 12 | 10.992 | dB | slow_cold_high_supply | 7.6449 | 10.992 | met on the schematic (stretch) |
| VCM buffer loop: overshoot past the settled level as a share of the step, 0.3 uA load steps at the 50 kHz code in reset and at the 200 kHz code out of reset | at most 20 | 7.1495 | % | slow_fast_passives | 0.17239 | 7.1495 | met on the schematic |

## Row figures at each crossing

| Row | Unit | slow_cold_high_supply | fast_hot_low_supply | slow_hot | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|---|
| bp_f0 | kHz | 96.31, 94.89, 94.66 | 112.9, 108, 104.1 | 84.49, 82.59, 81.29 | 122.4, 118.1, 115.1 | 88.36, 86.58, 85.63 |
| bp_q_0707 |  | 0.6118 | 0.5889 | 0.6174 | 0.593 | 0.6085 |
| bp_q_1 |  | 0.9042 | 0.9094 | 0.9122 | 0.9116 | 0.9027 |
| bp_q_3 |  | 2.725 | 3.017 | 2.816 | 2.951 | 2.784 |
| f0_across_q | % | 1.731 | 8.159 | 3.856 | 6.17 | 3.142 |
| k_err_0707 | % | -0.8035 | 1.117 | 1.179 | -1.354 | 1.732 |
| k_err_1 | % | -0.4359 | 1.932 | 2.004 | -1.006 | 2.585 |
| k_err_3 | % | -0.5666 | 1.795 | 1.867 | -1.144 | 2.471 |
| ia_margin | mV | 171.7 | 164 | 158.8 | 167.4 | 167.5 |
| gm_ratio |  | 0.9575 | 1.026 | 1.006 | 0.9683 | 1.018 |
| front_gain | % | -0.09738 | 0.0345 | -0.05 | -0.09738 | 0.03438 |
| ls_delay | ns | 4.925 | 3.657 | 5.378 | 4.757 | 2.965 |
| ls_powerup | V | 0.002058 | 0.001348 | 0.001794 | 0.002073 | 0.001333 |
| gm1 | uS | 4.841 | 4.177 | 4.034 | 4.775 | 4.231 |
| gm2 | uS | 4.636 | 4.286 | 4.058 | 4.624 | 4.306 |
| lag_ota1_n2 | mrad | 31.64 | 36.56 | 37.08 | 31.7 | 36.48 |
| lag_ota2_n1 | mrad | 20.39 | 23.38 | 23.45 | 20.41 | 23.36 |
| mocca_bw | MHz | 2.568 | 2.193 | 2.197 | 2.514 | 2.24 |
| c2_100k | pF | 11.07 | 9.112 | 11.07 | 9.109 | 11.07 |
| vcm_settle | us | 3.859 | 5.257 | 4.033 | 6.279 | 5.303 |
| vcm_reset_step | mV | 1.915 | 1.22 | 1.099 | 1.195 | 3.151 |
| vbnc_settle | us | 4.669 | 4.597 | 1.66 | 2.071 | 4.953 |
| vbp_settle | us | 3.649 | 3.567 | 1.836 | 2.181 | 3.923 |
| vbpc_settle | us | 4.359 | 4.517 | 4.453 | 4.109 | 4.733 |
| lp_mirror_ratio |  | 10 | 10 | 10 | 10 | 10 |
| vcm_loop | mV | 0.012 | 0.023 | 0.062 | 0.386 | 0.069 |
| mocca_peaking | dB | 10.99 | 7.645 | 9.392 | 8.539 | 10.07 |
| vcm_loop_share | % | 0.1724 | 0.2767 | 0.8817 | 7.149 | 0.7292 |

## Bench output

Each bench's first 30 figures at each crossing, as signoff sim printed them.

```text
ac slow_cold_high_supply: f0_khz=94.663..96.313, q_0707=0.61175, q_1=0.90424, q_3=2.7255, f0_spread_pct=1.7309
ac fast_hot_low_supply: f0_khz=104.1..112.94, q_0707=0.58894, q_1=0.90937, q_3=3.017, f0_spread_pct=8.1589
ac slow_hot: f0_khz=81.293..84.486, q_0707=0.61737, q_1=0.9122, q_3=2.8163, f0_spread_pct=3.856
ac slow_fast_passives: f0_khz=115.13..122.44, q_0707=0.59296, q_1=0.91156, q_3=2.9515, f0_spread_pct=6.1697
ac fast_slow_passives: f0_khz=85.633..88.362, q_0707=0.60855, q_1=0.90275, q_3=2.7835, f0_spread_pct=3.1415
mocca_k slow_cold_high_supply: k_0707=0.99197, k_err_0707_pct=-0.8035, k480_0707=0.94862, kp100_0707=0.99759, ioff_0707_na=-0.39002, vx_200_v=0.70409, vx_480_v=0.70268, ia_margin_0707_mv=172.28, iac_margin_0707_mv=907.6, icore=-5.5766e-06..-4.3172e-06, imocca=-1.9148e-06, idd_core_0707_ua=4.5605, idd_mocca_0707_ua=1.9148, fvf_margin_mv=68.617, fvfe_margin_mv=537.71, k_1=0.70392, k_err_1_pct=-0.43594, k480_1=0.70024, kp100_1=0.70453, ioff_1_na=0.018858, ia_margin_1_mv=171.72, iac_margin_1_mv=764.88, idd_core_1_ua=5.5766, idd_mocca_1_ua=1.9148, k_3=0.23466, k_err_3_pct=-0.56657, k480_3=0.23342, kp100_3=0.23486, ioff_3_na=0.19313, ia_margin_3_mv=171.72 and 25 more
mocca_k fast_hot_low_supply: k_0707=1.0112, k_err_0707_pct=1.1166, k480_0707=0.9583, kp100_0707=1.0151, ioff_0707_na=-0.48545, vx_200_v=0.55028, vx_480_v=0.54889, ia_margin_0707_mv=164.73, iac_margin_0707_mv=562.99, icore=-5.5353e-06..-4.2887e-06, imocca=-1.9143e-06, idd_core_0707_ua=4.5382, idd_mocca_0707_ua=1.9143, fvf_margin_mv=55.974, fvfe_margin_mv=575.33, k_1=0.72066, k_err_1_pct=1.9323, k480_1=0.71479, kp100_1=0.71918, ioff_1_na=-0.20619, ia_margin_1_mv=164.02, iac_margin_1_mv=406.43, idd_core_1_ua=5.5353, idd_mocca_1_ua=1.9143, k_3=0.24024, k_err_3_pct=1.7952, k480_3=0.23827, kp100_3=0.23976, ioff_3_na=-0.03444, ia_margin_3_mv=164.02 and 25 more
mocca_k slow_hot: k_0707=1.0118, k_err_0707_pct=1.1787, k480_0707=0.95776, kp100_0707=1.0181, ioff_0707_na=-0.60301, vx_200_v=0.64226, vx_480_v=0.6408, ia_margin_0707_mv=171.58, iac_margin_0707_mv=321.74, icore=-5.4945e-06..-4.2586e-06, imocca=-1.9056e-06, idd_core_0707_ua=4.5071, idd_mocca_0707_ua=1.9057, fvf_margin_mv=61.994, fvfe_margin_mv=609.61, k_1=0.72117, k_err_1_pct=2.0038, k480_1=0.71459, kp100_1=0.72134, ioff_1_na=-0.32521, ia_margin_1_mv=170.55, iac_margin_1_mv=158.84, idd_core_1_ua=5.4945, idd_mocca_1_ua=1.9057, k_3=0.24041, k_err_3_pct=1.8673, k480_3=0.23821, kp100_3=0.24048, ioff_3_na=-0.082354, ia_margin_3_mv=170.55 and 25 more
mocca_k slow_fast_passives: k_0707=0.98646, k_err_0707_pct=-1.3544, k480_0707=0.94351, kp100_0707=0.99189, ioff_0707_na=-0.65126, vx_200_v=0.70375, vx_480_v=0.70231, ia_margin_0707_mv=168.44, iac_margin_0707_mv=310.82, icore=-5.5619e-06..-4.3048e-06, imocca=-1.9044e-06, idd_core_0707_ua=4.5456, idd_mocca_0707_ua=1.9044, fvf_margin_mv=65.582, fvfe_margin_mv=537.23, k_1=0.69989, k_err_1_pct=-1.0063, k480_1=0.69628, kp100_1=0.70025, ioff_1_na=-0.37208, ia_margin_1_mv=167.43, iac_margin_1_mv=168.37, idd_core_1_ua=5.5619, idd_mocca_1_ua=1.9044, k_3=0.2333, k_err_3_pct=-1.1442, k480_3=0.2321, kp100_3=0.23342, ioff_3_na=-0.11006, ia_margin_3_mv=167.43 and 25 more
mocca_k fast_slow_passives: k_0707=1.0173, k_err_0707_pct=1.7325, k480_0707=0.96554, kp100_0707=1.0212, ioff_0707_na=-0.05131, vx_200_v=0.55067, vx_480_v=0.5493, ia_margin_0707_mv=168.01, iac_margin_0707_mv=1160, icore=-5.55e-06..-4.3012e-06, imocca=-1.9245e-06, idd_core_0707_ua=4.5533, idd_mocca_0707_ua=1.9245, fvf_margin_mv=59.158, fvfe_margin_mv=575.88, k_1=0.72528, k_err_1_pct=2.5853, k480_1=0.72056, kp100_1=0.72389, ioff_1_na=0.39352, ia_margin_1_mv=167.5, iac_margin_1_mv=1003.3, idd_core_1_ua=5.55, idd_mocca_1_ua=1.9245, k_3=0.24183, k_err_3_pct=2.4705, k480_3=0.24021, kp100_3=0.24141, ioff_3_na=0.49085, ia_margin_3_mv=167.5 and 25 more
ota slow_cold_high_supply: vcm_v=1.7678, gm1_us=4.8413, gm1x_us=4.8388, gm1b_us=4.8388, gm2_us=4.6357, gm2l_us=4.6338, gm_ratio=0.95752, lag1_n2_mrad=31.637, lag1_x_mrad=33.002, lag1_bpo_mrad=33.002, lag2_n1_mrad=20.391, lag2_lpo_mrad=20.408, rout1_n2_mohm=6942.9, rout2_n1_mohm=3225.2, vneg=-0.10643, vpos=0.10626, g0=4.6357e-06, gneg=4.2683e-06, gpos=4.2725e-06, gm2_480_ratio=0.92074, g10=4.8414e-06, g118=4.683e-06, g1m18=4.6782e-06, gm1_18mv_ratio=0.96628, ota1_hd3_9mv_pct=0.070252, i1=-1.4098e-06, i2=-3.0207e-06, i3=-4.3545e-14, i4=-3.1208e-14, idd1_ua=1.4098 and 3 more
ota fast_hot_low_supply: vcm_v=1.4468, gm1_us=4.1771, gm1x_us=4.175, gm1b_us=4.175, gm2_us=4.2864, gm2l_us=4.2846, gm_ratio=1.0262, lag1_n2_mrad=36.558, lag1_x_mrad=38.143, lag1_bpo_mrad=38.143, lag2_n1_mrad=23.377, lag2_lpo_mrad=23.391, rout1_n2_mohm=8434.5, rout2_n1_mohm=3709.2, vneg=-0.11519, vpos=0.11484, g0=4.2864e-06, gneg=3.9404e-06, gpos=3.9539e-06, gm2_480_ratio=0.91928, g10=4.1771e-06, g118=4.0701e-06, g1m18=4.0669e-06, gm1_18mv_ratio=0.97363, ota1_hd3_9mv_pct=0.054942, i1=-1.4199e-06, i2=-3.042e-06, i3=-2.5562e-10, i4=-2.0458e-10, idd1_ua=1.4199 and 3 more
ota slow_hot: vcm_v=1.4709, gm1_us=4.0338, gm1x_us=4.0318, gm1b_us=4.0318, gm2_us=4.0579, gm2l_us=4.0563, gm_ratio=1.006, lag1_n2_mrad=37.081, lag1_x_mrad=38.66, lag1_bpo_mrad=38.66, lag2_n1_mrad=23.453, lag2_lpo_mrad=23.467, rout1_n2_mohm=8766.3, rout2_n1_mohm=3874.2, vneg=-0.12163, vpos=0.12133, g0=4.0579e-06, gneg=3.7327e-06, gpos=3.7432e-06, gm2_480_ratio=0.91985, g10=4.0338e-06, g118=3.9385e-06, g1m18=3.9352e-06, gm1_18mv_ratio=0.97555, ota1_hd3_9mv_pct=0.05093, i1=-1.4166e-06, i2=-3.0352e-06, i3=-9.9777e-13, i4=-1.2519e-12, idd1_ua=1.4166 and 3 more
ota slow_fast_passives: vcm_v=1.4845, gm1_us=4.7755, gm1x_us=4.7729, gm1b_us=4.7729, gm2_us=4.6241, gm2l_us=4.6221, gm_ratio=0.9683, lag1_n2_mrad=31.702, lag1_x_mrad=33.066, lag1_bpo_mrad=33.066, lag2_n1_mrad=20.405, lag2_lpo_mrad=20.421, rout1_n2_mohm=6908.4, rout2_n1_mohm=3201.2, vneg=-0.10673, vpos=0.10654, g0=4.6241e-06, gneg=4.2525e-06, gpos=4.2583e-06, gm2_480_ratio=0.91963, g10=4.7755e-06, g118=4.6235e-06, g1m18=4.6203e-06, gm1_18mv_ratio=0.96751, ota1_hd3_9mv_pct=0.067681, i1=-1.4095e-06, i2=-3.02e-06, i3=-2.0024e-14, i4=-1.281e-14, idd1_ua=1.4095 and 3 more
ota fast_slow_passives: vcm_v=1.7139, gm1_us=4.2312, gm1x_us=4.2292, gm1b_us=4.2292, gm2_us=4.3061, gm2l_us=4.3043, gm_ratio=1.0177, lag1_n2_mrad=36.485, lag1_x_mrad=38.07, lag1_bpo_mrad=38.07, lag2_n1_mrad=23.361, lag2_lpo_mrad=23.376, rout1_n2_mohm=8491.3, rout2_n1_mohm=3745.2, vneg=-0.11462, vpos=0.11431, g0=4.3061e-06, gneg=3.9621e-06, gpos=3.9731e-06, gm2_480_ratio=0.92012, g10=4.2313e-06, g118=4.1198e-06, g1m18=4.1173e-06, gm1_18mv_ratio=0.97306, ota1_hd3_9mv_pct=0.056125, i1=-1.4199e-06, i2=-3.0425e-06, i3=-4.6969e-11, i4=-6.9527e-11, idd1_ua=1.4199 and 3 more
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
capbank slow_cold_high_supply: c1_100k_pf=5.6377, c2_100k_pf=11.066, rc2_100k_ns=107.78, c1_50k_pf=11.237, c2_50k_pf=22.093, rc2_50k_ns=108.3, c1_200k_pf=2.8383, c2_200k_pf=5.5529, rc2_200k_ns=106.73, rst_ron_ohm=240, l1=-1.9558e-14, l2=-1.899e-14, leak_n1_pa=0.019558, leak_n2_pa=0.01899
capbank fast_hot_low_supply: c1_100k_pf=4.6425, c2_100k_pf=9.1122, rc2_100k_ns=73.361, c1_50k_pf=9.2501, c2_50k_pf=18.189, rc2_50k_ns=73.952, c1_200k_pf=2.3387, c2_200k_pf=4.5738, rc2_200k_ns=72.187, rst_ron_ohm=395.86, l1=2.0116e-12, l2=1.9973e-12, leak_n1_pa=2.0116, leak_n2_pa=1.9973
capbank slow_hot: c1_100k_pf=5.6401, c2_100k_pf=11.068, rc2_100k_ns=110.06, c1_50k_pf=11.24, c2_50k_pf=22.095, rc2_50k_ns=111.08, c1_200k_pf=2.84, c2_200k_pf=5.5547, rc2_200k_ns=108.03, rst_ron_ohm=591.49, l1=1.4833e-12, l2=1.4631e-12, leak_n1_pa=1.4833, leak_n2_pa=1.4631
capbank slow_fast_passives: c1_100k_pf=4.6401, c2_100k_pf=9.1091, rc2_100k_ns=72.694, c1_50k_pf=9.2411, c2_50k_pf=18.179, rc2_50k_ns=73.404, c1_200k_pf=2.3396, c2_200k_pf=4.5744, rc2_200k_ns=71.282, rst_ron_ohm=487.6, l1=-9.9094e-15, l2=-7.0668e-15, leak_n1_pa=0.0099094, leak_n2_pa=0.0070668
capbank fast_slow_passives: c1_100k_pf=5.6407, c2_100k_pf=11.069, rc2_100k_ns=109.1, c1_50k_pf=11.247, c2_50k_pf=22.104, rc2_50k_ns=109.61, c1_200k_pf=2.8375, c2_200k_pf=5.5522, rc2_200k_ns=108.1, rst_ron_ohm=243.96, l1=8.2292e-12, l2=8.2179e-12, leak_n1_pa=8.2292, leak_n2_pa=8.2179
bias slow_cold_high_supply: idd_off=-1.8954e-13, idd_on=-2.2566e-06, iref_off_v=0.78498..0.78498, inout=-5.8466e-06, ipout=4.0382e-06, vbn_v=0.78498..0.78498, vbnc_v=1.0047..1.0047, vbp_v=2.6158, vbpc_v=2.3714, vcm_v=1.7678..1.7678, vref_v=1.7671, vbnc_off=7.9532e-11, vbp_off=3.6, vcm_off_v=2.0677e-10, ndrain=0.25677, pdrain=3.3166, idd_on_ua=2.2566, idd_off_na=0.00018954, iunit_n_ua=-0.097444, iunit_p_ua=-0.10096, vbp_drop_v=0.98418, vbpc_drop_v=1.2286, n_unit_vds_v=0.25677, p_unit_vsd_v=0.28335, vcm_rst_lo=1.7659, vcm_rst_hi=1.7679, s2a=1.7608, s2b=1.7677, m2a=1.7607, m2b=1.7677 and 20 more
bias fast_hot_low_supply: idd_off=-1.7954e-10, idd_on=-2.2641e-06, iref_off_v=0.63166..0.63166, inout=-5.8888e-06, ipout=4.0348e-06, vbn_v=0.63166..0.63166, vbnc_v=0.86569..0.86569, vbp_v=2.1729, vbpc_v=1.8999, vcm_v=1.4469..1.4469, vref_v=1.446, vbnc_off=8.2153e-08, vbp_off=3, vcm_off_v=5.485e-07..5.485e-07, ndrain=0.26922, pdrain=2.6798, idd_on_ua=2.2641, idd_off_na=0.17954, iunit_n_ua=-0.098147, iunit_p_ua=-0.10087, vbp_drop_v=0.82715, vbpc_drop_v=1.1001, n_unit_vds_v=0.26922, p_unit_vsd_v=0.32017, vcm_rst_lo=1.4457, vcm_rst_hi=1.4476, s2a=1.4385, s2b=1.4468, m2a=1.4385, m2b=1.4468 and 20 more
bias slow_hot: idd_off=-1.0936e-11, idd_on=-2.2253e-06, iref_off_v=0.72899..0.72899, inout=-5.8758e-06, ipout=4.0168e-06, vbn_v=0.72899..0.72899, vbnc_v=0.97318..0.97318, vbp_v=2.0634, vbpc_v=1.7785, vcm_v=1.4709..1.4709, vref_v=1.4703, vbnc_off=2.7666e-09, vbp_off=3, vcm_off_v=7.8086e-08..7.8086e-08, ndrain=0.27841, pdrain=2.6748, idd_on_ua=2.2253, idd_off_na=0.010936, iunit_n_ua=-0.09793, iunit_p_ua=-0.10042, vbp_drop_v=0.9366, vbpc_drop_v=1.2215, n_unit_vds_v=0.27841, p_unit_vsd_v=0.3252, vcm_rst_lo=1.4698, vcm_rst_hi=1.4712, s2a=1.4638, s2b=1.4708, m2a=1.4638, m2b=1.4708 and 20 more
bias slow_fast_passives: idd_off=-1.0853e-13, idd_on=-2.2083e-06, iref_off_v=0.78498..0.78498, inout=-5.8463e-06, ipout=4.0165e-06, vbn_v=0.78498..0.78498, vbnc_v=1.0037..1.0037, vbp_v=2.0166, vbpc_v=1.773, vcm_v=1.4845..1.4845, vref_v=1.4841, vbnc_off=4.0677e-11, vbp_off=3, vcm_off_v=8.8815e-11, ndrain=0.25603, pdrain=2.7176, idd_on_ua=2.2083, idd_off_na=0.00010853, iunit_n_ua=-0.097439, iunit_p_ua=-0.10041, vbp_drop_v=0.98344, vbpc_drop_v=1.227, n_unit_vds_v=0.25603, p_unit_vsd_v=0.28238, vcm_rst_lo=1.4833, vcm_rst_hi=1.4851, s2a=1.479, s2b=1.4844, m2a=1.4789, m2b=1.4844 and 20 more
bias fast_slow_passives: idd_off=-3.372e-10, idd_on=-2.3574e-06, iref_off_v=0.63166..0.63166, inout=-5.8892e-06, ipout=4.0563e-06, vbn_v=0.63166..0.63166, vbnc_v=0.86671..0.86671, vbp_v=2.772, vbpc_v=2.4983, vcm_v=1.714..1.714, vref_v=1.7125, vbnc_off=1.8685e-07, vbp_off=3.6, vcm_off_v=8.8338e-07, ndrain=0.27001, pdrain=3.2788, idd_on_ua=2.3574, idd_off_na=0.3372, iunit_n_ua=-0.098153, iunit_p_ua=-0.10141, vbp_drop_v=0.82796, vbpc_drop_v=1.1017, n_unit_vds_v=0.27001, p_unit_vsd_v=0.32117, vcm_rst_lo=1.7108, vcm_rst_hi=1.714, s2a=1.704, s2b=1.7135, m2a=1.7039, m2b=1.7135 and 20 more
outmirror slow_cold_high_supply: io1=1.0018e-06, io3=3.0002e-06, io6=5.9938e-06, vin6=0.95445, ratio_01=10.018, ratio_03=10.001, ratio_06=9.9897, ia=-4.0182e-07, ib=-2.0376e-06, ic=-4.512e-14, vo=2.4638, idd_ua=0.10182, offset_out_ua=2.0376, out_off_na=4.512e-05
outmirror fast_hot_low_supply: io1=1.0019e-06, io3=3.0003e-06, io6=5.9927e-06, vin6=0.81478, ratio_01=10.019, ratio_03=10.001, ratio_06=9.9878, ia=-4.0163e-07, ib=-2.0319e-06, ic=-3.0642e-12, vo=2.6424, idd_ua=0.10163, offset_out_ua=2.0319, out_off_na=0.0030642
outmirror slow_hot: io1=1.0017e-06, io3=3.0001e-06, io6=5.9933e-06, vin6=0.92143, ratio_01=10.017, ratio_03=10, ratio_06=9.9888, ia=-4.0113e-07, ib=-2.0238e-06, ic=-7.8808e-13, vo=2.534, idd_ua=0.10113, offset_out_ua=2.0238, out_off_na=0.00078808
outmirror slow_fast_passives: io1=1.0018e-06, io3=3.0001e-06, io6=5.9937e-06, vin6=0.95445, ratio_01=10.018, ratio_03=10, ratio_06=9.9896, ia=-4.0112e-07, ib=-2.0236e-06, ic=-4.5122e-14, vo=2.4638, idd_ua=0.10112, offset_out_ua=2.0236, out_off_na=4.5122e-05
outmirror fast_slow_passives: io1=1.002e-06, io3=3.0004e-06, io6=5.9928e-06, vin6=0.81478, ratio_01=10.02, ratio_03=10.001, ratio_06=9.9879, ia=-4.024e-07, ib=-2.0469e-06, ic=-3.0639e-12, vo=2.6424, idd_ua=0.1024, offset_out_ua=2.0469, out_off_na=0.0030639
row bp_f0, met on the schematic: 81.2931 kHz (at least 70, at most 140) at slow_hot; 15 values from 81.293 to 122.44
row bp_q_0707, met on the schematic: 0.588944 (at least 0.5656, at most 0.8484) at fast_hot_low_supply; 5 values from 0.58894 to 0.61737
row bp_q_1, met on the schematic: 0.902746 (at least 0.8, at most 1.2) at fast_slow_passives; 5 values from 0.90275 to 0.9122
row bp_q_3, met on the schematic: 2.72548 (at least 2.4, at most 3.6) at slow_cold_high_supply; 5 values from 2.7255 to 3.017
row f0_across_q, missed on the schematic: 8.15891 % (at most 3) at fast_hot_low_supply; 5 values from 1.7309 to 8.1589, 4 outside
row k_err_0707, met on the schematic: 1.732496 % (at least -8, at most 8) at fast_slow_passives; 5 values from -1.3544 to 1.7325
row k_err_1, met on the schematic: 2.585346 % (at least -8, at most 8) at fast_slow_passives; 5 values from -1.0063 to 2.5853
row k_err_3, met on the schematic: 2.470526 % (at least -8, at most 8) at fast_slow_passives; 5 values from -1.1442 to 2.4705
row ia_margin, met on the schematic: 158.838 mV (at least 50) at slow_hot; 5 values from 158.84 to 171.72
row gm_ratio, missed on the schematic: 0.957521 (at least 0.96, at most 1.04) at slow_cold_high_supply; 5 values from 0.95752 to 1.0262, 1 outside
row front_gain, met on the schematic: -0.097375 % (at least -2, at most 2) at slow_cold_high_supply; 5 values from -0.097375 to 0.0345
row ls_delay, met on the schematic: 5.378 ns (at most 200) at slow_hot; 5 values from 2.965 to 5.378
row ls_powerup, met on the schematic: 0.00207301 V (at most 0.3) at slow_fast_passives; 5 values from 0.0013329 to 0.002073
row gm1, met on the schematic: 4.033752 uS (at least 3.9, at most 5) at slow_hot; 5 values from 4.0338 to 4.8413
row gm2, met on the schematic: 4.057904 uS (at least 3.9, at most 5) at slow_hot; 5 values from 4.0579 to 4.6357
row lag_ota1_n2, met on the schematic: 37.08063 mrad (at most 60) at slow_hot; 5 values from 31.637 to 37.081
row lag_ota2_n1, met on the schematic: 23.45272 mrad (at most 60) at slow_hot; 5 values from 20.391 to 23.453
row mocca_bw, met on the schematic: 2.193062 MHz (at least 2) at fast_hot_low_supply; 5 values from 2.1931 to 2.568
row c2_100k, met on the schematic: 9.10914 pF (at least 9, at most 11.5) at slow_fast_passives; 5 values from 9.1091 to 11.069
row vcm_settle, missed on the schematic: 6.27945 us (at most 6) at slow_fast_passives; 5 values from 3.8586 to 6.2794, 1 outside
row vcm_reset_step, missed on the schematic: 3.151 mV (at most 3) at fast_slow_passives; 5 values from 1.099 to 3.151, 1 outside
row vbnc_settle, met on the schematic: 4.95325 us (at most 7) at fast_slow_passives; 5 values from 1.6602 to 4.9532
row vbp_settle, met on the schematic: 3.92325 us (at most 7) at fast_slow_passives; 5 values from 1.8364 to 3.9232
row vbpc_settle, met on the schematic: 4.73325 us (at most 7) at fast_slow_passives; 5 values from 4.1094 to 4.7332
row lp_mirror_ratio, met on the schematic: 10.00121 (at least 9.9, at most 10.1) at fast_slow_passives; 5 values from 10 to 10.001
row vcm_loop, met on the schematic: 0.386 mV (at most 5) at slow_fast_passives; 5 values from 0.012 to 0.386
row mocca_peaking, met on the schematic: 10.99202 dB (at most 12) at slow_cold_high_supply; 5 values from 7.6449 to 10.992
row vcm_loop_share, met on the schematic: 7.14947 % (at most 20) at slow_fast_passives; 5 values from 0.17239 to 7.1495
Not a sign-off. Schematic of ammof_front, ammof_bias, ammof_capbank, ammof_ls, ammof_ota1 and 5 more; runs in build/crossings/spec
```
