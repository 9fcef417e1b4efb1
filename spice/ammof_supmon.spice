.subckt ammof_supmon VDDA VDDD VSS VBP OFF SUPPLY_OK

* VDDD-ABSENT LATCH
* DOFF is set by a small copy of VBP, which exists only while the bias is on, so the latch draws nothing in
* power-down and only this copy while awake. VDDD clears it through XMDN. Once set, the keeper holds it with
* no current until VDDD returns, and the forced shifters have turned the bias off.
XMDS0 ndet VBP VDDA VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; two in series, about 15 nA
XMDS1 DOFF VBP ndet VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMDN DOFF VDDD VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u  ; beats the keeper at 1.08 V, ss, 0 C
XMK0 nkp DOFFB VDDA VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; keeper, two in series so VDDD wins early
XMK1 DOFF DOFFB nkp VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u
* A VDDA ramp with VDDD absent sets the latch through these caps, so a macro powered up without its logic
* supply holds the sequencer in reset until VDDD arrives.
XCD VDDA DOFF cap_cmim w=4u l=4u
XCDB DOFFB VSS cap_cmim w=4u l=4u
CD DOFF VSS 2f

* LATCH INVERTER
XMIP DOFFB DOFF VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMIN DOFFB DOFF VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.144p ad=0.144p ps=1.56u pd=1.56u
CDB DOFFB VSS 2f

* FORCE DRIVER
XMOP OFF DOFFB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; seven shifter gates and their wire
XMON OFF DOFFB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* VDDA-ABSENT FLAG
* An inverter on VDDD whose input is VDDA itself. The PMOS sets VALOST once VDDA falls below about 0.5 V.
* The NMOS stands on a diode, so VDDA must pass about two thresholds before it clears the flag again.
XMAP VALOST VDDA VDDD VDDD sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMAN VALOST VDDA nas VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMAD nas nas VSS VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; raises the clearing level
* Weak keeper, so the flag holds between the two levels.
XMFP VAOK VALOST VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.26u pd=1.26u
XMFN VAOK VALOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.26u pd=1.26u
XMKP VALOST VAOK VDDD VDDD sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.96u pd=0.96u  ; long, so the flag's drivers win
XMKN VALOST VAOK VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.96u pd=0.96u
CVL VALOST VSS 2f

* SUPPLY_OK
* NOR of VALOST and DOFF on VDDD. The pull-up passes VDDD through an NMOS whose gate is DOFFB, because a
* VDDA-level gate turns it fully on at any logic supply.
XMUP nup DOFFB VDDD VSS sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMUA SUPPLY_OK VALOST nup VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.86u pd=1.86u
XMDD SUPPLY_OK DOFF VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMDA SUPPLY_OK VALOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.26u pd=1.26u
CSO SUPPLY_OK VSS 2f

.ends ammof_supmon
