MO-CCCA gain K per Q code, input stage and core together on the real bias

.param ixv=-200n qhi=0 qthird=0 enable=1 vcore={vdd}

* SUPPLIES
* The core has its own supply source, so that its headroom can be swept.
vdm vdm 0 {vdd}
vdc vdc 0 {vcore}
vdb vdb 0 {vdd}

* CONTROLS AT VDDA LEVELS
ven  en0  0 {vdd*enable}
venb enb0 0 {vdd*(1-enable)}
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

* REFERENCE CURRENT AND BIAS
vrefs refs 0 3.3
iref  refs iref 1u
rref  refs iref 100meg
cref  refs iref 1p
xbias vdb 0 iref en enb vbn vbnc vbp vbpc vcm ammof_bias

* INPUT CURRENT THROUGH A HIGH SOURCE IMPEDANCE
ix 0 x dc {ixv} ac 1
rx x 0 1g
cx x 0 1p

* DEVICE UNDER TEST
xm vdm 0 x a b en enb vbn vbnc vbp vbpc ammof_mocca
xc vdc 0 a b n1 en enb iahi iahib nthird nthirdb vbn vbnc vbp vbpc ammof_mocca_core

* NODE 1 HELD AT VCM
en1 n1e 0 vcm 0 1
vn1 n1 n1e 0

.options method=gear reltol=1e-4
.control
set num_threads=1
set margin = 10

foreach code 0707 1 3
  if $code = 0707
    alterparam qhi=0
    alterparam qthird=0
    let target = 1.0
  end
  if $code = 1
    alterparam qhi=1
    alterparam qthird=0
    let target = 0.707
  end
  if $code = 3
    alterparam qhi=1
    alterparam qthird=1
    let target = 0.236
  end
  alterparam ixv=-200n
  alterparam vcore={vdd}
  reset

  * K at -200 nA, and at the ends of the input range
  * sweep index: 0 at -500 nA, 20 nA a step, 13 at -240, 15 at -200, 17 at -160, 25 at 0, 30 at +100
  dc ix -500n 120n 20n
  let io = i(vn1)
  let ie = 20n*vector(32) - 500n - v(x)/1g
  let k = (io[17]-io[13])/(ie[17]-ie[13])
  let k_err_pct = 100*(k/target - 1)
  let k480 = (io[2]-io[0])/(ie[2]-ie[0])
  let kp100 = (io[31]-io[29])/(ie[31]-ie[29])
  let ioff_na = 1e9*io[25]
  echo "Q code $code"
  echo "k = $&k"
  echo "k_err_{$code}_pct = $&k_err_pct"
  echo "k480 = $&k480"
  echo "kp100 = $&kp100"
  echo "ioff_na = $&ioff_na"

  * CORE HEADROOM
  * VDDA of the core is lowered until K at -200 nA moves 1 %; the margin is how far that lies below the supply.
  let vtop = v(vdm)[0]
  let vlow = vtop - 1.2
  set vtop = "$&vtop"
  set vlow = "$&vlow"
  alterparam ixv=-240n
  reset
  dc vdc $vlow $vtop 5m
  set lowplot = $curplot
  let low = i(vn1)
  alterparam ixv=-160n
  reset
  dc vdc $vlow $vtop 5m
  let kv = (i(vn1) - {$lowplot}.low)/80n
  let kv = kv/kv[length(kv)-1]
  let bad = abs(kv - 1) > 0.01
  let worst = vecmax(bad*vector(length(kv)))
  if worst = 0
    echo "mocca_k: K never moved 1 % over the 1.2 V headroom sweep"
    quit 1
  end
  let ia_margin_mv = 5*(length(kv) - 1 - worst)
  echo "ia_margin_mv = $&ia_margin_mv"
end
.endc
.end
