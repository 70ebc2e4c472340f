* trimreg_power: power-up with the trim register in reset, then a load of code -1
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/build/netlists/ninvref_trimreg.spice

* supplies from 0 V
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 10u {vddd})

* Clock, reset and load come from generators at VDDD levels with 1 kOhm and 1 ns
* edges. The clock runs at 1 MHz to keep the step count down, and a kit buffer on
* VDDD drives the register's clock pin.
vclk_phase clk_phase 0 pulse(0 1 0.5u 1n 1n 0.499u 1u)
bclk clk_source 0 v=v(vddd)*v(clk_phase)
rclk clk_source clk_in 1k
xclkbuf clk clk_in vddd 0 sg13g2_buf_2

* reset released at 20 us, LOAD high around the rising edge at 80.5 us
vrst_phase rst_phase 0 pwl(0 0 20u 0 20.001u 1)
brst rst_source 0 v=v(vddd)*v(rst_phase)
rrst rst_source rst_n 1k
vload_phase load_phase 0 pwl(0 0 80u 0 80.001u 1 81u 1 81.001u 0)
bload load_source 0 v=v(vddd)*v(load_phase)
rload load_source load 1k

* code -1 waits on CODE
rcode0 vddd code0 1k
rcode1 vddd code1 1k
rcode2 vddd code2 1k
rcode3 vddd code3 1k
rcode4 vddd code4 1k

xreg clk rst_n load code0 code1 code2 code3 code4 q0 q1 q2 q3 q4 vddd 0 ninvref_trimreg

* the register drives each TRIM pin through 1 kOhm
rtrim0 q0 trim0 1k
rtrim1 q1 trim1 1k
rtrim2 q2 trim2 1k
rtrim3 q3 trim3 1k
rtrim4 q4 trim4 1k
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p
blevel row_level 0 v={vddd}

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the ramp
option trtol=1
let vref_dc = 0
let tap_dc = 0
let level = 0
let code_dc = 0
let half = 0
let cross = -1
let settled0 = -1
let settled1 = -1
let edge = -1
let before = -1
let final = -1
let band0 = 0
let band1 = 0
let low_bits = 0
let high_bits = 0

* The conducting state with the register in reset: VREF at code 0 (TAP16), and
* TAP15, which VREF reaches at code -1 because the mux tree carries no DC current.
op
let vref_dc = v(vref)
let tap_dc = v(xdut.tap15)
let level = v(row_level)
let code_dc = v(q0) + v(q1) + v(q2) + v(q3) + v(q4)
if vref_dc < 0.9 or vref_dc > 1.4
  echo "trimreg_power: the DC solution is not conducting (VREF $&vref_dc V)"
  quit 1
end
if code_dc > 0.5 * level
  echo "trimreg_power: the register's outputs are not low in reset at DC"
  quit 1
end
destroy all

* from every node discharged; steps below 10 ns carry the core through the ramp
save v(vdd) v(vref) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4)
tran 5n 112u 0 10n uic

let half = level / 2
meas tran cross when v(vdd)=2.3 rise=1
meas tran edge when v(clk)=$&half rise=1 from=80.2u
meas tran before avg v(vref) from=79u to=80u
meas tran final avg v(vref) from=110u to=112u

* settling to 1 % at code 0, before the load
let band0 = 0.01 * vref_dc
let error0 = abs(v(vref) - vref_dc)
meas tran settled0 when error0=$&band0 cross=last from=0 to=80u

* settling to 0.1 % of TAP15 after the load, about a sixth of a code step
let band1 = 0.001 * tap_dc
let error1 = abs(v(vref) - tap_dc)
meas tran settled1 when error1=$&band1 cross=last from=$&edge to=112u

if cross < 0 or edge < 0 or before < 0 or final < 0 or settled0 < 0 or settled1 < 0
  echo "trimreg_power: a measure failed"
  quit 1
end

* every register output low before the load and high at the end
foreach bit 0 1 2 3 4
  let low = -1
  let high = -1
  meas tran low avg v(q$bit) from=79u to=80u
  meas tran high avg v(q$bit) from=110u to=112u
  if low < 0 or high < 0
    echo "trimreg_power: a register output measure failed"
    quit 1
  end
  if low < 0.1 * level
    let low_bits = low_bits + 1
  end
  if high > 0.9 * level
    let high_bits = high_bits + 1
  end
end
if low_bits < 5 or high_bits < 5
  echo "trimreg_power: the register did not hold code 0 and then load code -1"
  quit 1
end

* VREF must have held its band for 20 us before each window ends, so the windows
* cover the rows' limits of 50 and 10 us
if abs(before / vref_dc - 1) > 0.01 or settled0 > 60u
  echo "trimreg_power: VREF did not settle at code 0 before the load (at 79 to 80 us $&before V, op $&vref_dc V)"
  quit 1
end
if abs(final / tap_dc - 1) > 0.001 or settled1 > 92u
  echo "trimreg_power: VREF did not settle at code -1 (at 110 to 112 us $&final V, TAP15 $&tap_dc V)"
  quit 1
end

let settle_code0_us = (settled0 - cross) * 1e6
if settle_code0_us < 0
  let settle_code0_us = 0
end
let settle_load_us = (settled1 - edge) * 1e6
if settle_load_us < 0
  let settle_load_us = 0
end
let load_step_mv = (tap_dc - vref_dc) * 1e3
echo "settle_code0_us = $&settle_code0_us"
echo "settle_load_us = $&settle_load_us"
echo "load_step_mv = $&load_step_mv"
.endc
.end
