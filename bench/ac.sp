Ammof band-pass response at every f0 and Q code, 10 uA, 3 kHz to 3 MHz
.param ipd_dc=10u pil_amp=0 fpil=100k pil_start=0 pil_stop=0
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=1 c_ia=0 c_nt=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

* Codes 11 of F0 and of Q drive the same lines as codes 10, so the analog top has nine settings.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
    ac dec 40 3k 3meg
    wrdata ac_f{$f0code}_q{$qcode}.txt i(vibp)
  end
end
.endc
.end
