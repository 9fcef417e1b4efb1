Ammof damping loop, node 1 through OTA1's X output, X and the MO-CCCA back to node 1, every Q code
.param ipd_dc=10u pil_amp=0 fpil=100k pil_start=0 pil_stop=0
.param qhi=0 qthird=0
.include $ROOT/bench/fixture.inc

* CONTROLS AT VDDA LEVELS
ven  en0  0 {vdd}
venb enb0 0 0
vih  ih0  0 {vdd*qhi}
vihb ihb0 0 {vdd*(1-qhi)}
vnt  nt0  0 {vdd*qthird}
vntb ntb0 0 {vdd*(1-qthird)}
ren  en0  en      1k
renb enb0 enb     1k
rih  ih0  iahi    1k
rihb ihb0 iahib   1k
rnt  nt0  nthird  1k
rntb ntb0 nthirdb 1k

* BLOCKS OF THE LOOP
xbias  vdda 0 iref en enb vbn vbnc vbp vbpc vcm ammof_bias
xfront vdda 0 ipd x en enb vbn vbp ammof_front
xota1  vdda 0 n1 vcm n2 x bpo en enb vbn vbnc vbp vbpc ammof_ota1
xmocca vdda 0 x a b en enb vbn vbnc vbp vbpc ammof_mocca
xcore  vdda 0 a b n1c en enb iahi iahib nthird nthirdb vbn vbnc vbp vbpc ammof_mocca_core
xtrim  vdda 0 n1t vcm iahi iahib nthird nthirdb ammof_ctrim
xbpl   bpo bpo 0 0 sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u

* NODE 1 DRIVEN AT VCM, NODE 2 HELD
* The core's output has a source of its own, so that a second run can hold it while OTA1 still sees the
* stimulus. That run gives the loop alone, without the core's own capacitance on node 1, which is part of C1.
en1   n1d 0 vcm 0 1
vac   n1 n1d dc 0 ac 1
vloop n1c n1d dc 0 ac 1
vtrim n1 n1t 0
en2   n2 0 vcm 0 1

* WIRE LOADS
cw_x  x  0 60f
cw_a  a  0 30f
cw_b  b  0 30f
cw_n1 n1 0 80f

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vloop) i(vtrim)
foreach code 0707 1 3
  if $code = 0707
    alterparam qhi=0
    alterparam qthird=0
  end
  if $code = 1
    alterparam qhi=1
    alterparam qthird=0
  end
  if $code = 3
    alterparam qhi=1
    alterparam qthird=1
  end
  reset

  * the photodiode carries the chain's AC stimulus, which this bench must not see; reset brings it back
  alter ipdc acmag=0
  ac dec 40 1k 3meg

  * delivered by the core, and with the trim that draws on node 1
  let dlv = i(vloop)
  let tot = i(vloop) - i(vtrim)
  let h = tot/real(dlv[0])
  let hm = mag(h)
  let hp = ph(h)
  let lp = ph(dlv/real(dlv[0]))
  meas ac ph50 find hp at=50k
  meas ac ph100 find hp at=100k
  meas ac ph200 find hp at=200k
  meas ac m50 find hm at=50k
  meas ac m100 find hm at=100k
  meas ac m200 find hm at=200k
  meas ac lag100 find lp at=100k
  let yimag = imag(dlv)
  meas ac yim1 find yimag at=1meg
  set yim1 = "$&yim1"
  let k_gm1_us = -1e6*real(dlv[0])
  let ph_50k_mrad = 1000*ph50
  let ph_100k_mrad = 1000*ph100
  let ph_200k_mrad = 1000*ph200
  let mag_50k_pct = 100*(m50 - 1)
  let mag_100k_pct = 100*(m100 - 1)
  let mag_200k_pct = 100*(m200 - 1)
  let delay_ns = -1e9*lag100/(2*pi*100k)
  echo "Q code $code"
  echo "k_gm1_us = $&k_gm1_us"
  echo "delay_ns = $&delay_ns"
  echo "ph_50k_mrad = $&ph_50k_mrad"
  echo "ph_100k_mrad = $&ph_100k_mrad"
  echo "ph_200k_mrad = $&ph_200k_mrad"
  echo "mag_50k_pct = $&mag_50k_pct"
  echo "mag_100k_pct = $&mag_100k_pct"
  echo "mag_200k_pct = $&mag_200k_pct"

  * the loop alone, core output held; the difference is the core's own capacitance on node 1
  * The model takes the loop alone, because its node capacitance holds the core's output and the trim.
  alter vloop acmag=0
  ac dec 40 1k 3meg
  let lone = i(vloop)
  let hl = mag(lone/real(lone[0]))
  let hlp = ph(lone/real(lone[0]))
  meas ac lmax max hl
  meas ac lph50 find hlp at=50k
  meas ac lph100 find hlp at=100k
  meas ac lph200 find hlp at=200k
  meas ac lm50 find hl at=50k
  meas ac lm100 find hl at=100k
  meas ac lm200 find hl at=200k
  let lone_ph_50k_mrad = 1000*lph50
  let lone_ph_100k_mrad = 1000*lph100
  let lone_ph_200k_mrad = 1000*lph200
  let lone_mag_50k_pct = 100*(lm50 - 1)
  let lone_mag_100k_pct = 100*(lm100 - 1)
  let lone_mag_200k_pct = 100*(lm200 - 1)
  echo "lone_ph_50k_mrad = $&lone_ph_50k_mrad"
  echo "lone_ph_100k_mrad = $&lone_ph_100k_mrad"
  echo "lone_ph_200k_mrad = $&lone_ph_200k_mrad"
  echo "lone_mag_50k_pct = $&lone_mag_50k_pct"
  echo "lone_mag_100k_pct = $&lone_mag_100k_pct"
  echo "lone_mag_200k_pct = $&lone_mag_200k_pct"
  let limag = imag(lone)
  meas ac lim1 find limag at=1meg
  let peak_db = 20*log10(lmax)
  let core_n1_ff = 1e15*(lim1 - $yim1)/(2*pi*1meg)
  echo "peak_db = $&peak_db"
  echo "core_n1_ff = $&core_n1_ff"
end
.endc
.end
