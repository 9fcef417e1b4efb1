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
* An inverter on VDDD whose input is VDDA itself, so it draws nothing from VDDA. The wide PMOS sets VALOST
* once VDDA falls to about 0.5 to 0.85 V. The NMOS is weak and the keeper's pull-up must be overcome, so
* VDDA must reach about 1.8 to 2.1 V before the flag clears (levels from a VDDA triangle at tt, ss 0 C and
* 70 C, ff 0 C and 70 C, at the corners' logic supplies).
XMAP VALOST VDDA VDDD VDDD sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u  ; wins at VDDA = 0 with VDDD 1.08 V, ss, 0 C
XMAN VALOST VDDA VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; needs about 1 V of overdrive to beat the keeper
* Keeper pull-up only: it holds the flag until VDDA is well up. Once the flag is clear, the NMOS holds it low
* until VDDA falls to the setting level; a keeper pull-down would only fight the PMOS at VDDA = 0 at slow.
XMFP VAOK VALOST VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.26u pd=1.26u
XMFN VAOK VALOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.26u pd=1.26u
XMKP VALOST VAOK VDDD VDDD sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.96u pd=0.96u  ; about 1 uA, sets the clearing level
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
