Ammof supply monitor: VDDA-absent flag levels on a VDDA triangle with VDDD up, VDDD-absent latch on a VDDA ramp without VDDD

* SUPPLIES
* VDDA rises from 0 to the corner's supply in 100 us and falls back in 100 us. VBP follows VDDA, as with the
* bias off, so the latch's set copy is off.
Vdda vdda 0 pwl(0 0 5u 0 105u {vdd} 205u 0)
Vddd vddd 0 {vddd}
xmon vdda vddd 0 vdda off sok ammof_supmon
Csok sok 0 20f
Coff off 0 60f

* POWER-UP WITHOUT VDDD, THEN VDDD ARRIVES AT 60 US
Vdda2 vdda2 0 pwl(0 0 5u 0 15u {vdd})
Vddd2 vddd2 0 pwl(0 0 60u 0 61u {vddd})
xmon2 vdda2 vddd2 0 vdda2 off2 sok2 ammof_supmon
Csok2 sok2 0 20f
Coff2 off2 0 60f

.options method=gear reltol=1e-4
.tran 20n 205u

.control
set num_threads=1
save v(vdda) v(vddd) v(sok) v(vdda2) v(vddd2) v(off2) v(sok2) i(vddd)
run
let nsok = v(sok)/v(vddd)
* SUPPLY_OK rises as VDDA passes the clearing level and falls as it passes the setting level.
meas tran t_clear when nsok=0.5 rise=1
meas tran t_set when nsok=0.5 fall=1
meas tran clear_v find v(vdda) at=t_clear
meas tran set_v find v(vdda) at=t_set
let hyst = clear_v - set_v
echo "clear_v = $&clear_v"
echo "set_v = $&set_v"
echo "hysteresis_v = $&hyst"
* VDDD current with VDDA steady at the top of the triangle, and with VDDA absent
meas tran iddd_up avg i(vddd) from=104u to=106u
meas tran iddd_absent avg i(vddd) from=1u to=4u
let iddd_up_na = abs(iddd_up)*1e9
let iddd_absent_na = abs(iddd_absent)*1e9
echo "iddd_up_na = $&iddd_up_na"
echo "iddd_absent_na = $&iddd_absent_na"
* Latch: OFF high once VDDA is up without VDDD, SUPPLY_OK low; OFF low again after VDDD arrives.
meas tran off_absent_v find v(off2) at=55u
meas tran vdda_absent_v find v(vdda2) at=55u
let off_absent = off_absent_v/vdda_absent_v
meas tran off_back_v find v(off2) at=80u
meas tran sok_back_v find v(sok2) at=80u
echo "off_absent = $&off_absent"
echo "off_back_v = $&off_back_v"
echo "sok_back_v = $&sok_back_v"
.endc
.end
