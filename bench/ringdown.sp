Ammof filter damping at every Q code of the 100 kHz code, band-pass ring-down after a pilot burst
.param ipd_dc=10u pil_amp=2u fpil=100k pil_start=0 pil_stop=1
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=0 c_ia=1 c_nt=1
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vibp)

foreach qcode 0707 1 3
  * The burst lasts at least eight envelope time constants (2Q/w0) at the top of each code's Q range, so
  * that the last two periods before the stop are steady, and the tail at least five. Q = 3 keeps the burst,
  * tail and step of its residual row.
  if $qcode = 0707
    alterparam c_ia=0
    alterparam c_nt=0
    set burst = 40u
    set tail = 25u
    set step = 100n
  end
  if $qcode = 1
    alterparam c_ia=1
    alterparam c_nt=0
    set burst = 40u
    set tail = 25u
    set step = 100n
  end
  if $qcode = 3
    alterparam c_ia=1
    alterparam c_nt=1
    set burst = 100u
    set tail = 70u
    set step = 20n
  end

  * FIND F0
  reset
  ac dec 200 30k 300k
  let gain = mag(i(vibp))
  meas ac peak max gain
  let near = peak*0.999
  meas ac f_low when gain=near rise=1
  meas ac f_high when gain=near fall=1
  let f0 = sqrt(f_low*f_high)

  * BURST OF WHOLE PERIODS
  * The burst stops at a zero crossing of the pilot.
  let periods = floor($burst*f0) + 1
  let stop = periods/f0
  let end = stop + $tail
  set pilot = "$&f0"
  set stop = "$&stop"
  set end = "$&end"
  echo "pilot_hz_q{$qcode} = $pilot"
  echo "stop_s_q{$qcode} = $stop"
  alterparam fpil = $pilot
  alterparam pil_stop = $stop
  reset
  tran $step $end 0 $step
  wrdata ring_q{$qcode}.txt i(vibp)
end
.endc
.end
