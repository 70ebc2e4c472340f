* trim_novddd: VREF sits at TAP16 while VDDD is 0 V, before and after the core supply has been up
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/benches/blocks/trim_string.sp
.include $ROOT/benches/blocks/trim_feed.sp

* VDD ramps up in 10 us. VDDD comes up at 40 us with code 0,
* code -1 is loaded at 70 us, and VDDD with its pins falls to 0 V at 100 us.
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 40u 0 50u {vddd} 100u {vddd} 110u 0)
vcode code 0 pwl(0 0 70u 0 70.001u {vddd} 100u {vddd} 110u 0)

* the string's feed comes up with VDD, as the core's would
ifeed vdd tap31 pwl(0 0 10u 5u)
vbottom tap0 0 pwl(0 0 10u 0.7)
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

rtrim0 code trim0 1k
rtrim1 code trim1 1k
rtrim2 code trim2 1k
rtrim3 code trim3 1k
rtrim4 code trim4 1k

* PB and VG from the stand-in core
xfeed vdd 0 pb vg trim_feed

xdut vdd vddd 0 pb trim0 trim1 trim2 trim3 trim4
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vref ninvref_trim
cload vref 0 10p

* The VDD ramp stops on 'timestep too small' near VDD 0.7 to 0.9 V, where the MSB mux first
* conducts into the load, unless the truncation error tolerance is tightened.
.option trtol=1

.control
set num_threads=1
save v(vref) v(tap0) v(tap31) v(vdd) v(vddd) v(code)
* every source starts at 0 V, so the initial operating point is the discharged circuit
tran 0.5u 140u

* tap index from VREF, read at the end of each phase
let step = (v(tap31)[length(v(tap31)) - 1] - v(tap0)[length(v(tap0)) - 1]) / 31
let bottom = v(tap0)[length(v(tap0)) - 1]
let phase = 0
while phase < 4
  let at = 38u + 30u * phase
  let vout = -1
  meas tran vout find v(vref) at=$&at
  let index = (vout - bottom) / step
  if phase = 0
    let tap_vdd_only = index
  end
  if phase = 1
    let tap_code0 = index
  end
  if phase = 2
    let tap_code_minus1 = index
  end
  if phase = 3
    let tap_vddd_lost = index
  end
  let phase = phase + 1
end

echo "tap_vdd_only = $&tap_vdd_only"
echo "tap_code0 = $&tap_code0"
echo "tap_code_minus1 = $&tap_code_minus1"
echo "tap_vddd_lost = $&tap_vddd_lost"

* half a step off the expected tap is a wrong code
let wrong = 0
if abs(tap_vdd_only - 16) > 0.5 or abs(tap_code0 - 16) > 0.5
  let wrong = wrong + 1
end
if abs(tap_code_minus1 - 15) > 0.5 or abs(tap_vddd_lost - 16) > 0.5
  let wrong = wrong + 1
end
if wrong > 0
  echo "trim_novddd: VREF away from its expected tap"
  quit 1
end
.endc
.end
