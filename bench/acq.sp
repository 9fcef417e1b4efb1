Ammof band-pass Q at every Q code, 100 kHz code, 10 uA, for the mismatch samples
.param ipd_dc=10u pil_amp=0 fpil=100k pil_start=0 pil_stop=0
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=0 c_ia=0 c_nt=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vibp)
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
  ac dec 40 10k 1meg
  wrdata ac_f100_q{$qcode}.txt i(vibp)
end
.endc
.end
