* trim_codes: VREF against the selected tap over all 32 codes, one code each 5 us
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/benches/blocks/trim_string.sp
.include $ROOT/benches/blocks/trim_feed.sp

.param slot=5u

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* string, 5 uA down to 0.7 V
ifeed vdd tap31 5u
vbottom tap0 0 0.7
xstring 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ trim_string

* tap wire loads, as at the top level. Without them the fast corner stops at a code edge
* with 'timestep too small' on tap31, which then has only resistors and the feed.
cwire_tap0 tap0 0 4f
cwire_tap1 tap1 0 4f
cwire_tap2 tap2 0 4f
cwire_tap3 tap3 0 4f
cwire_tap4 tap4 0 4f
cwire_tap5 tap5 0 4f
cwire_tap6 tap6 0 4f
cwire_tap7 tap7 0 4f
cwire_tap8 tap8 0 4f
cwire_tap9 tap9 0 4f
cwire_tap10 tap10 0 4f
cwire_tap11 tap11 0 4f
cwire_tap12 tap12 0 4f
cwire_tap13 tap13 0 4f
cwire_tap14 tap14 0 4f
cwire_tap15 tap15 0 4f
cwire_tap16 tap16 0 4f
cwire_tap17 tap17 0 4f
cwire_tap18 tap18 0 4f
cwire_tap19 tap19 0 4f
cwire_tap20 tap20 0 4f
cwire_tap21 tap21 0 4f
cwire_tap22 tap22 0 4f
cwire_tap23 tap23 0 4f
cwire_tap24 tap24 0 4f
cwire_tap25 tap25 0 4f
cwire_tap26 tap26 0 4f
cwire_tap27 tap27 0 4f
cwire_tap28 tap28 0 4f
cwire_tap29 tap29 0 4f
cwire_tap30 tap30 0 4f
cwire_tap31 tap31 0 4f

* code = slot - 16, so the selected tap is the slot number
vtrim0 drive0 0 pulse(0 {vddd} {slot} 1n 1n {slot-1n} {2*slot})
vtrim1 drive1 0 pulse(0 {vddd} {2*slot} 1n 1n {2*slot-1n} {4*slot})
vtrim2 drive2 0 pulse(0 {vddd} {4*slot} 1n 1n {4*slot-1n} {8*slot})
vtrim3 drive3 0 pulse(0 {vddd} {8*slot} 1n 1n {8*slot-1n} {16*slot})
vtrim4 drive4 0 pulse({vddd} 0 {16*slot} 1n 1n {16*slot} {64*slot})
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

.control
set num_threads=1
save v(vref) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
+ v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19)
+ v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29)
+ v(tap30) v(tap31)
tran 0.5u 160u

* sample each slot just before the next code, a miss being half a step away
let step = (v(tap31)[length(v(tap31)) - 1] - v(tap0)[length(v(tap0)) - 1]) / 31
let worst = 0
let wrong = 0
let slot = 0
while slot < 32
  let at = (slot + 1) * 5u - 50n
  let vout = -1
  let vtap = -2
  meas tran vout find v(vref) at=$&at
  meas tran vtap find v(tap$&slot) at=$&at
  let error = abs(vout - vtap)
  if error > worst
    let worst = error
  end
  if error > step / 2
    let wrong = wrong + 1
    echo "tap $&slot missed: vref $&vout against $&vtap"
  end
  let slot = slot + 1
end

let step_mv = step * 1e3
let worst_uv = worst * 1e6
echo "step_mv = $&step_mv"
echo "worst_error_uv = $&worst_uv"
echo "wrong_codes = $&wrong"
if wrong > 0
  echo "trim_codes: $&wrong codes missed their tap"
  quit 1
end
.endc
.end
