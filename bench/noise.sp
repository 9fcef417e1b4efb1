Ammof band-pass output noise at 1 uA, 100 kHz code, every Q code
.param ipd_dc=1u pil_amp=0 fpil=100k pil_start=0 pil_stop=0
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=0 c_ia=0 c_nt=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

* .noise takes a voltage output, so the band-pass pin current is read through a noiseless 1 Ohm CCVS.
hbp nbp 0 vibp 1

.control
set num_threads=1
* KLU refuses .noise in ngspice 45, so this deck runs on the default Sparse solver.
option sparse
save v(nbp)

foreach qcode 0707 1 3
  if $qcode = 0707
    alterparam c_ia=0
    alterparam c_nt=0
  end
  if $qcode = 1
    alterparam c_ia=1
    alterparam c_nt=0
  end
  if $qcode = 3
    alterparam c_ia=1
    alterparam c_nt=1
  end
  reset
  option sparse

  * BAND EDGES
  * f0 is the geometric centre of the -3 dB edges, and f0/Q their distance.
  ac dec 200 10k 1meg
  let gain = mag(v(nbp))
  meas ac peak max gain
  let edge = peak/sqrt(2)
  meas ac f_lo when gain=edge rise=1
  meas ac f_hi when gain=edge fall=1
  let f0 = sqrt(f_lo*f_hi)
  meas ac gain_f0 find gain at=$&f0
  set flo = "$&f_lo"
  set fhi = "$&f_hi"
  set fc = "$&f0"
  set hc = "$&gain_f0"

  * DENSITY AT F0
  * Three points, because a one-point sweep leaves no integrated plot behind the density plot.
  let fa = $fc - 1
  let fb = $fc + 1
  noise v(nbp) ipdc lin 3 $&fa $&fb
  setplot previous
  let out_f0 = onoise_spectrum[1]
  let in_f0 = out_f0/$hc
  set nc = "$&out_f0"
  set ic = "$&in_f0"

  * NOISE OVER THE BAND
  * 51 linear points, trapezoid rule on the power density.
  noise v(nbp) ipdc lin 51 $flo $fhi
  setplot previous
  let p = onoise_spectrum^2
  let step = ($fhi - $flo)/50
  let out_rms = sqrt((51*mean(p) - (p[0] + p[50])/2)*step)
  let signal_rms = $hc*0.05*1u/sqrt(2)
  let snr = 20*log10(signal_rms/out_rms)

  let f0_khz = $fc/1k
  let q = $fc/($fhi - $flo)
  let gain_f0 = $hc
  let out_f0_pa = $nc*1e12
  let in_f0_na = $ic*1e9
  let out_rms_na = out_rms*1e9
  echo "f0_q{$qcode}_khz = $&f0_khz"
  echo "q_q{$qcode} = $&q"
  echo "gain_f0_q{$qcode} = $&gain_f0"
  echo "out_f0_q{$qcode}_pa = $&out_f0_pa"
  echo "in_f0_q{$qcode}_na = $&in_f0_na"
  echo "out_rms_q{$qcode}_na = $&out_rms_na"
  echo "snr_q{$qcode}_db = $&snr"
  * Every plot is dropped before the next code, so a measure that fails there leaves no stale value.
  destroy all
end
.endc
.end
