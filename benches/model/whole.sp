* model whole: VREF at every code at 27 C and 3.3 V, and from -40 to 125 C at codes -16, 0 and +15 at 2.3, 3.3 and 3.6 V
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p

.control
set num_threads=1
set wr_singlescale
shell rm -f whole_corner.txt whole_codes.txt whole_start.txt whole_hot.txt whole_cold.txt
let level = 0
let code = 0
let word = 0
let bit = 0
let value = 0
let run = 0
let supply = 0
let index = 0
compose levels values 2.3 3.3 3.6
compose codes values -16 0 15

* the corner's own point, code 0
op
let level = v(vddd)
wrdata whole_corner.txt v(vref)
destroy all

* Every code from its own operating point, with the pins driven through 1 kOhm.
* Reading the taps of one solution would miss a fault in the mux tree.
option temp=27
alter vdd dc = 3.3
set appendwrite
let code = -16
while code < 16
  let word = code + 32 * (code lt 0)
  let bit = 0
  while bit < 5
    let value = level * (floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1)))
    alter vtrim$&bit dc = $&value
    let bit = bit + 1
  end
  op
  wrdata whole_codes.txt v(vref)
  destroy all
  let code = code + 1
end
unset appendwrite

* Temperature runs, supply by supply and code by code, appended in that order.
* Each starts from the 25 C solution and runs outward, and its first point must
* equal that solution.
set appendwrite
let run = 0
while run < 9
  let supply = levels[floor(run / 3)]
  let code = codes[run - 3 * floor(run / 3)]
  let word = code + 32 * (code lt 0)
  let bit = 0
  while bit < 5
    let value = level * (floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1)))
    alter vtrim$&bit dc = $&value
    let bit = bit + 1
  end
  alter vdd dc = $&supply
  option temp=25
  op
  wrdata whole_start.txt v(vref)
  destroy all
  dc temp 25 125 5
  wrdata whole_hot.txt v(vref)
  destroy all
  dc temp 25 -40 -5
  wrdata whole_cold.txt v(vref)
  destroy all
  let run = run + 1
end
unset appendwrite
.endc
.end
