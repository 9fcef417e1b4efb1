Ammof band-pass response at every Q code, 100 kHz code, 10 uA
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

* Q = 0.707
ac dec 60 10k 1meg
wrdata ac_q0707.txt i(vibp)

* Q = 1
alterparam c_ia=1
reset
ac dec 60 10k 1meg
wrdata ac_q1.txt i(vibp)

* Q = 3
alterparam c_nt=1
reset
ac dec 60 10k 1meg
wrdata ac_q3.txt i(vibp)
.endc
.end
