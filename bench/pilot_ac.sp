Ammof band-pass gain at f0 at 1 uA against 10 uA, Q = 3, every f0 code, 10 pF photodiode
.param ipd_dc=10u pil_amp=0 fpil=100k pil_start=0 pil_stop=0
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=1 c_ia=1 c_nt=1
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

* SECOND 5 PF OF JUNCTION
cpj2 pa cath 5p

.control
set num_threads=1
save i(vibp)

foreach f0code 50 100 200
  if $f0code = 50
    alterparam c_b1=1
    alterparam c_b2=1
  end
  if $f0code = 100
    alterparam c_b1=1
    alterparam c_b2=0
  end
  if $f0code = 200
    alterparam c_b1=0
    alterparam c_b2=0
  end

  * F0 AT 10 UA
  * The peak is taken as the geometric centre of the points 0.1 % below it, as the pilot sweep does.
  alterparam ipd_dc = 10u
  reset
  ac dec 200 15k 700k
  let gain = mag(i(vibp))
  meas ac peak max gain
  let near = peak*0.999
  meas ac f_low when gain=near rise=1
  meas ac f_high when gain=near fall=1
  let f0 = sqrt(f_low*f_high)
  set f0 = "$&f0"
  meas ac g10 find gain at=$f0
  set g10 = "$&g10"

  * SAME FREQUENCY AT 1 UA
  alterparam ipd_dc = 1u
  reset
  ac dec 200 15k 700k
  let gain = mag(i(vibp))
  meas ac g1 find gain at=$f0

  let ratio = g1/$g10
  let f0_khz = $f0/1k
  echo "f0_{$f0code}_khz = $&f0_khz"
  echo "ratio_{$f0code} = $&ratio"
end
.endc
.end
