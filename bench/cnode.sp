Ammof integrator node admittance, node 1 and node 2, every f0 and Q code, on the real bias
.param qhi=0 qthird=0

* SUPPLY AND REFERENCE CURRENT
vdda  vdda 0 {vdd}
vrefs refs 0 3.3
iref  refs iref 1u
rref  refs iref 100meg
cref  refs iref 1p

* X CARRIES THE FRONT'S 200 NA, AS AT 10 UA ON THE PHOTODIODE
ix 0 x dc -200n
rx x 0 1g
cx x 0 1p

* CONTROLS AT VDDA LEVELS
ven  en0  0 {vdd}
venb enb0 0 0
vrst rst0 0 0
vrsb rsb0 0 {vdd}
vb1  b10  0 {vdd}
vb1b b1b0 0 0
vb2  b20  0 {vdd}
vb2b b2b0 0 0
vih  ih0  0 {vdd*qhi}
vihb ihb0 0 {vdd*(1-qhi)}
vnt  nt0  0 {vdd*qthird}
vntb ntb0 0 {vdd*(1-qthird)}
ren  en0  en      1k
renb enb0 enb     1k
rrst rst0 rst     1k
rrsb rsb0 rstb    1k
rb1  b10  b1n     1k
rb1b b1b0 b1bn    1k
rb2  b20  b2n     1k
rb2b b2b0 b2bn    1k
rih  ih0  iahi    1k
rihb ihb0 iahib   1k
rnt  nt0  nthird  1k
rntb ntb0 nthirdb 1k

* EVERY BLOCK ON NODE 1 AND NODE 2
* OTA1's X copy goes to a follower of X, so that node 1 sees no damping loop. X still carries the
* front's DC, which biases the MO-CCCA and its output on node 1 as in the macro.
xbias  vdda 0 iref en enb vbn vbnc vbp vbpc vcm ammof_bias
xmocca vdda 0 x a b en enb vbn vbnc vbp vbpc ammof_mocca
xcore  vdda 0 a b n1 en enb iahi iahib nthird nthirdb vbn vbnc vbp vbpc ammof_mocca_core
xtrim  vdda 0 n1 vcm iahi iahib nthird nthirdb ammof_ctrim
xota1  vdda 0 n1 vcm n2 xo bpo en enb vbn vbnc vbp vbpc ammof_ota1
xota2  vdda 0 n2 vcm n1 lpo en enb vbn vbnc vbp vbpc ammof_ota2
xcap   vdda 0 n1 n2 vcm rst rstb b1n b1bn b2n b2bn ammof_capbank
ex     xo 0 x 0 1
xbpl   bpo bpo 0 0 sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u
xlpl   lpo lpo 0 0 sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u

* NODES HELD AT VCM, ONE DRIVEN AT A TIME
* Both nodes sit on VCM, so the MO-CCCA's DC flows into vn1 and not into OTA2's output as in the macro.
* Moving node 2 to balance it left some operating points to the transient fallback, and it moved the node
* capacitances by less than 0.01 %.
en1 n1h 0 vcm 0 1
vn1 n1 n1h dc 0 ac 0
en2 n2h 0 vcm 0 1
vn2 n2 n2h dc 0 ac 0

* WIRE LOADS
cw_x  x  0 60f
cw_a  a  0 30f
cw_b  b  0 30f
cw_n1 n1 0 80f
cw_n2 n2 0 80f
cw_bpo bpo 0 40f
cw_lpo lpo 0 40f

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vn1) i(vn2) v(vdda)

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

  op
  let i1dc = 1e9*i(vn1)
  set i1dc = "$&i1dc"
  let vdd_v = v(vdda)
  set vdd_v = "$&vdd_v"
  echo "Q code $code"
  echo "n1_dc_na = $i1dc"

  foreach f0code 50 100 200
    if $f0code = 50
      alter vb1 dc = $vdd_v
      alter vb1b dc = 0
      alter vb2 dc = $vdd_v
      alter vb2b dc = 0
    end
    if $f0code = 100
      alter vb1 dc = $vdd_v
      alter vb1b dc = 0
      alter vb2 dc = 0
      alter vb2b dc = $vdd_v
    end
    if $f0code = 200
      alter vb1 dc = 0
      alter vb1b dc = $vdd_v
      alter vb2 dc = 0
      alter vb2b dc = $vdd_v
    end
    let w = 2*pi*1e3*$f0code
    set w = "$&w"

    * NODE 1 DRIVEN
    alter vn2 acmag=0
    alter vn1 acmag=1
    ac lin 3 10 {$f0code}k
    let y = -i(vn1)
    let c1 = 1e12*imag(y[2])/$w
    let g1 = 1e9*real(y[2])
    let g01 = 1e9*real(y[0])
    echo "c_n1_{$f0code}k_pf = $&c1"
    echo "g_n1_{$f0code}k_ns = $&g1"
    echo "g0_n1_{$f0code}k_ns = $&g01"

    * NODE 2 DRIVEN
    alter vn1 acmag=0
    alter vn2 acmag=1
    ac lin 3 10 {$f0code}k
    let y = -i(vn2)
    let c2 = 1e12*imag(y[2])/$w
    let g2 = 1e9*real(y[2])
    let g02 = 1e9*real(y[0])
    echo "c_n2_{$f0code}k_pf = $&c2"
    echo "g_n2_{$f0code}k_ns = $&g2"
    echo "g0_n2_{$f0code}k_ns = $&g02"
  end
end
.endc
.end
