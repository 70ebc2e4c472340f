* trim_flip: every shifter flips both ways with its cross-coupled PMOS made three times as strong
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/benches/blocks/trim_string.sp

* Each shifter gets two more copies of MP1 and of MP2 (w=0.3u l=3u, as in the cell) on its
* latch nodes. The plain run then floats their sources through 1 TOhm.
.param source_r=1
.subckt stronger LATCH LATCHB VDD
xlatchb_a LATCHB LATCH source_a VDD sg13_hv_pmos w=0.3u l=3u ng=1
xlatchb_b LATCHB LATCH source_b VDD sg13_hv_pmos w=0.3u l=3u ng=1
xlatch_a LATCH LATCHB source_c VDD sg13_hv_pmos w=0.3u l=3u ng=1
xlatch_b LATCH LATCHB source_d VDD sg13_hv_pmos w=0.3u l=3u ng=1
rsource_a VDD source_a {source_r}
rsource_b VDD source_b {source_r}
rsource_c VDD source_c {source_r}
rsource_d VDD source_d {source_r}
.ends stronger

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

ifeed vdd tap31 5u
vbottom tap0 0 0.7
xstring 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ trim_string
cwire_tap15 tap15 0 4f
cwire_tap16 tap16 0 4f

* code 0, then -1 from 100 ns, then 0 again from 600 ns
vtrim0 drive0 0 pulse(0 {vddd} 100n 1n 1n 499n 10u)
vtrim1 drive1 0 pulse(0 {vddd} 100n 1n 1n 499n 10u)
vtrim2 drive2 0 pulse(0 {vddd} 100n 1n 1n 499n 10u)
vtrim3 drive3 0 pulse(0 {vddd} 100n 1n 1n 499n 10u)
vtrim4 drive4 0 pulse(0 {vddd} 100n 1n 1n 499n 10u)
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k

xdut vdd vddd 0 trim0 trim1 trim2 trim3 trim4
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vref ninvref_trim
cload vref 0 10p

xstronger0 xdut.xshift0.latch xdut.xshift0.latchb vdd stronger
xstronger1 xdut.xshift1.latch xdut.xshift1.latchb vdd stronger
xstronger2 xdut.xshift2.latch xdut.xshift2.latchb vdd stronger
xstronger3 xdut.xshift3.latch xdut.xshift3.latchb vdd stronger
xstronger4 xdut.xshift4.latch xdut.xshift4.latchb vdd stronger

.control
set num_threads=1
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(vddd)
+ v(xdut.bit0) v(xdut.bit1) v(xdut.bit2) v(xdut.bit3) v(xdut.bit4)
+ v(xdut.bit0b) v(xdut.bit1b) v(xdut.bit2b) v(xdut.bit3b) v(xdut.bit4b)
let failed = 0
let rise_ns = 0
let fall_ns = 0
let margin_rise_ns = 0
let margin_fall_ns = 0
let run = 0

* run 0 with the extra PMOS, run 1 without
while run < 2
  tran 1n 1.1u
  let half_in = v(vddd)[0] / 2
  let half_out = v(vdd)[0] / 2
  let worst_rise = 0
  let worst_fall = 0
  let bit = 0
  while bit < 5
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in rise=1 targ v(xdut.bit$&bit) val=$&half_out rise=1
    if delay < 0
      let failed = failed + 1
    end
    if delay > worst_rise
      let worst_rise = delay
    end
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in fall=1 targ v(xdut.bit$&bit) val=$&half_out fall=1
    if delay < 0
      let failed = failed + 1
    end
    if delay > worst_fall
      let worst_fall = delay
    end
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in rise=1 targ v(xdut.bit{$&bit}b) val=$&half_out fall=1
    if delay < 0
      let failed = failed + 1
    end
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in fall=1 targ v(xdut.bit{$&bit}b) val=$&half_out rise=1
    if delay < 0
      let failed = failed + 1
    end
    let bit = bit + 1
  end
  if run = 0
    let margin_rise_ns = worst_rise * 1e9
    let margin_fall_ns = worst_fall * 1e9
    alterparam source_r=1e12
    reset
  else
    let rise_ns = worst_rise * 1e9
    let fall_ns = worst_fall * 1e9
  end
  let run = run + 1
end

echo "margin_rise_ns = $&margin_rise_ns"
echo "margin_fall_ns = $&margin_fall_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "failed_flips = $&failed"
.endc
.end
