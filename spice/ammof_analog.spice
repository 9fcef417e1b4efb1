.subckt ammof_analog VDDA VDDD VSS IPD IREF ILP IBP BIAS_EN RST_INT OUT_EN CAP_B1 CAP_B2 IA_HI N_THIRD SUPPLY_OK

* LEVEL SHIFTERS
* When VDDD is lost, OFF forces each one into its power-down state: integrators in reset, every C unit on.
xls_en     VDDA VDDD VSS BIAS_EN EN     ENB     OFF VSS ammof_ls
xls_rst    VDDA VDDD VSS RST_INT RST    RSTB    VSS OFF ammof_ls
xls_oen    VDDA VDDD VSS OUT_EN  OEN    OENB    OFF VSS ammof_ls
xls_b1     VDDA VDDD VSS CAP_B1  B1     B1B     VSS OFF ammof_ls
xls_b2     VDDA VDDD VSS CAP_B2  B2     B2B     VSS OFF ammof_ls
xls_iahi   VDDA VDDD VSS IA_HI   IAHI   IAHIB   OFF VSS ammof_ls
xls_nthird VDDA VDDD VSS N_THIRD NTHIRD NTHIRDB OFF VSS ammof_ls

* SUPPLY MONITOR
* SUPPLY_OK resets the sequencer after either supply has been lost.
xsupmon VDDA VDDD VSS VBP OFF SUPPLY_OK ammof_supmon

* BIAS AND FRONT
xbias  VDDA VSS IREF EN ENB VBN VBNC VBP VBPC VCM ammof_bias
xfront VDDA VSS IPD X EN ENB VBN VBP ammof_front

* MO-CCCA
xmocca VDDA VSS X A B EN ENB VBN VBNC VBP VBPC ammof_mocca
xcore  VDDA VSS A B N1 EN ENB IAHI IAHIB NTHIRD NTHIRDB VBN VBNC VBP VBPC ammof_mocca_core
xtrim  VDDA VSS N1 VCM IAHI IAHIB NTHIRD NTHIRDB ammof_ctrim

* INTEGRATORS
xota1 VDDA VSS N1 VCM N2 X BPO EN ENB VBN VBNC VBP VBPC ammof_ota1
xota2 VDDA VSS N2 VCM N1 LPO EN ENB VBN VBNC VBP VBPC ammof_ota2
xcap  VDDA VSS N1 N2 VCM RST RSTB B1 B1B B2 B2B ammof_capbank

* OUTPUT MIRRORS
xlpo VDDA VSS LPO ILP OENB ENB VBP VBPC LPO ammof_outmirror
xbpo VDDA VSS BPO IBP OENB ENB VBP VBPC BPO BPO ammof_outmirror_bp

* WIRE LOADS
* Estimated from the floorplan (about 0.1 fF/um) until the macro is drawn.
cw_x    X    VSS 60f
cw_a    A    VSS 30f
cw_b    B    VSS 30f
cw_n1   N1   VSS 80f
cw_n2   N2   VSS 80f
cw_bpo  BPO  VSS 40f
cw_lpo  LPO  VSS 40f
cw_vcm  VCM  VSS 150f
cw_vbn  VBN  VSS 150f
cw_vbnc VBNC VSS 150f
cw_vbp  VBP  VSS 150f
cw_vbpc VBPC VSS 150f
cw_ipd  IPD  VSS 50f
cw_ilp  ILP  VSS 50f
cw_ibp  IBP  VSS 50f
cw_off  OFF  VSS 60f
.ends ammof_analog
