Ammof level shifter bench

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vramp vramp 0 pwl(0 0 10u {vdd})
Vnod vnod 0 0
Vrampf vrampf 0 pwl(0 0 1u {vdd})

* INPUT
Vin in0 0 pulse(0 {vddd} 2u 2n 2n 3u 6u)
Rin in0 in 50

xls vdda vddd 0 in out outb 0 0 ammof_ls
Cout out 0 0.5p
Coutb outb 0 0.5p

* POWER-UP WITHOUT VDDD (10 us and 1 us ramps)
xlsp vramp vnod 0 0 pout poutb 0 0 ammof_ls
Cpout pout 0 0.5p
Cpoutb poutb 0 0.5p
xlsf vrampf vnod 0 0 fout foutb 0 0 ammof_ls
Cfout fout 0 0.5p
Cfoutb foutb 0 0.5p

.options method=gear reltol=1e-4
.tran 1n 20u

.control
set num_threads=1
save v(vddd) v(in) v(out) v(outb) i(vdda) v(pout) v(poutb) v(vramp) v(vdda) v(fout) v(foutb)
run
let nin = v(in)/v(vddd)
let nout = v(out)/v(vdda)
let noutb = v(outb)/v(vdda)
meas tran tin_r when nin=0.5 rise=1
meas tran tout_r when nout=0.5 rise=1
meas tran tin_f when nin=0.5 fall=1
meas tran tout_f when nout=0.5 fall=1
meas tran toutb_f when noutb=0.5 fall=1
meas tran toutb_r when noutb=0.5 rise=1
let delay_up_ns = (tout_r - tin_r)*1e9
let delay_down_ns = (tout_f - tin_f)*1e9
let delay_outb_up_ns = (toutb_f - tin_r)*1e9
let delay_outb_down_ns = (toutb_r - tin_f)*1e9
meas tran ihi avg i(vdda) from=4u to=5u
meas tran ilo avg i(vdda) from=7u to=8u
let idd_high_na = abs(ihi)*1e9
let idd_low_na = abs(ilo)*1e9
meas tran pout_max max v(pout) from=0 to=20u
meas tran poutb_end find v(poutb) at=20u
meas tran fout_max max v(fout) from=0 to=20u
meas tran foutb_end find v(foutb) at=20u
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
echo "delay_outb_up_ns = $&delay_outb_up_ns"
echo "delay_outb_down_ns = $&delay_outb_down_ns"
echo "idd_high_na = $&idd_high_na"
echo "idd_low_na = $&idd_low_na"
echo "powerup_out_max_v = $&pout_max"
echo "powerup_outb_v = $&poutb_end"
echo "powerup_fast_out_max_v = $&fout_max"
echo "powerup_fast_outb_v = $&foutb_end"
.endc
.end
