* trim_settle: VREF settling to 0.1 % after a code load, with 10 pF and the string's own impedance
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/benches/blocks/trim_string.sp
.include $ROOT/benches/blocks/trim_feed.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* 52 kOhm of R2 base under TAP0 puts the taps at 0.96 to 1.15 V and 52 to 89 kOhm, as in the core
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

* code 0, then -16 at 5 us (TAP0), +15 at 35 us (TAP31) and -1 at 65 us (TAP15)
vtrim0 drive0 0 pwl(0 0 35u 0 35.001u {vddd})
vtrim1 drive1 0 pwl(0 0 35u 0 35.001u {vddd})
vtrim2 drive2 0 pwl(0 0 35u 0 35.001u {vddd})
vtrim3 drive3 0 pwl(0 0 35u 0 35.001u {vddd})
vtrim4 drive4 0 pwl(0 0 5u 0 5.001u {vddd} 35u {vddd} 35.001u 0 65u 0 65.001u {vddd})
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
save v(vref) v(tap0) v(tap15) v(tap31)
tran 0.2u 95u

let worst = 0
let failed = 0
let edges = vector(3)
let edges[0] = 5u
let edges[1] = 35u
let edges[2] = 65u
let step = 0
while step < 3
  let start = edges[step]
  let stop = start + 29.9u
  let final = -1
  meas tran final find v(vref) at=$&stop
  if final < 0
    echo "trim_settle: no final value for the step at $&start"
    quit 1
  end
  let band = 1m * final
  let error = abs(v(vref) - final)
  let settled = -1
  meas tran settled when error=$&band cross=last from=$&start to=$&stop
  if settled < 0
    let failed = failed + 1
  end
  if settled - start > worst
    let worst = settled - start
  end
  let step = step + 1
end

* the final taps, as a check that each load landed
let tap_code_minus16 = -1
let tap_code15 = -1
let tap_code_minus1 = -1
meas tran tap_code_minus16 find v(vref) at=34.9u
meas tran tap_code15 find v(vref) at=64.9u
meas tran tap_code_minus1 find v(vref) at=94.9u
let wrong = 0
if abs(tap_code_minus16 - v(tap0)[length(v(tap0)) - 1]) > 3m
  let wrong = wrong + 1
end
if abs(tap_code15 - v(tap31)[length(v(tap31)) - 1]) > 3m
  let wrong = wrong + 1
end
if abs(tap_code_minus1 - v(tap15)[length(v(tap15)) - 1]) > 3m
  let wrong = wrong + 1
end

let settle_us = worst * 1e6
echo "settle_us = $&settle_us"
echo "unsettled_steps = $&failed"
echo "wrong_codes = $&wrong"
if failed > 0 or wrong > 0
  echo "trim_settle: $&failed steps unsettled, $&wrong codes missed their tap"
  quit 1
end
.endc
.end
