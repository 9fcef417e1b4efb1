Ammof band-pass pilot gain at 1 uA on every f0 and Q code, 20 % pilot at the f0 found at 10 uA
.param ipd_dc=10u pil_amp=0 fpil=100k pil_start=0 pil_stop=1
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=1 c_ia=0 c_nt=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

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
      set qnominal = 0.707
    end
    if $qcode = 1
      alterparam c_ia=1
      alterparam c_nt=0
      set qnominal = 1
    end
    if $qcode = 3
      alterparam c_ia=1
      alterparam c_nt=1
      set qnominal = 3
    end

    * F0 AT 10 UA
    * The peak is taken as the geometric centre of the points 0.1 % below it.
    alterparam ipd_dc = 10u
    alterparam pil_amp = 0
    reset
    ac dec 200 15k 700k
    wrdata ac10_f{$f0code}_q{$qcode}.txt i(vibp)
    let gain = mag(i(vibp))
    meas ac peak max gain
    let near = peak*0.999
    meas ac f_low when gain=near rise=1
    meas ac f_high when gain=near fall=1
    let f0 = sqrt(f_low*f_high)

    * Seven envelope time constants 2Q/w0, then four measured periods and one to spare.
    let start = (floor(7*2*$qnominal/(2*pi)) + 1)/f0
    let stop = start + 5/f0
    let step = 1/(250*f0)
    set pilot = "$&f0"
    set start = "$&start"
    set stop = "$&stop"
    set step = "$&step"
    echo "pilot_hz_f{$f0code}_q{$qcode} = $pilot"
    echo "start_s_f{$f0code}_q{$qcode} = $start"

    * SMALL SIGNAL AT 1 UA
    alterparam ipd_dc = 1u
    reset
    ac dec 200 15k 700k
    wrdata ac1_f{$f0code}_q{$qcode}.txt i(vibp)

    * 20 % PILOT AT 1 UA
    alterparam pil_amp = 0.2u
    alterparam fpil = $pilot
    reset
    tran $step $stop 0 $step
    wrdata pilot_f{$f0code}_q{$qcode}.txt i(vibp)
  end
end
.endc
.end
