.subckt ammof VDDA VDDD VSS IPD IREF ILP IBP CLK PD F0_0 F0_1 Q_0 Q_1 READY

xseq VDDD VSS CLK PD F0_0 F0_1 Q_0 Q_1 SUPPLY_OK BIAS_EN RST_INT OUT_EN READY CAP_B1 CAP_B2 IA_HI N_THIRD ammof_seq

xanalog VDDA VDDD VSS IPD IREF ILP IBP BIAS_EN RST_INT OUT_EN CAP_B1 CAP_B2 IA_HI N_THIRD SUPPLY_OK ammof_analog

* WIRE LOADS
cw_bias_en BIAS_EN VSS 20f
cw_rst_int RST_INT VSS 20f
cw_out_en  OUT_EN  VSS 20f
cw_cap_b1  CAP_B1  VSS 20f
cw_cap_b2  CAP_B2  VSS 20f
cw_ia_hi   IA_HI   VSS 20f
cw_n_third N_THIRD VSS 20f
cw_supply_ok SUPPLY_OK VSS 20f
.ends ammof
