Ammof outputs against the photodiode current, 100 kHz code, every Q code
.param ipd_dc=10u pil_amp=0 fpil=100k pil_start=0 pil_stop=0
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=0 c_ia=0 c_nt=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "lp_pedestal_a = 3e-6"
save i(vilp) i(vibp)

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

  * LOW-PASS DC
  reset
  dc ipdc 0 20u 0.5u
  wrdata lp_q{$qcode}.txt i(vilp)

  * BAND-PASS AT EACH AVERAGE
  foreach ipd 1 2 3 5 7 10 14 20
    alterparam ipd_dc = {$ipd}u
    reset
    ac dec 100 20k 500k
    wrdata bp_q{$qcode}_i{$ipd}.txt i(vibp)
  end
  alterparam ipd_dc = 10u
end
.endc
.end
