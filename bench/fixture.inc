* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhost host 0 3.3

* PHOTODIODE
* Cathode on its own supply, so the photocurrent never reaches the VDDA pin.
vcath cath 0 3.3
ipdc cath pa dc {ipd_dc} ac 1
bpil cath pa i = {pil_amp}*sin(2*pi*fpil*(time-pil_start))*(time >= pil_start)*(time < pil_stop)
cpj pa cath 5p
rpsh pa cath 100meg
rps pa ipd 50

* REFERENCE CURRENT
vrefs refs 0 3.3
iref refs iref 1u
rref refs iref 100meg
cref refs iref 1p

* NEXT-STAGE LOADS
xplp lpl lpl host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vilp lpl ilp 0
xpbp bpl bpl host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vibp bpl ibp 0
