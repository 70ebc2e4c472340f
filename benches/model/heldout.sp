* model heldout: VREF off the comparison's grid, at 2.5, 2.9 and 3.45 V, codes -9, -1, 7 and 12, from -38.5 to 121.5 C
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
shell rm -f heldout_start.txt heldout_hot.txt heldout_cold.txt
let level = 0
let code = 0
let word = 0
let bit = 0
let value = 0
let run = 0
let supply = 0
compose levels values 2.5 2.9 3.45
* compose reads a leading minus as a subtraction, so the codes are built from positive values
compose codes values 0 8 16 21
let codes = codes - 9

op
let level = v(vddd)
destroy all

* Supply by supply and code by code, appended in that order. Each run starts
* from its solution at 26.5 C and sweeps outward in 5 C steps, so that every
* temperature falls between two of the comparison's.
set appendwrite
while run < 12
  let supply = levels[floor(run / 4)]
  let code = codes[run - 4 * floor(run / 4)]
  let word = code + 32 * (code lt 0)
  let bit = 0
  while bit < 5
    let value = level * (floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1)))
    alter vtrim$&bit dc = $&value
    let bit = bit + 1
  end
  alter vdd dc = $&supply
  option temp=26.5
  op
  wrdata heldout_start.txt v(vdd) v(vref)
  destroy all
  dc temp 26.5 121.5 5
  wrdata heldout_hot.txt v(vref)
  destroy all
  dc temp 26.5 -38.5 -5
  wrdata heldout_cold.txt v(vref)
  destroy all
  let run = run + 1
end
unset appendwrite
.endc
.end
