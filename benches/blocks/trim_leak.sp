* trim_leak: VREF against an unloaded copy of the string, every code, for the tree's leakage
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/benches/blocks/trim_string.sp
.include $ROOT/benches/blocks/trim_feed.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* Two equal strings with 52 kOhm of R2 base, so the taps see 52 to 89 kOhm. Only the first
* carries the tree.
ifeed 0 tap31 5u
vbottom bottom 0 0.7
xbase1 base1 bottom 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbase2 base2 base1 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbase3 base3 base2 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbase4 tap0 base3 0 rppd w=2e-6 l=100e-6 m=1 b=0
xstring 0
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ trim_string

ifeed_bare 0 bare31 5u
xbare_base1 bare_base1 bottom 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbare_base2 bare_base2 bare_base1 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbare_base3 bare_base3 bare_base2 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbare_base4 bare0 bare_base3 0 rppd w=2e-6 l=100e-6 m=1 b=0
xbare 0
+ bare0 bare1 bare2 bare3 bare4 bare5 bare6 bare7 bare8 bare9 bare10 bare11 bare12 bare13 bare14 bare15
+ bare16 bare17 bare18 bare19 bare20 bare21 bare22 bare23 bare24 bare25 bare26 bare27 bare28 bare29 bare30 bare31
+ trim_string

vtrim0 drive0 0 0
vtrim1 drive1 0 0
vtrim2 drive2 0 0
vtrim3 drive3 0 0
vtrim4 drive4 0 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k

* PB and VG from the stand-in core, on its own probe so that the trim block's draw can be read
vfeed_supply vdd vdd_feed 0
xfeed vdd_feed 0 pb vg trim_feed

xdut vdd vddd 0 pb trim0 trim1 trim2 trim3 trim4
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vref ninvref_trim
cload vref 0 10p

.control
set num_threads=1
let worst = 0
let wrong = 0
let level = 0
let index = 0
let code = 0
let bit = 0
let value = 0
let idd_code0_na = -1
let idd_code_minus1_na = -1

* VDDD level first, then one operating point a tap. The pins set every latch, so each
* point is unique.
op
let level = v(vddd)
destroy all
while index < 32
  let code = index - 16 + 32 * (index lt 16)
  let bit = 0
  while bit < 5
    let value = level * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vtrim$&bit dc = $&value
    let bit = bit + 1
  end
  op
  let error = v(vref) - v(bare$&index)
  if abs(error) > abs(worst)
    let worst = error
  end
  if abs(v(vref) - v(tap$&index)) > 3m
    let wrong = wrong + 1
  end
  if index = 15
    let idd_code_minus1_na = -(i(vdd) + i(vfeed_supply)) * 1e9
  end
  if index = 16
    let idd_code0_na = -(i(vdd) + i(vfeed_supply)) * 1e9
  end
  destroy all
  let index = index + 1
end

let leak_error_uv = worst * 1e6
echo "leak_error_uv = $&leak_error_uv"
echo "wrong_codes = $&wrong"
echo "idd_code0_na = $&idd_code0_na"
echo "idd_code_minus1_na = $&idd_code_minus1_na"
if wrong > 0
  echo "trim_leak: $&wrong codes missed their tap"
  quit 1
end
.endc
.end
