* trim_flip: every shifter flips both ways at the detector's release, with its cross-coupled PMOS made three times as strong
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/benches/blocks/trim_string.sp
.include $ROOT/benches/blocks/trim_feed.sp

* Each shifter gets two more copies of MP1 and of MP2 (w=0.3u l=3u, as in the cell) on its
* latch nodes, on VDDT as in the cell. The plain run then floats their sources through 1 TOhm.
.param source_r=1
.subckt stronger LATCH LATCHB VDDT
xlatchb_a LATCHB LATCH source_a VDDT sg13_hv_pmos w=0.3u l=3u ng=1
xlatchb_b LATCHB LATCH source_b VDDT sg13_hv_pmos w=0.3u l=3u ng=1
xlatch_a LATCH LATCHB source_c VDDT sg13_hv_pmos w=0.3u l=3u ng=1
xlatch_b LATCH LATCHB source_d VDDT sg13_hv_pmos w=0.3u l=3u ng=1
rsource_a VDDT source_a {source_r}
rsource_b VDDT source_b {source_r}
rsource_c VDDT source_c {source_r}
rsource_d VDDT source_d {source_r}
.ends stronger

* The search run ramps VDDD from 0.6 to 1.32 V in 200 us with code 0, to find where OK
* rises. The flip runs hold VDDD at that level and load code -1 at 40 us and 0 at 40.5 us.
.param ramp_from=0.6 ramp_to=1.32 level=1.32 flip_at=300u
vdd vdd 0 {vdd}
vddd vddd 0 pwl(0 0 5u {ramp_from} 205u {ramp_to})

* 52 kOhm of R2 base under TAP0 puts the taps at 0.96 to 1.15 V, as in the core, so the
* detector releases where it would at the top level
ifeed vdd tap31 5u
vbottom bottom 0 0.7
xbase1 base1 bottom 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbase2 base2 base1 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbase3 base3 base2 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbase4 tap0 base3 0 rppd w=2e-6 l=100e-6 m=1 b=0
xstring 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ trim_string
cwire_tap0 tap0 0 4f
cwire_tap15 tap15 0 4f
cwire_tap16 tap16 0 4f

vtrim0 drive0 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)
vtrim1 drive1 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)
vtrim2 drive2 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)
vtrim3 drive3 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)
vtrim4 drive4 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k

* PB and VG from the stand-in core
xfeed vdd 0 pb vg trim_feed

xdut vdd vddd 0 pb trim0 trim1 trim2 trim3 trim4
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vref ninvref_trim
cload vref 0 10p

xstronger0 xdut.xshift0.latch xdut.xshift0.latchb xdut.vddt stronger
xstronger1 xdut.xshift1.latch xdut.xshift1.latchb xdut.vddt stronger
xstronger2 xdut.xshift2.latch xdut.xshift2.latchb xdut.vddt stronger
xstronger3 xdut.xshift3.latch xdut.xshift3.latchb xdut.vddt stronger
xstronger4 xdut.xshift4.latch xdut.xshift4.latchb xdut.vddt stronger

.control
set num_threads=1
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vddd) v(xdut.vddt) v(xdut.ok) v(tap0)
+ v(xdut.bit0) v(xdut.bit1) v(xdut.bit2) v(xdut.bit3) v(xdut.bit4)
+ v(xdut.bit0b) v(xdut.bit1b) v(xdut.bit2b) v(xdut.bit3b) v(xdut.bit4b)

* Vectors kept across the runs live in the constant plot, so they are made before the first
* tran. A vector made later belongs to that run's plot and is gone after the next one.
let release_v = -1
let flip_level = -1
let half_in = -1
let failed = 0
let rise_ns = 0
let fall_ns = 0
let margin_rise_ns = 0
let margin_fall_ns = 0
let run = 0

* release: VDDD where OK first passes half of VDDT
tran 0.1u 205u 0 0.1u
let rail = v(xdut.vddt)[length(v(xdut.vddt)) - 1]
let half_rail = rail / 2
meas tran release_v find v(vddd) when v(xdut.ok)=$&half_rail rise=1
if release_v < 0
  echo "trim_flip: OK never rose on the VDDD ramp"
  quit 1
end
let tap0_v = v(tap0)[length(v(tap0)) - 1]
echo "release_v = $&release_v"
echo "tap0_v = $&tap0_v"

* flip runs 10 mV above the release, the ramp's own lag included
let flip_level = release_v + 0.01
alterparam ramp_from=$&flip_level
alterparam ramp_to=$&flip_level
alterparam level=$&flip_level
alterparam flip_at=40u
reset

* run 0 with the extra PMOS, run 1 without
while run < 2
  tran 1n 41.1u 0 2n
  let ok_low = 0
  meas tran ok_low find v(xdut.ok) at=39.9u
  if ok_low < 0.9 * v(xdut.vddt)[0]
    echo "trim_flip: OK low before the flips, run $&run"
    let failed = failed + 10
  end
  let half_in = flip_level / 2
  let half_out = v(xdut.vddt)[length(v(xdut.vddt)) - 1] / 2
  let worst_rise = 0
  let worst_fall = 0
  let bit = 0
  while bit < 5
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in td=39u rise=1 targ v(xdut.bit$&bit) val=$&half_out td=39u rise=1
    if delay < 0
      let failed = failed + 1
    end
    if delay > worst_rise
      let worst_rise = delay
    end
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in td=39u fall=1 targ v(xdut.bit$&bit) val=$&half_out td=39u fall=1
    if delay < 0
      let failed = failed + 1
    end
    if delay > worst_fall
      let worst_fall = delay
    end
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in td=39u rise=1 targ v(xdut.bit{$&bit}b) val=$&half_out td=39u fall=1
    if delay < 0
      let failed = failed + 1
    end
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in td=39u fall=1 targ v(xdut.bit{$&bit}b) val=$&half_out td=39u rise=1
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

echo "flip_vddd_v = $&flip_level"
echo "margin_rise_ns = $&margin_rise_ns"
echo "margin_fall_ns = $&margin_fall_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "failed_flips = $&failed"
if failed > 0
  echo "trim_flip: $&failed flips failed"
  quit 1
end
.endc
.end
