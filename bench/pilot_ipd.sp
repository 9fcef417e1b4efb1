Ammof band-pass gain at f0 against the photodiode average, Q = 3, every f0 code, 10 pF photodiode
.param ipd_dc=10u pil_amp=0 fpil=100k pil_start=0 pil_stop=0
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=1 c_ia=1 c_nt=1
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

* SECOND 5 PF OF JUNCTION
cpj2 pa cath 5p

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
  foreach ipd 1 2 3 5 7 10 14 20
    alterparam ipd_dc = {$ipd}u
    reset
    ac dec 100 15k 700k
    wrdata bp_f{$f0code}_i{$ipd}.txt i(vibp)
  end
end
.endc
.end
