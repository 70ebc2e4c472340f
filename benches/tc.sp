* tc: VREF from -40 to 125 C after a one-point trim at 27 C and 3.3 V
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p
btarget target 0 v={vref_target}
bsupply supply 0 v={vdd}

.control
set num_threads=1
shell rm -f trim_table.txt target.txt trim_code.txt tc_start.txt tc_hot.txt tc_cold.txt
let level = 0
let row_vdd = 0
let target_mv = 0
let best = 0
let best_error = 1e9
let code = -16
let tap = 0
let word = 0
let bit = 0
let value = 0
let vref_mv = 0
let error = 0

* the corner's own operating point, middle code
op
let level = v(vddd)
let row_vdd = v(supply)
let target_mv = v(target) * 1e3
let untrimmed_corner_mv = v(vref) * 1e3 - target_mv
echo "untrimmed_corner_mv = $&untrimmed_corner_mv"
echo "$&target_mv" > target.txt
destroy all

* one-point trim at 27 C and 3.3 V. The mux tree passes a tap to VREF with no
* DC load, so code c gives TAP(c+16) (code 0, TAP16, is the middle); one
* operating point reads every code, where an operating point a code fails to
* converge from scratch at some corners. The trim bench walks the codes
* through the mux tree itself.
option temp=27
alter vdd dc = 3.3
op
if abs(v(vref) - v(xdut.tap16)) > 1e-6
  echo "tc: VREF at code 0 is not TAP16"
  quit 1
end
while code < 16
  let vref_mv = v(xdut.tap$&tap) * 1e3
  echo "$&code $&vref_mv" >> trim_table.txt
  let error = abs(vref_mv - target_mv) + 1e-6 * abs(code)
  if error < best_error
    let best_error = error
    let best = code
  end
  let code = code + 1
  let tap = code + 16
end
destroy all
echo "$&best" > trim_code.txt

* trimmed code, the row's supply, the whole temperature range
let word = best + 32 * (best lt 0)
let bit = 0
while bit < 5
  let value = level * (floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1)))
  alter vtrim$&bit dc = $&value
  let bit = bit + 1
end
* The sweeps start at 25 C and run outward. Their first point must equal this
* operating point, because a sweep's first point once came out 180 mV off a
* true solution after the code was altered (see doc/failures.rst).
alter vdd dc = $&row_vdd
option temp=25
op
echo "$&v(vref)" > tc_start.txt
destroy all
dc temp 25 125 5
wrdata tc_hot.txt v(vref)
dc temp 25 -40 -5
wrdata tc_cold.txt v(vref)
.endc
.end
